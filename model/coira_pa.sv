// Real-number model of the COIRA PA driver: the logic, the cascode bias and the array's output.
`timescale 1ns / 1ps

module coira_pa_array #(
  parameter        TABLE   = "coira_pa.table",
  parameter real   STEP_NS = 1.0                // VCAS integration step
) (
  input  logic        SLEEP,
  input  logic        BIAS_EN,
  input  logic        PRECHARGE,
  input  logic [30:0] T,
  input  logic [1:0]  B,
  input  logic [14:0] PH,                       // varactor bank, thermometer
  output real         AMPLITUDE_V,              // fundamental at the 50 ohm load, peak
  output real         PHASE_DEG,                // against the carrier source
  output real         VCAS_V,
  output real         IVDD_MA,
  output real         IVDDPA_MA
);

  // TABLE
  // Every constant below is read from the table that model/characterise.py
  // writes from block simulations at one corner and seed.
  real amplitude_v [0:127];
  real phase_deg   [0:127];
  real ivddpa_ma   [0:127];
  real ivdd_ma     [0:127];
  real vcas_final_v;                            // ladder tap, awake, array loaded
  real precharge_tau_ns;                        // VCAS through the precharge switch
  real wake_tau_ns;                             // VCAS through the ladder
  real sleep_tau_ns;                            // VCAS through the sleep pull-down
  real ivdd_sleep_ma;
  real ivddpa_sleep_ma;
  real carrier_hz;
  real bank_delay_ps [0:15];                    // from word 0, at this corner
  bit  bank_known;

  initial read_table();

  task automatic read_table();
    int     file;
    int     rows;
    int     code;
    int     count;
    string  line;
    string  key;
    real    value;
    real    amplitude;
    real    phase;
    real    supply_pa;
    real    supply;
    bit     in_rows;
    int     keys;
    real    delay [0:15];

    file = $fopen(TABLE, "r");
    if (file == 0)
      $fatal(1, "coira_pa: cannot open table %s", TABLE);

    rows       = 0;
    keys       = 0;
    in_rows    = 0;
    bank_known = 0;
    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      if (line.len() == 0 || line.substr(0, 0) == "#" || line.substr(0, 0) == "\n")
        continue;
      if (in_rows) begin
        count = $sscanf(line, "%d %f %f %f %f", code, amplitude, phase, supply_pa, supply);
        if (count != 5 || code < 0 || code > 127)
          $fatal(1, "coira_pa: %s: unreadable row: %s", TABLE, line);
        amplitude_v[code] = amplitude;
        phase_deg[code]   = phase;
        ivddpa_ma[code]   = supply_pa;
        ivdd_ma[code]     = supply;
        rows++;
      end else begin
        count = $sscanf(line, "%s %f", key, value);
        if (key == "code") begin
          in_rows = 1;
          continue;
        end

        // The phase bench adds the bank's delay at each word to its copy of the table.
        if (key == "bank_delay_ps") begin
          count = $sscanf(line, "%s %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f", key,
                          delay[0], delay[1], delay[2], delay[3], delay[4], delay[5], delay[6], delay[7],
                          delay[8], delay[9], delay[10], delay[11], delay[12], delay[13], delay[14], delay[15]);
          if (count != 17)
            $fatal(1, "coira_pa: %s: bank_delay_ps needs 16 numbers: %s", TABLE, line);
          foreach (delay[word])
            bank_delay_ps[word] = delay[word];
          bank_known = 1;
          continue;
        end
        // Words such as the corner's name are for the reader. Each constant
        // that the model uses must carry a number.
        if (count < 1)
          $fatal(1, "coira_pa: %s: unreadable line: %s", TABLE, line);
        if (count != 2 && (key == "vcas_v" || key == "precharge_tau_ns" || key == "wake_tau_ns" ||
                           key == "sleep_tau_ns" || key == "ivdd_sleep_ua" || key == "ivddpa_sleep_ua" ||
                           key == "carrier_hz"))
          $fatal(1, "coira_pa: %s: no number for %s", TABLE, key);
        if (key == "vcas_v")           begin vcas_final_v     = value; keys++; end
        if (key == "precharge_tau_ns") begin precharge_tau_ns = value; keys++; end
        if (key == "wake_tau_ns")      begin wake_tau_ns      = value; keys++; end
        if (key == "sleep_tau_ns")     begin sleep_tau_ns     = value; keys++; end
        if (key == "ivdd_sleep_ua")    begin ivdd_sleep_ma    = value / 1000.0; keys++; end
        if (key == "ivddpa_sleep_ua")  begin ivddpa_sleep_ma  = value / 1000.0; keys++; end
        if (key == "carrier_hz")       begin carrier_hz       = value; keys++; end
      end
    end
    $fclose(file);

    if (rows != 128 || keys != 7)
      $fatal(1, "coira_pa: %s: %0d of 128 codes and %0d of 7 constants", TABLE, rows, keys);
  endtask

  // ARRAY CODE
  // Weight 4 for each thermometer line, 2 and 1 for the binary lines.
  int array_code;
  assign array_code = 4 * $countones(T) + 2 * B[1] + B[0];

  // BANK
  // The bank delays the carrier, and a delay of d turns the output by
  // -360 f0 d degrees. A word with no delay from the table stops the model.
  int word;
  assign word = $countones(PH);

  always @(word)
    if (word != 0 && !bank_known)
      $fatal(1, "coira_pa: word %0d with no bank_delay_ps in %s", word, TABLE);

  function automatic real bank_phase_deg(int value);
    return value == 0 ? 0.0 : -360.0 * carrier_hz * bank_delay_ps[value] * 1e-12;
  endfunction

  // VCAS
  // First-order approach to the tap through whichever path is on:
  // v += (target - v) (1 - exp(-dt / tau)).
  real vcas = 0.0;
  real target_v;
  real tau_ns;

  always #(STEP_NS) begin
    if (!BIAS_EN) begin
      target_v = 0.0;
      tau_ns   = sleep_tau_ns;
    end else begin
      target_v = vcas_final_v;
      tau_ns   = PRECHARGE ? precharge_tau_ns : wake_tau_ns;
    end
    vcas = vcas + (target_v - vcas) * (1.0 - $exp(-STEP_NS / tau_ns));
  end

  // OUTPUT
  // The cells' current follows the cascode gate, so the amplitude is the
  // table's scaled by VCAS over its final value until the bias has settled.
  // The parked carrier drives nothing in sleep.
  function automatic real settled(real v);
    real share;
    share = vcas_final_v > 0.0 ? v / vcas_final_v : 0.0;
    return share < 0.0 ? 0.0 : share > 1.0 ? 1.0 : share;
  endfunction

  always_comb begin
    VCAS_V      = vcas;
    AMPLITUDE_V = SLEEP ? 0.0 : amplitude_v[array_code] * settled(vcas);
    PHASE_DEG   = phase_deg[array_code] + bank_phase_deg(word);
    IVDD_MA     = SLEEP ? ivdd_sleep_ma : ivdd_ma[array_code];
    IVDDPA_MA   = SLEEP ? ivddpa_sleep_ma : ivddpa_ma[array_code];
  end

endmodule

module coira_pa #(
  parameter        TABLE       = "coira_pa.table",
  parameter int    WAKE_CYCLES = 12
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
  output logic        READY,
  output real         AMPLITUDE_V,
  output real         PHASE_DEG,
  output real         VCAS_V,
  output real         IVDD_MA,
  output real         IVDDPA_MA
);

  coira_logic #(
    .WAKE_CYCLES (WAKE_CYCLES)
  ) logic_block (
    .CLK       (CLK),
    .RST_N     (RST_N),
    .EN        (EN),
    .CODE      (CODE),
    .PT_EN     (PT_EN),
    .PT_DATA   (PT_DATA),
    .PT_SHIFT  (PT_SHIFT),
    .T         (T),
    .B         (B),
    .PH        (PH),
    .BIAS_EN   (BIAS_EN),
    .PRECHARGE (PRECHARGE),
    .SLEEP     (SLEEP),
    .SLEEP_B   (SLEEP_B),
    .READY     (READY)
  );

  coira_pa_array #(
    .TABLE (TABLE)
  ) array (
    .SLEEP       (SLEEP),
    .BIAS_EN     (BIAS_EN),
    .PRECHARGE   (PRECHARGE),
    .T           (T),
    .B           (B),
    .PH          (PH),
    .AMPLITUDE_V (AMPLITUDE_V),
    .PHASE_DEG   (PHASE_DEG),
    .VCAS_V      (VCAS_V),
    .IVDD_MA     (IVDD_MA),
    .IVDDPA_MA   (IVDDPA_MA)
  );

endmodule
