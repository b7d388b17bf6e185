// Steps the model through every code after its wake, phase table loaded if given, and prints each code's output.
`timescale 1ns / 1ps

module model_codes_tb;

  parameter TABLE = "coira_pa.table";
  parameter WORDS = "";                  // phase table to load, with PT_EN high

  logic        clock = 1'b0;
  logic        reset_n = 1'b1;
  logic        enable = 1'b1;
  logic [6:0]  code = '0;
  logic        pt_en = 1'b0;
  logic [30:0] thermometer;
  logic [1:0]  binary;
  logic        bias_en, precharge, sleep, sleep_b, ready;
  real         amplitude, phase, vcas, supply, supply_pa;

  coira_pa #(.TABLE(TABLE)) dut (
    .CLK (clock), .RST_N (reset_n), .EN (enable), .CODE (code),
    .PT_EN (pt_en), .PT_DATA (1'b0), .PT_SHIFT (1'b0), .PH (),
    .T (thermometer), .B (binary), .BIAS_EN (bias_en), .PRECHARGE (precharge),
    .SLEEP (sleep), .SLEEP_B (sleep_b), .READY (ready),
    .AMPLITUDE_V (amplitude), .PHASE_DEG (phase), .VCAS_V (vcas),
    .IVDD_MA (supply), .IVDDPA_MA (supply_pa)
  );

  always #25 clock = ~clock;

  // RESET, WAKE, CODES
  // The clear is an edge in simulation, so EN and RST_N start high and fall
  // before the first clock.
  initial begin
    #2 reset_n = 1'b0;
    enable = 1'b0;
    #10 reset_n = 1'b1;
    #10 enable = 1'b1;
    fork
      wait (ready === 1'b1);
      #5000 $fatal(1, "READY never rose");
    join_any
    disable fork;

    // The phase table goes in by the backdoor once the reset has cleared it.
    // The logic bench loads it through PT_DATA and PT_SHIFT.
    if (WORDS != "") begin
      $readmemh(WORDS, dut.logic_block.phase_table.words);
      pt_en = 1'b1;
    end
    #2000;
    for (int value = 0; value < 128; value++) begin
      @(negedge clock) code = value;
      @(negedge clock);
      $display("code %0d %.9f %.6f %.6f %.6f", value, amplitude, phase, supply_pa, supply);
    end
    $display("done");
    $finish;
  end

endmodule
