// Self-checking testbench of the calibration controller against a behavioural detector.
`timescale 1ns / 1ps

module logic_bench;

  localparam real        ClockPeriod   = 250.0;  // ns, 4 MHz
  localparam int         PowerClocks   = 8;
  localparam int         SettleClocks  = 4;
  localparam int         ToneClocks    = 4;      // tone at clk/4
  localparam int         IntClocks     = 2 * ToneClocks;
  localparam int         BitClocks     = SettleClocks + IntClocks + 1;
  // edges from cal_en to cal_done, the one that sees cal_en included
  localparam int         SearchClocks  = 1 + PowerClocks + 6 * BitClocks;
  localparam int         TrialClocks   = 1 + PowerClocks + BitClocks;
  localparam int         WaitClocks    = 400;    // give up on cal_done after this many
  localparam logic [5:0] MidScale      = 6'd32;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cal_en = 1'b0;
  logic       bypass = 1'b0;
  logic       test_code_en = 1'b0;
  logic [5:0] test_code = 6'd0;
  logic       cmp_out = 1'b0;
  logic [5:0] code;
  logic       cal_done;
  logic       det_en;
  logic       int_rst;
  logic       chop;
  logic       strobe;
  logic       decision;

  cal_controller dut (
      .clk(clk), .rst_n(rst_n), .cal_en(cal_en), .bypass(bypass), .test_code_en(test_code_en),
      .test_code(test_code), .cmp_out(cmp_out), .code(code), .cal_done(cal_done), .det_en(det_en),
      .int_rst(int_rst), .chop(chop), .strobe(strobe), .decision(decision));

  always #(ClockPeriod / 2) clk = ~clk;

  int failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  // DETECTOR MODEL
  // The target is the fractional code at which the mixer pole is 1 MHz. Below it the pole is still
  // high and the mixer node reads larger. At exact balance the model answers "mixer larger" as
  // well, so that an integer target is itself the code the truncating search must end on.
  real        target = 0.0;
  logic [5:0] integrated_code;
  bit         seen_sense[6][2];
  int         strobe_bit = 5;                // bit under trial in a search

  function automatic logic mixer_larger(input logic [5:0] trial);
    return $itor(trial) <= target;
  endfunction

  // The dynamic comparator resets while strobe is low and answers a few ns after it rises.
  always @(posedge strobe) begin
    #5 cmp_out = mixer_larger(integrated_code);
  end
  always @(negedge strobe) cmp_out = 1'b0;

  // SEQUENCE MONITOR
  // Outputs are sampled at the falling clock edge, half a period clear of the edges that move them.
  int   expected_trials = 0;
  bit   running = 1'b0;
  int   cycle = 0;
  int   start_cycle = 0;
  int   det_en_cycle = -1;
  int   code_since = 0;
  int   int_rst_cycle = -1;
  int   chop_cycles = 0;
  int   strobe_cycles = 0;
  int   int_rst_cycles = 0;
  int   trials = 0;
  int   phase = 0;                            // 0 before int_rst, 1 integrating, 2 chopped
  logic [5:0] last_code = 6'd0;
  logic last_strobe = 1'b0;
  logic last_chop = 1'b0;
  logic last_int_rst = 1'b0;
  logic last_det_en = 1'b0;

  always @(negedge clk) begin
    cycle++;

    if ((^{code, cal_done, det_en, int_rst, chop, strobe, decision}) === 1'bx && rst_n)
      fail($sformatf("an output is unknown (code %b, controls %b)", code,
                     {cal_done, det_en, int_rst, chop, strobe, decision}));

    if (code !== last_code) code_since = cycle;

    if (!running && (int_rst || chop || strobe || det_en))
      fail("detector control active outside a calibration");
    if (running && !cal_done && cycle > start_cycle && !det_en)
      fail("det_en low during a calibration");
    if (cal_done && det_en) fail("det_en still high with cal_done");

    if (det_en && !last_det_en) det_en_cycle = cycle;

    // int_rst, one clock before each integration
    if (int_rst && !last_int_rst) begin
      if (phase != 0) fail("int_rst inside an integration");
      if (trials == 0 && cycle - det_en_cycle < PowerClocks + SettleClocks - 1)
        fail($sformatf("first int_rst %0d clocks after det_en, short of the power wait",
                       cycle - det_en_cycle));
      if (cycle - code_since < SettleClocks - 1)
        fail($sformatf("code settled only %0d clocks before int_rst", cycle - code_since));
      int_rst_cycle   = cycle;
      integrated_code = code;
      phase           = 1;
    end
    if (int_rst) int_rst_cycles++;
    if (!int_rst && last_int_rst) begin
      if (int_rst_cycles != 1) fail($sformatf("int_rst high for %0d clocks", int_rst_cycles));
      int_rst_cycles = 0;
    end

    // chop, one tone period inside the integration
    if (chop && !last_chop) begin
      if (phase != 1) fail("chop rises outside an integration");
    end
    if (chop) chop_cycles++;
    if (!chop && last_chop) begin
      if (chop_cycles != ToneClocks)
        fail($sformatf("chop high for %0d clocks, not one tone period", chop_cycles));
      chop_cycles = 0;
      if (phase == 1) phase = 2;
    end

    // strobe, one for each trial at the end of the integration
    if (strobe && !last_strobe) begin
      if (phase != 2) fail("strobe without a chopped integration before it");
      if (cycle - int_rst_cycle != IntClocks + 1)
        fail($sformatf("strobe %0d clocks after int_rst, not %0d", cycle - int_rst_cycle,
                       IntClocks + 1));
      if (code !== integrated_code) fail("code moved during the integration");
      trials++;
      phase = 0;
    end
    if (strobe) strobe_cycles++;
    if (!strobe && last_strobe) begin
      if (strobe_cycles != 1) fail($sformatf("strobe high for %0d clocks", strobe_cycles));
      strobe_cycles = 0;
    end

    if (cal_done && running) begin
      if (trials != expected_trials)
        fail($sformatf("%0d trials before cal_done, expected %0d", trials, expected_trials));
      if (phase != 0) fail("cal_done inside a trial");
      running = 1'b0;
    end

    last_code    = code;
    last_strobe  = strobe;
    last_chop    = chop;
    last_int_rst = int_rst;
    last_det_en  = det_en;
  end

  // Comparator senses seen by each bit of a search, which steps down from bit 5
  always @(posedge clk) begin
    if (strobe && expected_trials == 6 && strobe_bit >= 0) begin
      seen_sense[strobe_bit][cmp_out] = 1'b1;
      strobe_bit--;
    end
  end

  // PROCEDURES
  function automatic logic [5:0] expected_code(input real value);
    if (value < 0.0) return 6'd0;
    if (value >= 63.0) return 6'd63;
    return 6'($rtoi($floor(value)));
  endfunction

  // Raise cal_en away from the clock edge and wait for cal_done, counting clocks.
  realtime enabled_at;
  realtime done_after;

  task automatic calibrate(input int trials_expected, output int clocks);
    @(negedge clk);
    #10;
    enabled_at      = $realtime;
    expected_trials = trials_expected;
    trials          = 0;
    phase           = 0;
    running         = 1'b1;
    start_cycle     = cycle;
    cal_en          = 1'b1;
    clocks          = 0;
    while (!cal_done && clocks < WaitClocks) begin
      @(posedge clk);
      #1;
      clocks++;
    end
    if (!cal_done) begin
      fail($sformatf("no cal_done within %0d clocks", WaitClocks));
      running = 1'b0;
    end
    done_after = $realtime - 1.0 - enabled_at;
  endtask

  task automatic release_cal_en;
    repeat (3) @(negedge clk);
    if (!cal_done) fail("cal_done falls while cal_en is still high");
    cal_en = 1'b0;
    repeat (2) @(posedge clk);
    #1;
    if (cal_done) fail("cal_done stays high after cal_en falls");
    if (det_en) fail("det_en high after the calibration");
  endtask

  real search_us;

  task automatic search(input real value);
    int          clocks;
    logic [5:0]  expected;
    expected   = expected_code(value);
    target     = value;
    strobe_bit = 5;
    calibrate(6, clocks);
    #1;
    if (bypass) begin
      if (code !== MidScale) fail($sformatf("code %0d at cal_done with bypass high", code));
      bypass = 1'b0;
      #1;
    end
    if (code !== expected)
      fail($sformatf("search to target %0.3f ended on code %0d, expected %0d", value, code,
                     expected));
    if (decision !== expected[0]) fail("decision differs from the comparator's last answer");
    if (clocks != SearchClocks)
      fail($sformatf("cal_done %0d clocks after cal_en, expected %0d", clocks, SearchClocks));
    if (done_after > 100000.0) fail($sformatf("cal_done %0.1f ns after cal_en", done_after));
    search_us = done_after / 1000.0;
    release_cal_en();
    if (code !== expected) fail("calibrated code lost after cal_en falls");
  endtask

  // TESTS
  int         clocks;
  logic [5:0] calibrated;

  initial begin
    #20 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    repeat (3) @(posedge clk);

    // bypass before any calibration
    @(negedge clk);
    bypass = 1'b1;
    #1 if (code !== MidScale) fail($sformatf("bypass gives code %0d while idle", code));
    bypass = 1'b0;
    #1 if (code !== 6'd0) fail($sformatf("code %0d after reset with bypass low", code));

    // every integer target, the half codes between them and targets beyond the bank
    for (int step = -8; step <= 130; step++) begin
      search(step / 2.0);
    end
    search(-20.0);
    search(-0.001);
    search(0.001);
    search(62.999);
    search(63.001);
    search(100.0);
    for (int bit_index = 0; bit_index < 6; bit_index++) begin
      for (int sense = 0; sense < 2; sense++) begin
        if (!seen_sense[bit_index][sense])
          fail($sformatf("bit %0d never saw comparator answer %0d", bit_index, sense));
      end
    end

    // bypass against a calibrated code, and a search run with bypass held high
    search(20.5);
    @(negedge clk);
    bypass = 1'b1;
    #1 if (code !== MidScale) fail($sformatf("bypass gives code %0d after calibration", code));
    bypass = 1'b0;
    #1 if (code !== 6'd20) fail($sformatf("code %0d with bypass low, expected 20", code));
    bypass = 1'b1;
    search(41.25);

    // test code at once, without a clock edge
    @(negedge clk);
    test_code_en = 1'b1;
    for (int trial = 0; trial < 64; trial++) begin
      test_code = 6'(trial);
      bypass    = trial[0];
      #1 if (code !== 6'(trial))
        fail($sformatf("test code %0d gives code %0d", trial, code));
    end
    bypass = 1'b0;
    test_code_en = 1'b0;
    #1 if (code !== 6'd41) fail($sformatf("code %0d after the test code, expected 41", code));

    // one trial at the test code, on either side of the target
    calibrated = code;
    for (int trial = 0; trial < 4; trial++) begin
      logic [5:0] trial_code;
      trial_code   = (trial == 0) ? 6'd9 : (trial == 1) ? 6'd10 : (trial == 2) ? 6'd11 : 6'd50;
      target       = 10.0;
      test_code    = trial_code;
      test_code_en = 1'b1;
      calibrate(1, clocks);
      #1;
      if (clocks != TrialClocks)
        fail($sformatf("single trial ended %0d clocks after cal_en, expected %0d", clocks,
                       TrialClocks));
      if (integrated_code !== trial_code || code !== trial_code)
        fail($sformatf("single trial at %0d integrated code %0d", trial_code, integrated_code));
      if (decision !== mixer_larger(trial_code))
        fail($sformatf("single trial at %0d decided %0d", trial_code, decision));
      release_cal_en();
      test_code_en = 1'b0;
      #1 if (code !== calibrated)
        fail($sformatf("single trial moved the calibrated code to %0d", code));
    end

    $display("done_us = %0.3f", search_us);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
