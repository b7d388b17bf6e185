// The logic with its phase table preloaded, for the phase bench's runs of the whole circuit.
`timescale 1ns / 1ps

module coira_logic_loaded #(
  parameter string WORDS = "phase_words.hex"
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

  coira_logic logic_block (.*);

  // BACKDOOR LOAD
  // The benches hold RST_N high, so the load waits well past time zero and
  // ends long before READY. The log goes to a file in the run's folder,
  // because d_cosim does not pass the simulator's output on.
  int log_file;

  initial begin
    log_file = $fopen("phase_logic.txt", "w");
    #100;
    $readmemh(WORDS, logic_block.phase_table.words);
    $fdisplay(log_file, "phase table loaded from %s", WORDS);
    $fflush(log_file);
  end

  // The bench checks the word that reached the bank against the table.
  always @(PH) begin
    $fdisplay(log_file, "phase word %0d at %0t", $countones(PH), $time);
    $fflush(log_file);
  end

endmodule
