// Phase word table, loaded through a shift port, with registered thermometer outputs.
`timescale 1ns / 1ps

module coira_phase_table (
  input  logic        CLK,       // gated clock
  input  logic        RST_N,     // clears the table
  input  logic        CLEAR_N,   // clears the phase lines, as the segment registers
  input  logic        READY,
  input  logic [6:0]  CODE,
  input  logic        PT_EN,
  input  logic        PT_DATA,
  input  logic        PT_SHIFT,
  output logic [14:0] PH         // bank unit k switched in when the word is above k
);

  logic [3:0] words [32];        // entry i serves codes 4i to 4i+3

  logic [4:0] index;
  logic [3:0] lower;
  logic [3:0] upper;
  logic [4:0] sum;
  logic [3:0] word;
  logic [14:0] thermometer;
  logic        table_clear_n;

  // TABLE LOAD
  // always_comb runs once at time zero, after the flops below wait on it, so
  // a reset held from time zero clears the table in simulation as in silicon.
  always_comb table_clear_n = RST_N;

  // One chain of 128 flops from words[31][0] to words[0][3]. After 128 shifts
  // the first bit sent sits in words[0][3], so a load sends entry 0 first,
  // each word most significant bit first.
  always_ff @(posedge CLK or negedge table_clear_n) begin
    if (!table_clear_n) begin
      for (int i = 0; i < 32; i++)
        words[i] <= '0;
    end else if (PT_SHIFT) begin
      for (int i = 0; i < 31; i++)
        words[i] <= {words[i][2:0], words[i + 1][3]};
      words[31] <= {words[31][2:0], PT_DATA};
    end
  end

  // INTERPOLATION
  // Codes with CODE[1] high take the mean of the entry and the next one,
  // rounded half up. The last entry has no neighbour and stands alone.
  assign index = CODE[6:2];
  assign lower = words[index];
  assign upper = index == 5'd31 ? words[31] : words[index + 5'd1];
  assign sum   = lower + upper + 5'd1;
  assign word  = !PT_EN ? 4'd0 : CODE[1] ? sum[4:1] : lower;

  for (genvar k = 0; k < 15; k++) begin : unit
    assign thermometer[k] = word > k;
  end

  // PHASE REGISTERS
  // Registered on the edge that registers the segment lines from the same code.
  always_ff @(posedge CLK or negedge CLEAR_N) begin
    if (!CLEAR_N)
      PH <= '0;
    else if (READY)
      PH <= thermometer;
    else
      PH <= '0;
  end

endmodule
