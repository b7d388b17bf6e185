// Icarus bench that streams amplitude codes into the PA model and records its output once a sample.
`timescale 1ns / 1ps

module coira_evm_bench #(
  parameter TABLE = "coira_pa.table",
  parameter WORDS = ""                       // phase table to load, with PT_EN high
);

  localparam real CLOCK_NS          = 50.0;  // 20 MHz amplitude clock
  localparam int  CLOCKS_PER_SAMPLE = 2;     // 10 MS/s
  localparam int  WAKE_LIMIT        = 100;   // clocks allowed for READY

  logic        clk   = 1'b0;
  logic        rst_n = 1'b1;
  logic        en    = 1'b1;
  logic [6:0]  code  = '0;
  logic        pt_en = 1'b0;
  logic [30:0] thermometer;
  logic [1:0]  binary;
  logic        bias_en;
  logic        precharge;
  logic        sleep;
  logic        sleep_b;
  logic        ready;
  real         amplitude_v;
  real         phase_deg;
  real         vcas_v;
  real         ivdd_ma;
  real         ivddpa_ma;

  coira_pa #(
    .TABLE (TABLE)
  ) dut (
    .CLK         (clk),
    .RST_N       (rst_n),
    .EN          (en),
    .CODE        (code),
    .PT_EN       (pt_en),
    .PT_DATA     (1'b0),
    .PT_SHIFT    (1'b0),
    .PH          (),
    .T           (thermometer),
    .B           (binary),
    .BIAS_EN     (bias_en),
    .PRECHARGE   (precharge),
    .SLEEP       (sleep),
    .SLEEP_B     (sleep_b),
    .READY       (ready),
    .AMPLITUDE_V (amplitude_v),
    .PHASE_DEG   (phase_deg),
    .VCAS_V      (vcas_v),
    .IVDD_MA     (ivdd_ma),
    .IVDDPA_MA   (ivddpa_ma)
  );

  always #(CLOCK_NS / 2) clk = ~clk;

  string codes_path;
  string record_path;
  int    codes_file;
  int    record_file;
  int    value;
  int    count;
  int    samples;
  int    clocks;

  initial begin
    if (!$value$plusargs("codes=%s", codes_path) || !$value$plusargs("record=%s", record_path))
      $fatal(1, "coira_evm_bench: give +codes=FILE and +record=FILE");
    codes_file = $fopen(codes_path, "r");
    if (codes_file == 0)
      $fatal(1, "coira_evm_bench: cannot open %s", codes_path);
    record_file = $fopen(record_path, "w");
    if (record_file == 0)
      $fatal(1, "coira_evm_bench: cannot write %s", record_path);

    // RESET
    // Both lines start high and fall before the first clock edge. Held low
    // from time zero, they leave the flops unknown in Icarus.
    #5;
    rst_n = 1'b0;
    en    = 1'b0;
    #100;
    rst_n = 1'b1;
    en    = 1'b1;

    // WAKE
    clocks = 0;
    while (!ready) begin
      @(negedge clk);
      clocks++;
      if (clocks > WAKE_LIMIT)
        $fatal(1, "coira_evm_bench: no READY within %0d clocks", WAKE_LIMIT);
    end

    // PHASE TABLE
    // By the backdoor, once the reset has cleared it.
    if (WORDS != "") begin
      $readmemh(WORDS, dut.logic_block.phase_table.words);
      pt_en = 1'b1;
    end

    // CODE STREAM
    // Each code is set on a falling edge, registered on the next rising
    // edge and recorded 1 ns ahead of the rising edge after that.
    $fwrite(record_file, "code amplitude_v phase_deg\n");
    samples = 0;
    forever begin
      count = $fscanf(codes_file, "%d", value);
      if (count != 1)
        break;
      if (value < 0 || value > 127)
        $fatal(1, "coira_evm_bench: code %0d out of range at sample %0d", value, samples);
      @(negedge clk);
      code = value[6:0];
      repeat (CLOCKS_PER_SAMPLE - 1) @(negedge clk);
      #(CLOCK_NS / 2 - 1.0);
      $fwrite(record_file, "%0d %.9e %.9e\n", code, amplitude_v, phase_deg);
      samples++;
    end
    if (!$feof(codes_file))
      $fatal(1, "coira_evm_bench: %s: unreadable code after sample %0d", codes_path, samples);
    if (samples == 0)
      $fatal(1, "coira_evm_bench: %s holds no codes", codes_path);

    $fclose(codes_file);
    $fclose(record_file);
    $display("coira_evm_bench: %0d samples", samples);
    $finish;
  end

endmodule
