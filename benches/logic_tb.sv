// Self-checking bench of the COIRA segment decoder, phase table and wake sequencer inside the real-number model.
`timescale 1ns / 1ps

module logic_tb;

  parameter string TABLE = "tests/cases/model_table_linear.table";

  localparam real HALF_PERIOD_NS   = 25.0;  // 20 MHz
  localparam int  BIAS_EDGE        = 3;     // two synchroniser flops, then BIAS_EN
  localparam int  PRECHARGE_CLOCKS = 4;
  localparam int  WAKE_CYCLES      = 12;    // BIAS_EN to READY
  localparam int  READY_EDGE       = BIAS_EDGE + WAKE_CYCLES;
  localparam real STOPPED_NS       = 300.0; // clock held after EN falls with it
  localparam real LIMIT_NS         = 400e3; // the sequence takes about 140 us

  // CHECKS
  // Each must run at least once, and one that never ran counts as failed.
  typedef enum int {
    SLEEP_OUTPUTS,            // every output at its sleep level, clock running
    SLEEP_CLOCK_GATED,        // no rising edge on the gated clock in sleep
    OUTPUTS_KNOWN,
    SLEEP_B_COMPLEMENT,
    WAKE_TIMING,              // BIAS_EN, PRECHARGE, SLEEP and READY, in clocks from EN
    WAKE_TIMING_EN_IN_HIGH,   // the same, EN rising while CLK is high
    CODES_ZERO_UNTIL_READY,
    FIRST_CODE_AFTER_READY,
    DECODE,                   // T and B for every code
    REGISTERED,               // T and B hold until the next rising edge
    AMPLITUDE_ZERO_ASLEEP,
    AMPLITUDE_ZERO_UNTIL_READY,
    AMPLITUDE_RISES_WITH_CODE,
    SLEEP_CLOCK_STOPPED_HIGH, // EN falls as CLK stops high
    SLEEP_CLOCK_STOPPED_LOW,  // EN falls as CLK stops low
    EN_FALL_CLEARS,           // EN falls during the wake or while transmitting
    WAKE_RESTART,             // full wake timing after EN toggled during the wake
    PHASE_ZERO_UNTIL_READY,
    TABLE_READBACK,           // PH for every code from a table loaded through the port
    PHASE_OFF_WORD_ZERO,      // PT_EN low with a table loaded
    PHASE_ENABLE_REGISTERED,  // PT_EN toggled in the high phase acts on the next edge
    WORD_WITH_CODE,           // code and word change together on one edge
    LOAD_EN_FALL,             // EN falls during a load, which resumes after the wake
    RESET_CLEARS_TABLE,
    CHECK_COUNT
  } check_t;

  int runs  [CHECK_COUNT];
  int fails [CHECK_COUNT];

  task automatic check(check_t name, bit passed, string detail);
    runs[name]++;
    if (!passed) begin
      fails[name]++;
      if (fails[name] <= 3)
        $display("FAIL %s at %0.1f ns: %s", name.name(), $realtime, detail);
    end
  endtask

  // DEVICE
  logic        CLK   = 1'b0;
  logic        RST_N = 1'b0;
  logic        EN    = 1'b0;
  logic [6:0]  CODE  = 7'd0;
  logic        PT_EN = 1'b0;
  logic        PT_DATA = 1'b0;
  logic        PT_SHIFT = 1'b0;
  logic [14:0] PH;
  logic [30:0] T;
  logic [1:0]  B;
  logic        BIAS_EN;
  logic        PRECHARGE;
  logic        SLEEP;
  logic        SLEEP_B;
  logic        READY;
  real         AMPLITUDE_V;
  real         PHASE_DEG;
  real         VCAS_V;
  real         IVDD_MA;
  real         IVDDPA_MA;

  coira_pa #(
    .TABLE       (TABLE),
    .WAKE_CYCLES (WAKE_CYCLES)
  ) dut (.*);

  // EXPECTED VALUES
  function automatic logic [30:0] thermometer(logic [6:0] code);
    return (32'd1 << code[6:2]) - 32'd1;
  endfunction

  // The bench's own image of the table's 128-bit shift chain. Bit 127 is
  // entry 0's most significant bit, the first of a full load.
  logic [127:0] chain = '0;
  logic         sampled_enable = 1'b0;  // PT_EN at the last rising edge

  always @(posedge CLK)
    sampled_enable = PT_EN;

  function automatic logic [3:0] entry(int index);
    return chain[127 - 4 * index -: 4];
  endfunction

  function automatic logic [3:0] phase_word(logic [6:0] code, logic enabled);
    int lower;
    int upper;
    if (!enabled)
      return 4'd0;
    lower = entry(code[6:2]);
    upper = code[6:2] == 31 ? lower : entry(code[6:2] + 1);
    return code[1] ? 4'((lower + upper + 1) / 2) : 4'(lower);
  endfunction

  function automatic logic [14:0] phase_lines(logic [3:0] word);
    return (16'd1 << word) - 16'd1;
  endfunction

  function automatic bit asleep();
    return T === '0 && B === '0 && PH === '0 && BIAS_EN === 1'b0 && PRECHARGE === 1'b0 &&
           SLEEP === 1'b1 && SLEEP_B === 1'b0 && READY === 1'b0;
  endfunction

  function automatic bit shows(logic [6:0] code);
    return T === thermometer(code) && B === code[1:0] && PH === phase_lines(phase_word(code, sampled_enable));
  endfunction

  function automatic string state();
    return $sformatf("T %h B %b PH %h BIAS_EN %b PRECHARGE %b SLEEP %b SLEEP_B %b READY %b amplitude %g V",
                     T, B, PH, BIAS_EN, PRECHARGE, SLEEP, SLEEP_B, READY, AMPLITUDE_V);
  endfunction

  // GATED CLOCK EDGES
  int gated_edges = 0;

  always @(posedge dut.logic_block.gated_clock)
    gated_edges++;

  // SAMPLER
  // Icarus misreads $isunknown of a concatenation wider than 32 bits, so the
  // outputs are gathered into one vector first.
  logic [52:0] outputs;

  assign outputs = {T, B, PH, BIAS_EN, PRECHARGE, SLEEP, SLEEP_B, READY};

  // Every nanosecond, half a nanosecond away from every change the bench makes.
  initial begin
    #0.5;
    forever begin
      check(OUTPUTS_KNOWN, !$isunknown(outputs), state());
      check(SLEEP_B_COMPLEMENT, SLEEP_B === !SLEEP, state());
      if (SLEEP === 1'b1)
        check(AMPLITUDE_ZERO_ASLEEP, AMPLITUDE_V == 0.0, state());
      if (READY === 1'b0) begin
        check(AMPLITUDE_ZERO_UNTIL_READY, AMPLITUDE_V == 0.0, state());
        check(CODES_ZERO_UNTIL_READY, T === '0 && B === '0, state());
        check(PHASE_ZERO_UNTIL_READY, PH === '0, state());
      end
      #1;
    end
  end

  // CLOCK
  // Every task starts and ends 1 ns after a falling edge.
  task automatic cycle();
    #(HALF_PERIOD_NS - 1) CLK = 1'b1;
    #(HALF_PERIOD_NS) CLK = 1'b0;
    #1;
  endtask

  task automatic sleep_cycles(int count);
    int edges_before;
    edges_before = gated_edges;
    repeat (count) begin
      cycle();
      check(SLEEP_OUTPUTS, asleep(), state());
    end
    check(SLEEP_CLOCK_GATED, gated_edges == edges_before,
          $sformatf("%0d gated clock edges in %0d sleep cycles", gated_edges - edges_before, count));
  endtask

  // WAKE
  // EN rises in the low phase, in the high phase, or has already risen. The
  // edges count from the first rising edge after EN.
  typedef enum int {RAISE_IN_LOW, RAISE_IN_HIGH, ALREADY_RAISED} raise_t;

  task automatic wake(check_t timing, raise_t raise);
    bit bias;
    bit precharge;
    bit ready;

    if (raise == RAISE_IN_LOW) begin
      #4 EN = 1'b1;
      #(HALF_PERIOD_NS - 5) CLK = 1'b1;
      #(HALF_PERIOD_NS) CLK = 1'b0;
      #1;
    end else if (raise == RAISE_IN_HIGH) begin
      #(HALF_PERIOD_NS - 1) CLK = 1'b1;
      #10 EN = 1'b1;
      #(HALF_PERIOD_NS - 10) CLK = 1'b0;
      #1;
      check(timing, asleep(), $sformatf("before edge 1: %s", state()));
      cycle();
    end else begin
      cycle();
    end

    for (int edge_count = 1; edge_count <= READY_EDGE + 1; edge_count++) begin
      bias      = edge_count >= BIAS_EDGE;
      precharge = bias && edge_count < BIAS_EDGE + PRECHARGE_CLOCKS;
      ready     = edge_count >= READY_EDGE;
      check(timing, BIAS_EN === bias && PRECHARGE === precharge && SLEEP === !bias &&
                    SLEEP_B === bias && READY === ready,
            $sformatf("after edge %0d: %s", edge_count, state()));
      if (edge_count <= READY_EDGE)
        check(CODES_ZERO_UNTIL_READY, T === '0 && B === '0, $sformatf("after edge %0d: %s", edge_count, state()));
      else
        check(FIRST_CODE_AFTER_READY, shows(CODE), $sformatf("code %0d after edge %0d: %s", CODE, edge_count, state()));
      if (edge_count <= READY_EDGE)
        cycle();
    end
  endtask

  // EN falls 5 ns into the low phase, or 10 ns into the high phase.
  task automatic drop_enable(bit in_high_phase);
    if (in_high_phase) begin
      #(HALF_PERIOD_NS - 1) CLK = 1'b1;
      #10 EN = 1'b0;
      #1 check(EN_FALL_CLEARS, asleep(), state());
      #(HALF_PERIOD_NS - 11) CLK = 1'b0;
      #1;
    end else begin
      #4 EN = 1'b0;
      #1 check(EN_FALL_CLEARS, asleep(), state());
      #(HALF_PERIOD_NS - 6) CLK = 1'b1;
      #(HALF_PERIOD_NS) CLK = 1'b0;
      #1;
    end
  endtask

  // TABLE LOAD
  typedef enum int {RAMP, STRIDE, STRIDE_INVERTED} pattern_t;

  // Entry 0 in bits 127 to 124, in the order of a load.
  function automatic logic [127:0] table_image(pattern_t pattern);
    logic [127:0] image;
    logic [3:0]   word;
    for (int i = 0; i < 32; i++) begin
      case (pattern)
        RAMP:    word = 4'(i / 2);      // equal and rising neighbours
        STRIDE:  word = 4'(7 * i + 3);  // steps of +7 and -9, so every mean rounds
        default: word = ~4'(7 * i + 3);
      endcase
      image[127 - 4 * i -: 4] = word;
    end
    return image;
  endfunction

  // Bits first to first + count - 1 of an image, one a clock, changed in the
  // low phase. The edge that shifts the last bit registers the phase lines
  // from the table before that shift, so one more clock follows.
  task automatic shift_bits(logic [127:0] image, int first, int count);
    for (int n = first; n < first + count; n++) begin
      PT_DATA  = image[127 - n];
      PT_SHIFT = 1'b1;
      cycle();
      chain = {chain[126:0], image[127 - n]};
    end
    PT_SHIFT = 1'b0;
    PT_DATA  = 1'b0;
    cycle();
  endtask

  // PHASE SWEEP
  // Every code in ascending order, set in the low phase before its edge or in
  // the high phase after the edge before. Where the word moves, the segment
  // and phase lines must both show the old code before the edge and the new
  // one after it.
  task automatic phase_sweep(check_t name, bit in_high_phase);
    logic [6:0] earlier;
    bit         moves;

    earlier = CODE;
    if (in_high_phase) begin
      #(HALF_PERIOD_NS - 1) CLK = 1'b1;
      #10 CODE = 7'd0;
      #(HALF_PERIOD_NS - 10) CLK = 1'b0;
      #1;
    end

    for (int code = 0; code < 128; code++) begin
      if (!in_high_phase)
        CODE = code;
      #(HALF_PERIOD_NS - 2);
      moves = phase_word(earlier, sampled_enable) != phase_word(7'(code), PT_EN);
      if (moves)
        check(WORD_WITH_CODE, shows(earlier), $sformatf("code %0d earlier the edge: %s", code, state()));
      #1 CLK = 1'b1;
      #1 check(name, shows(code), $sformatf("code %0d, word %0d: %s", code, phase_word(code, sampled_enable), state()));
      if (moves)
        check(WORD_WITH_CODE, shows(code), $sformatf("code %0d after the edge: %s", code, state()));
      earlier = code;
      if (in_high_phase && code < 127) begin
        #9 CODE = code + 1;
        #1 check(REGISTERED, shows(earlier), $sformatf("code %0d set in the high phase: %s", code + 1, state()));
        #(HALF_PERIOD_NS - 11) CLK = 1'b0;
      end else begin
        #(HALF_PERIOD_NS - 1) CLK = 1'b0;
      end
      #1;
    end
  endtask

  // WATCHDOG
  // The model's VCAS step never stops, so a bench that misses its $finish
  // would run for ever. It stops here with an error instead.
  initial begin
    #(LIMIT_NS);
    $fatal(1, "logic_tb: no $finish within %0.0f ns", LIMIT_NS);
  end

  // SEQUENCE
  logic [6:0] previous;
  real        last_amplitude;
  int         toggle_edges [6] = '{1, 2, 3, 5, 14, 15};
  int         cut_bits [2] = '{37, 90};
  int         shifted;
  logic [127:0] image;
  int         failed;
  check_t     name;

  initial begin
    // Reset, then sleep with the clock running
    CODE = 7'd127;
    repeat (4) begin
      cycle();
      check(SLEEP_OUTPUTS, asleep(), state());
    end
    RST_N = 1'b1;
    sleep_cycles(8);

    // Wake with code 127 at the pins
    wake(WAKE_TIMING, RAISE_IN_LOW);
    CODE = 7'd0;
    repeat (20) cycle();

    // Every code, changed in the low phase
    last_amplitude = 0.0;
    for (int code = 0; code < 128; code++) begin
      previous = CODE;
      CODE = code;
      #(HALF_PERIOD_NS - 2);
      check(REGISTERED, shows(previous), $sformatf("code %0d before the edge: %s", code, state()));
      #1 CLK = 1'b1;
      #1 check(DECODE, shows(CODE), $sformatf("code %0d: %s", code, state()));
      #(HALF_PERIOD_NS - 1) CLK = 1'b0;
      #1;
      if (code == 0)
        check(AMPLITUDE_RISES_WITH_CODE, AMPLITUDE_V == 0.0, $sformatf("code 0: %g V", AMPLITUDE_V));
      else
        check(AMPLITUDE_RISES_WITH_CODE, AMPLITUDE_V > last_amplitude,
              $sformatf("code %0d: %g V, code %0d: %g V", code, AMPLITUDE_V, code - 1, last_amplitude));
      last_amplitude = AMPLITUDE_V;
    end

    // Every code in descending order, changed in the high phase
    previous = CODE;
    for (int code = 127; code >= -1; code--) begin
      #(HALF_PERIOD_NS - 2);
      check(REGISTERED, shows(previous), $sformatf("code %0d before the edge: %s", CODE, state()));
      #1 CLK = 1'b1;
      #1 check(DECODE, shows(CODE), $sformatf("code %0d: %s", CODE, state()));
      previous = CODE;
      if (code >= 0) begin
        #9 CODE = code;
        #1 check(REGISTERED, shows(previous), $sformatf("code %0d set in the high phase: %s", code, state()));
        #(HALF_PERIOD_NS - 11) CLK = 1'b0;
      end else begin
        #(HALF_PERIOD_NS - 1) CLK = 1'b0;
      end
      #1;
    end

    // EN falls as the clock stops high, with the rising edge
    CODE = 7'd127;
    repeat (2) cycle();
    #(HALF_PERIOD_NS - 1);
    CLK = 1'b1;
    EN  = 1'b0;
    #1 check(SLEEP_CLOCK_STOPPED_HIGH, asleep() && AMPLITUDE_V == 0.0, state());
    #(STOPPED_NS) check(SLEEP_CLOCK_STOPPED_HIGH, asleep() && AMPLITUDE_V == 0.0, state());
    CLK = 1'b0;
    #1;
    sleep_cycles(4);
    wake(WAKE_TIMING, RAISE_IN_LOW);

    // EN falls as the clock stops low, with the falling edge
    repeat (2) cycle();
    #(HALF_PERIOD_NS - 1) CLK = 1'b1;
    #(HALF_PERIOD_NS);
    CLK = 1'b0;
    EN  = 1'b0;
    #1 check(SLEEP_CLOCK_STOPPED_LOW, asleep() && AMPLITUDE_V == 0.0, state());
    #(STOPPED_NS) check(SLEEP_CLOCK_STOPPED_LOW, asleep() && AMPLITUDE_V == 0.0, state());
    sleep_cycles(4);

    // EN rising while CLK is high
    CODE = 7'd77;
    wake(WAKE_TIMING_EN_IN_HIGH, RAISE_IN_HIGH);
    repeat (3) cycle();
    drop_enable(1'b1);
    sleep_cycles(2);

    // EN toggled during the wake, then a full wake
    foreach (toggle_edges[i]) begin
      CODE = 7'd45 + 7'(i);
      #4 EN = 1'b1;
      #(HALF_PERIOD_NS - 5) CLK = 1'b1;
      #(HALF_PERIOD_NS) CLK = 1'b0;
      #1;
      repeat (toggle_edges[i] - 1) cycle();
      drop_enable(i % 2 == 1);
      sleep_cycles(2);
      wake(WAKE_RESTART, RAISE_IN_LOW);
      drop_enable(i % 2 == 0);
      sleep_cycles(2);
    end

    // EN low for 5 ns in the high phase, the latch closed
    CODE = 7'd99;
    wake(WAKE_TIMING, RAISE_IN_LOW);
    repeat (2) cycle();
    #(HALF_PERIOD_NS - 1) CLK = 1'b1;
    #10 EN = 1'b0;
    #1 check(EN_FALL_CLEARS, asleep(), state());
    #4 EN = 1'b1;
    #(HALF_PERIOD_NS - 15) CLK = 1'b0;
    #1;
    wake(WAKE_RESTART, ALREADY_RAISED);
    drop_enable(1'b0);
    sleep_cycles(8);

    // Three tables loaded through the port, with PT_EN low and then high, and
    // read back at every code
    wake(WAKE_TIMING, RAISE_IN_LOW);
    shift_bits(table_image(RAMP), 0, 128);
    PT_EN = 1'b1;
    phase_sweep(TABLE_READBACK, 1'b0);
    shift_bits(table_image(STRIDE), 0, 128);
    phase_sweep(TABLE_READBACK, 1'b1);
    shift_bits(table_image(STRIDE_INVERTED), 0, 128);
    phase_sweep(TABLE_READBACK, 1'b0);

    // PT_EN low gives word 0 with the table loaded
    PT_EN = 1'b0;
    phase_sweep(PHASE_OFF_WORD_ZERO, 1'b0);
    phase_sweep(PHASE_OFF_WORD_ZERO, 1'b1);

    // PT_EN falls and rises in the high phase, and acts on the next edge
    CODE = 7'd93;
    cycle();
    foreach (cut_bits[i]) begin
      #(HALF_PERIOD_NS - 1) CLK = 1'b1;
      #10 PT_EN = !PT_EN;
      #1 check(PHASE_ENABLE_REGISTERED, PH === phase_lines(phase_word(CODE, !PT_EN)), state());
      #(HALF_PERIOD_NS - 11) CLK = 1'b0;
      #(HALF_PERIOD_NS - 1) check(PHASE_ENABLE_REGISTERED, PH === phase_lines(phase_word(CODE, !PT_EN)), state());
      #1 CLK = 1'b1;
      #1 check(PHASE_ENABLE_REGISTERED, PH === phase_lines(phase_word(CODE, PT_EN)) &&
                                        phase_word(CODE, 1'b1) != 0, state());
      #(HALF_PERIOD_NS - 1) CLK = 1'b0;
      #1;
    end

    // EN falls during a load, in the high phase and then in the low phase.
    // Edges in sleep with PT_SHIFT high must shift nothing, and the load
    // resumes after the wake where it stopped.
    PT_EN = 1'b1;
    foreach (cut_bits[i]) begin
      image = table_image(i == 0 ? STRIDE : RAMP);
      shift_bits(image, 0, cut_bits[i]);
      shifted = cut_bits[i];
      PT_SHIFT = 1'b1;
      PT_DATA  = image[127 - shifted];
      drop_enable(i == 0);
      if (i == 0) begin
        // The edge before EN fell shifted one bit.
        chain = {chain[126:0], image[127 - shifted]};
        shifted++;
      end
      PT_DATA = !image[127 - shifted];
      sleep_cycles(4);
      PT_SHIFT = 1'b0;
      wake(WAKE_RESTART, RAISE_IN_LOW);
      phase_sweep(LOAD_EN_FALL, 1'b0);
      shift_bits(image, shifted, 128 - shifted);
      phase_sweep(LOAD_EN_FALL, 1'b1);
    end

    // RST_N asserted while transmitting clears the table
    CODE = 7'd93;
    cycle();
    #4 RST_N = 1'b0;
    #1 check(RESET_CLEARS_TABLE, asleep(), state());
    chain = '0;
    #(HALF_PERIOD_NS - 6) CLK = 1'b1;
    #(HALF_PERIOD_NS) CLK = 1'b0;
    #1;
    sleep_cycles(4);
    RST_N = 1'b1;
    wake(WAKE_RESTART, ALREADY_RAISED);
    phase_sweep(RESET_CLEARS_TABLE, 1'b0);
    drop_enable(1'b0);
    sleep_cycles(4);

    // SUMMARY
    failed = 0;
    for (int i = 0; i < CHECK_COUNT; i++) begin
      name = check_t'(i);
      $display("check %s: %0d run, %0d failed", name.name(), runs[i], fails[i]);
      if (runs[i] == 0)
        $display("FAIL %s: never ran", name.name());
      if (runs[i] == 0 || fails[i] != 0)
        failed++;
    end
    $display("failures = %0d", failed);
    $finish;
  end

endmodule
