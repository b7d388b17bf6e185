// Reset test of the COIRA logic, counting output bits left unknown after RST_N.
`timescale 1ns / 1ps

// One logic block and the unknown bits seen on its outputs once CHECKING is high
module logic_reset_probe (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       EN,
  input  logic [6:0] CODE,
  input  logic       CHECKING,
  output int         UNKNOWN_BITS,
  output int         SAMPLES
);

  localparam int WIDTH = 53;

  logic [30:0]      T;
  logic [1:0]       B;
  logic [14:0]      PH;
  logic             PT_EN = 1'b1;  // a table left unknown by reset shows on PH
  logic             PT_DATA = 1'b0;
  logic             PT_SHIFT = 1'b0;
  logic             BIAS_EN;
  logic             PRECHARGE;
  logic             SLEEP;
  logic             SLEEP_B;
  logic             READY;
  logic [WIDTH-1:0] outputs;
  logic [WIDTH-1:0] seen_unknown = '0;

  coira_logic logic_block (.*);

  assign outputs = {T, B, PH, BIAS_EN, PRECHARGE, SLEEP, SLEEP_B, READY};

  // SAMPLING
  // Every 5 ns, offset from the clock edges, so no sample falls on an edge.
  initial begin
    SAMPLES = 0;
    #3;
    forever begin
      if (CHECKING) begin
        for (int i = 0; i < WIDTH; i++)
          if ($isunknown(outputs[i]))
            seen_unknown[i] = 1'b1;
        SAMPLES++;
      end
      #5;
    end
  end

  assign UNKNOWN_BITS = $countones(seen_unknown);

endmodule

module logic_reset_tb;

  localparam real HALF_PERIOD_NS = 25.0;  // 20 MHz
  localparam int  CASES          = 4;

  // STIMULUS
  // Each case starts from power-up values given as initialisers, so that the
  // logic sees no edge on RST_N or EN at time zero.
  logic       clock = 1'b0;
  logic [6:0] code  = 7'd93;
  logic       checking [CASES];

  // held: RST_N and EN low from time zero
  logic held_reset_n = 1'b0;
  logic held_enable  = 1'b0;

  // pulsed: EN low from time zero, RST_N pulsed before the first clock edge
  logic pulsed_reset_n = 1'b1;
  logic pulsed_enable  = 1'b0;

  // enable_unknown: RST_N low from time zero, EN not driven until later
  logic unknown_reset_n = 1'b0;
  logic unknown_enable;

  // enable_high: RST_N low and EN already high from time zero
  logic high_reset_n = 1'b0;
  logic high_enable  = 1'b1;

  int unknown_bits [CASES];
  int samples      [CASES];
  int total;

  logic_reset_probe held (
    .CLK (clock), .RST_N (held_reset_n), .EN (held_enable), .CODE (code),
    .CHECKING (checking[0]), .UNKNOWN_BITS (unknown_bits[0]), .SAMPLES (samples[0])
  );
  logic_reset_probe pulsed (
    .CLK (clock), .RST_N (pulsed_reset_n), .EN (pulsed_enable), .CODE (code),
    .CHECKING (checking[1]), .UNKNOWN_BITS (unknown_bits[1]), .SAMPLES (samples[1])
  );
  logic_reset_probe enable_unknown (
    .CLK (clock), .RST_N (unknown_reset_n), .EN (unknown_enable), .CODE (code),
    .CHECKING (checking[2]), .UNKNOWN_BITS (unknown_bits[2]), .SAMPLES (samples[2])
  );
  logic_reset_probe enable_high (
    .CLK (clock), .RST_N (high_reset_n), .EN (high_enable), .CODE (code),
    .CHECKING (checking[3]), .UNKNOWN_BITS (unknown_bits[3]), .SAMPLES (samples[3])
  );

  // CLOCK
  // First rising edge at 25 ns, after every case has asserted RST_N.
  initial begin
    for (int cycle = 0; cycle < 60; cycle++) begin
      #(HALF_PERIOD_NS) clock = 1'b1;
      #(HALF_PERIOD_NS) clock = 1'b0;
    end
  end

  // WATCHDOG
  // The probes sample for ever, so a missed $finish stops here with an error.
  initial begin
    #10000;
    $fatal(1, "logic_reset_tb: no $finish within 10 us");
  end

  // SEQUENCE
  initial begin
    for (int i = 0; i < CASES; i++)
      checking[i] = 1'b0;

    // Checking starts once RST_N is low in each case.
    #1;
    checking[0] = 1'b1;
    checking[2] = 1'b1;
    checking[3] = 1'b1;
    #4 pulsed_reset_n = 1'b0;
    #1 checking[1] = 1'b1;
    #9 pulsed_reset_n = 1'b1;

    // Reset released with the clock running, then a wake to READY and codes.
    #400;
    unknown_enable  = 1'b0;
    held_reset_n    = 1'b1;
    unknown_reset_n = 1'b1;
    high_reset_n    = 1'b1;
    #300;
    held_enable    = 1'b1;
    pulsed_enable  = 1'b1;
    unknown_enable = 1'b1;
    #1200 code = 7'd38;
    #400 code = 7'd0;
    #200 code = 7'd127;
    #200;

    total = 0;
    for (int i = 0; i < CASES; i++) begin
      if (samples[i] == 0)
        $fatal(1, "logic_reset_tb: case %0d took no sample", i);
      if (unknown_bits[i] != 0)
        $display("case %0d: %0d output bits unknown after reset", i, unknown_bits[i]);
      total += unknown_bits[i];
    end
    $display("reset_unknowns = %0d", total);
    $finish;
  end

endmodule
