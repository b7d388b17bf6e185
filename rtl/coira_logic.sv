// Segment, phase and wake logic of the COIRA PA driver.
`timescale 1ns / 1ps

module coira_logic #(
  parameter int WAKE_CYCLES = 12
) (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        EN,
  input  logic [6:0]  CODE,
  input  logic        PT_EN,
  input  logic        PT_DATA,
  input  logic        PT_SHIFT,
  output logic [30:0] T,
  output logic [1:0]  B,
  output logic [14:0] PH,
  output logic        BIAS_EN,
  output logic        PRECHARGE,
  output logic        SLEEP,
  output logic        SLEEP_B,
  output logic        READY
);

  logic gated_clock;
  logic gate_open;
  logic awake;

  coira_clock_gate clock_gate (
    .CLK            (CLK),
    .ENABLE         (EN & RST_N),
    .GCLK           (gated_clock),
    .ENABLE_LATCHED (gate_open)
  );

  coira_wake #(
    .WAKE_CYCLES (WAKE_CYCLES)
  ) wake (
    .CLK       (gated_clock),
    .RST_N     (RST_N),
    .EN        (EN),
    .GATE_OPEN (gate_open),
    .AWAKE     (awake),
    .BIAS_EN   (BIAS_EN),
    .PRECHARGE (PRECHARGE),
    .SLEEP     (SLEEP),
    .SLEEP_B   (SLEEP_B),
    .READY     (READY)
  );

  coira_decoder decoder (
    .CLK     (gated_clock),
    .CLEAR_N (awake),
    .READY   (READY),
    .CODE    (CODE),
    .T       (T),
    .B       (B)
  );

  coira_phase_table phase_table (
    .CLK      (gated_clock),
    .RST_N    (RST_N),
    .CLEAR_N  (awake),
    .READY    (READY),
    .CODE     (CODE),
    .PT_EN    (PT_EN),
    .PT_DATA  (PT_DATA),
    .PT_SHIFT (PT_SHIFT),
    .PH       (PH)
  );

endmodule
