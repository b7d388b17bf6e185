// Wake and sleep sequencer for the PA bias, precharge and ready lines.
`timescale 1ns / 1ps

module coira_wake #(
  parameter int WAKE_CYCLES      = 12,  // BIAS_EN to READY, in clocks
  parameter int PRECHARGE_CYCLES = 4
) (
  input  logic CLK,             // gated clock
  input  logic RST_N,
  input  logic EN,
  input  logic GATE_OPEN,       // latched enable of the clock gate
  output logic AWAKE,           // clear for the code registers, released synchronously
  output logic BIAS_EN,
  output logic PRECHARGE,
  output logic SLEEP,
  output logic SLEEP_B,
  output logic READY
);

  localparam int LAST_COUNT = (WAKE_CYCLES > PRECHARGE_CYCLES ? WAKE_CYCLES : PRECHARGE_CYCLES) - 1;

  if (WAKE_CYCLES < 1)
    $error("WAKE_CYCLES must be at least 1");

  logic                              wake_request;
  logic                              sync_first;
  logic [$clog2(LAST_COUNT + 1)-1:0] count;

  // always_comb runs once at time zero, after the flops below wait on it, so
  // a clear held from time zero reaches them in simulation as it does in silicon.
  always_comb wake_request = EN & RST_N;

  // EN SYNCHRONISER
  // The first stage samples the gate's latched enable instead of a constant
  // one, so its D is still low at the moment EN releases the clear.
  always_ff @(posedge CLK or negedge wake_request) begin
    if (!wake_request) begin
      sync_first <= 1'b0;
      AWAKE      <= 1'b0;
    end else begin
      sync_first <= GATE_OPEN;
      AWAKE      <= sync_first;
    end
  end

  // SEQUENCER
  always_ff @(posedge CLK or negedge AWAKE) begin
    if (!AWAKE) begin
      BIAS_EN   <= 1'b0;
      PRECHARGE <= 1'b0;
      SLEEP     <= 1'b1;
      SLEEP_B   <= 1'b0;
      READY     <= 1'b0;
      count     <= '0;
    end else begin
      BIAS_EN   <= 1'b1;
      SLEEP     <= 1'b0;
      SLEEP_B   <= 1'b1;
      PRECHARGE <= !BIAS_EN || count < PRECHARGE_CYCLES - 1;
      READY     <= BIAS_EN && count >= WAKE_CYCLES - 1;
      if (BIAS_EN && count != LAST_COUNT)
        count <= count + 1'b1;
    end
  end

endmodule
