// Self-checking testbench of selftest_sequencer in a loop with the real-number model

`timescale 1ns / 1ps

// Icarus cannot pass a parameter on to the model's string parameter, so the table path
// comes in as a macro (iverilog -DMODEL_TABLES=...)
`ifndef MODEL_TABLES
`define MODEL_TABLES "tests/cases/model_tables_example.txt"
`endif

module selftest_sequencer_tb;

  localparam real HALF_PERIOD = 1.0;
  // checks sit late in the cycle, after the model's comparator has answered (0.5 ns)
  localparam real CHECK_AT = 0.8;
  localparam real SETTLE = 0.01;
  localparam real TONE_DBM = 0.0;
  localparam real TRIM_V = 0.5;
  localparam int DRIVER_EDGE = 1;
  localparam int POWER_EDGE = 9;
  localparam int LOW_DECISION_EDGE = 25;
  localparam int HIGH_SELECT_EDGE = 27;
  localparam int HIGH_DECISION_EDGE = 35;
  localparam int DONE_EDGE = 37;
  localparam int HOLD_CYCLES = 40;

  // stimulus
  logic clk = 1'b0;
  logic clock_running = 1'b1;
  logic rst_n = 1'b0;
  logic test_mode = 1'b0;
  logic tx_on = 1'b0;
  logic start = 1'b0;
  logic bench_drives_cmp = 1'b0;
  logic bench_cmp = 1'b0;
  real tone_dbm = TONE_DBM;
  real det_trim = TRIM_V;
  real vth_lo = 0.1;
  real vth_hi = 0.3;

  // sequencer and model in one loop
  logic en_drv, en_pwr, th_sel, pass, fail, done;
  logic model_cmp, cmp_out;
  real pout_dbm, phase_deg, det_out;

  assign cmp_out = bench_drives_cmp ? bench_cmp : model_cmp;

  selftest_sequencer sequencer (
      .clk(clk),
      .rst_n(rst_n),
      .test_mode(test_mode),
      .tx_on(tx_on),
      .start(start),
      .cmp_out(cmp_out),
      .en_drv(en_drv),
      .en_pwr(en_pwr),
      .th_sel(th_sel),
      .pass(pass),
      .fail(fail),
      .done(done)
  );

  hyaxbandpa_model #(.TABLES(`MODEL_TABLES)) model (
      .pin_dbm(tone_dbm),
      .en_drv(en_drv),
      .en_pwr(en_pwr),
      .det_trim(det_trim),
      .vth_lo(vth_lo),
      .vth_hi(vth_hi),
      .th_sel(th_sel),
      .clk(clk),
      .pout_dbm(pout_dbm),
      .phase_deg(phase_deg),
      .det_out(det_out),
      .cmp_out(model_cmp)
  );

  // 500 MHz clock, stopped at its current level when clock_running is low
  always begin
    #(HALF_PERIOD);
    if (clock_running) clk = ~clk;
  end

  // edge count and bench comparator
  int edges = 0;
  int sequence_start = 0;
  logic answer_low = 1'b0;
  logic answer_high = 1'b0;

  // The bench's comparator gives answer_low on edge S+25 and answer_high on edge S+35, and
  // the opposite on every other edge, so a sequencer that latches a neighbouring edge reads wrong.
  function automatic logic bench_decision(input int offset);
    if (offset <= (LOW_DECISION_EDGE + HIGH_DECISION_EDGE) / 2)
      return (offset == LOW_DECISION_EDGE) ? answer_low : ~answer_low;
    return (offset == HIGH_DECISION_EDGE) ? answer_high : ~answer_high;
  endfunction

  always @(posedge clk) begin
    edges = edges + 1;
    if (bench_drives_cmp) bench_cmp <= #0.5 bench_decision(edges - sequence_start);
  end

  // time of the last change of each enable
  realtime drv_changed_at = 0.0;
  realtime pwr_changed_at = 0.0;
  always @(en_drv) drv_changed_at = $realtime;
  always @(en_pwr) pwr_changed_at = $realtime;

  // checks
  int checks = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  task automatic check_level(input string rule, input string name, input logic actual,
                             input logic expected);
    check(actual === expected, $sformatf("%s: %s is %b, expected %b", rule, name, actual, expected));
  endtask

  task automatic check_enables(input string rule, input logic expected);
    check_level(rule, "en_drv", en_drv, expected);
    check_level(rule, "en_pwr", en_pwr, expected);
  endtask

  task automatic check_results(input string rule, input logic expected_pass, input logic expected_fail,
                               input logic expected_done);
    check_level(rule, "pass", pass, expected_pass);
    check_level(rule, "fail", fail, expected_fail);
    check_level(rule, "done", done, expected_done);
  endtask

  // Call right after an input changes both enables: they must reach the expected level in the
  // same time step as the change.
  task automatic check_enables_follow(input string rule, input logic expected, input realtime changed_at);
    #(SETTLE);
    check_enables(rule, expected);
    check(drv_changed_at == changed_at && pwr_changed_at == changed_at,
          $sformatf("%s: enables changed at %0.3f and %0.3f ns, not with the input at %0.3f ns",
                    rule, drv_changed_at, pwr_changed_at, changed_at));
  endtask

  task automatic toggle_tx_on(input string rule);
    tx_on = ~tx_on;
    check_enables_follow(rule, tx_on, $realtime);
  endtask

  // timing helpers

  // wait for the check point after edge k; no wait once there
  task automatic after_edge(input int k);
    if (edges < k) begin
      wait (edges >= k);
      #(CHECK_AT);
    end
  endtask

  task automatic cycles(input int count);
    after_edge(edges + count);
  endtask

  task automatic stop_clock(input logic level);
    wait (clk === level);
    clock_running = 1'b0;
  endtask

  task automatic restart_clock();
    clock_running = 1'b1;
    cycles(1);
  endtask

  // called at a check point; returns the start edge S
  task automatic pulse_start(output int s);
    start = 1'b1;
    s = edges + 1;
    sequence_start = s;
    after_edge(s);
    start = 1'b0;
  endtask

  // One self-test from its start edge S to S+last: enables, th_sel, pass, fail and done after
  // every edge. By default the check goes on for HOLD_CYCLES after done, while everything holds.
  task automatic check_sequence(input string rule, input int s, input bit expect_pass,
                                input int last = DONE_EDGE + HOLD_CYCLES);
    string at;
    bit finished;
    for (int r = 0; r <= last; r++) begin
      after_edge(s + r);
      at = $sformatf("%s, S+%0d", rule, r);
      finished = r >= DONE_EDGE;
      check_level(at, "en_drv", en_drv, r >= DRIVER_EDGE);
      check_level(at, "en_pwr", en_pwr, r >= POWER_EDGE);
      if (!finished) check_level(at, "th_sel", th_sel, r >= HIGH_SELECT_EDGE);
      check_results(at, finished & expect_pass, finished & ~expect_pass, finished);
    end
  endtask

  // detector level on the comparator's scale with the stages off and on
  real level_off, level_on, margin;

  task automatic measure_detector();
    test_mode = 1'b0;
    tx_on = 1'b0;
    #200;
    level_off = det_out / 4.0;
    tx_on = 1'b1;
    #200;
    level_on = det_out / 4.0;
    $display("detector on the comparator's scale: %0.4f V with the stages off, %0.4f V on, %0.2f dBm out",
             level_off, level_on, pout_dbm);
    check(level_on - level_off > 0.01, "the tone moves the detector by less than 10 mV, window cases void");
    margin = (level_on - level_off) / 4.0;
  endtask

  // thresholds placed around the level that the tone gives, in steps of a quarter of its rise
  task automatic set_window(input int low_steps, input int high_steps);
    vth_lo = level_on + low_steps * margin;
    vth_hi = level_on + high_steps * margin;
  endtask

  // rules

  // test_mode low: enables follow tx_on whatever clk and the sequencer do
  task automatic rule_normal_mode();
    int s, edges_before;
    cycles(1);
    test_mode = 1'b0;
    #(SETTLE);
    check_enables("normal mode", tx_on);

    // clock running, changes across the cycle and on a rising edge
    for (int i = 0; i < 10; i++) begin
      #(0.13 + 0.29 * i);
      toggle_tx_on("normal mode, clock running");
    end
    @(posedge clk);
    toggle_tx_on("normal mode, tx_on on a rising edge");

    // start pulses have no effect outside test mode
    cycles(1);
    pulse_start(s);
    for (int r = 0; r <= DONE_EDGE + 3; r++) begin
      after_edge(s + r);
      check_enables($sformatf("normal mode, start ignored, S+%0d", r), tx_on);
      if (r % 4 == 2) begin
        #0.3;
        toggle_tx_on("normal mode, after a start");
      end
    end

    // clock stopped low, then high, with no edge at all
    for (int level = 0; level < 2; level++) begin
      stop_clock(level);
      edges_before = edges;
      for (int i = 0; i < 6; i++) begin
        #3.1;
        toggle_tx_on($sformatf("normal mode, clock stopped %0d", level));
      end
      check(edges == edges_before, "normal mode: clock edges while the clock was stopped");
      restart_clock();
    end
  endtask

  // test mode: the first self-test, enables low before start
  task automatic rule_start_sequence();
    int s;
    set_window(-1, 1);
    tx_on = 1'b1;
    cycles(1);
    test_mode = 1'b1;
    check_enables_follow("entering test mode", 1'b0, $realtime);
    for (int r = 0; r < 6; r++) begin
      cycles(1);
      check_enables("test mode before start", 1'b0);
      check_level("test mode before start", "th_sel", th_sel, 1'b0);
    end
    pulse_start(s);
    check_sequence("first start", s, 1'b1);
  endtask

  // the decisions of edges S+25 and S+35 are what pass and fail reflect
  task automatic rule_latched_edge();
    int s;
    bench_drives_cmp = 1'b1;
    for (int i = 0; i < 4; i++) begin
      answer_low = i[1];
      answer_high = i[0];
      cycles(1);
      pulse_start(s);
      check_sequence($sformatf("latched edge, answer %b on S+25 and %b on S+35", answer_low, answer_high),
                     s, answer_low & ~answer_high, DONE_EDGE + 2);
    end
    bench_drives_cmp = 1'b0;
  endtask

  // pass, fail and done with the output below, inside and above the window
  task automatic rule_window();
    int s;
    set_window(1, 2);
    cycles(1);
    pulse_start(s);
    check_sequence("output below the window", s, 1'b0, DONE_EDGE + 2);

    set_window(-1, 1);
    cycles(1);
    pulse_start(s);
    check_sequence("output inside the window", s, 1'b1, DONE_EDGE + 2);

    set_window(-2, -1);
    cycles(1);
    pulse_start(s);
    check_sequence("output above the window", s, 1'b0, DONE_EDGE + 2);
    set_window(-1, 1);
  endtask

  // after done: enables hold until test_mode falls, a new start or reset; results until start or reset
  task automatic rule_after_done();
    int s;
    cycles(1);
    pulse_start(s);
    check_sequence("hold after done", s, 1'b1);

    // tx_on has no say in test mode
    tx_on = 1'b0;
    cycles(2);
    check_enables("hold after done, tx_on low", 1'b1);

    // test_mode falling: enables follow tx_on at once, results hold
    test_mode = 1'b0;
    check_enables_follow("test_mode falling after done", 1'b0, $realtime);
    toggle_tx_on("test_mode low after done");
    for (int r = 0; r < 10; r++) begin
      cycles(1);
      check_results("results through test_mode low", 1'b1, 1'b0, 1'b1);
    end
    stop_clock(1'b0);
    toggle_tx_on("test_mode low after done, clock stopped");
    #5;
    check_results("results through test_mode low, clock stopped", 1'b1, 1'b0, 1'b1);
    toggle_tx_on("test_mode low after done, clock stopped");
    restart_clock();

    // test_mode returning: enables low until a start, results still held
    test_mode = 1'b1;
    check_enables_follow("test_mode returning after done", 1'b0, $realtime);
    for (int r = 0; r < HOLD_CYCLES; r++) begin
      cycles(1);
      check_enables("test mode returned, no start", 1'b0);
      check_results("results after test mode returned", 1'b1, 1'b0, 1'b1);
    end

    // a new start clears the results on its edge
    pulse_start(s);
    check_sequence("start after test_mode returned", s, 1'b1);

    // reset ends the hold and clears the results
    rst_n = 1'b0;
    #(SETTLE);
    check_enables("reset after done", 1'b0);
    check_results("reset after done", 1'b0, 1'b0, 1'b0);
    cycles(3);
    rst_n = 1'b1;
    for (int r = 0; r < HOLD_CYCLES; r++) begin
      cycles(1);
      check_enables("after reset, no start", 1'b0);
      check_results("after reset, no start", 1'b0, 1'b0, 1'b0);
    end
  endtask

  // a second start mid-sequence restarts with both enables low, and so does one after done
  task automatic rule_restart();
    int s, again;
    cycles(1);
    pulse_start(s);
    check_sequence("before a restart in the power dwell", s, 1'b1, 12);
    pulse_start(again);
    check_sequence("restart in the power dwell", again, 1'b1);

    pulse_start(s);
    check_sequence("before a restart in the vth_hi dwell", s, 1'b1, 30);
    pulse_start(again);
    check_sequence("restart in the vth_hi dwell", again, 1'b1);

    pulse_start(again);
    check_sequence("second start after done", again, 1'b1);
  endtask

  // test_mode falling mid-sequence: enables follow tx_on at once, and stay low on its return
  task automatic rule_test_mode_falling();
    int s;
    tx_on = 1'b0;
    cycles(1);
    pulse_start(s);
    check_sequence("before test_mode falls", s, 1'b1, 14);
    test_mode = 1'b0;
    check_enables_follow("test_mode falling mid-sequence", 1'b0, $realtime);
    for (int r = 0; r < 6; r++) begin
      cycles(1);
      #0.4;
      toggle_tx_on("test_mode low mid-sequence");
    end
    if (tx_on !== 1'b1) toggle_tx_on("test_mode low mid-sequence");
    cycles(1);
    test_mode = 1'b1;
    check_enables_follow("test_mode returning mid-sequence", 1'b0, $realtime);
    for (int r = 0; r < DONE_EDGE + 8; r++) begin
      cycles(1);
      check_enables("test mode returned mid-sequence, no start", 1'b0);
      check_level("test mode returned mid-sequence, no start", "th_sel", th_sel, 1'b0);
      check_results("test mode returned mid-sequence, no start", 1'b0, 1'b0, 1'b0);
    end

    // the same with the clock stopped in the vth_hi dwell
    pulse_start(s);
    check_sequence("before test_mode falls, clock to stop", s, 1'b1, 30);
    tx_on = 1'b0;
    stop_clock(1'b1);
    test_mode = 1'b0;
    check_enables_follow("test_mode falling, clock stopped", 1'b0, $realtime);
    toggle_tx_on("test_mode low, clock stopped");
    test_mode = 1'b1;
    check_enables_follow("test_mode returning, clock stopped", 1'b0, $realtime);
    check_level("test_mode returning, clock stopped", "th_sel", th_sel, 1'b0);
    restart_clock();
    for (int r = 0; r < DONE_EDGE + 8; r++) begin
      cycles(1);
      check_enables("clock back after test_mode returned, no start", 1'b0);
      check_results("clock back after test_mode returned, no start", 1'b0, 1'b0, 1'b0);
    end

    pulse_start(s);
    check_sequence("start after test_mode returned mid-sequence", s, 1'b1);
  endtask

  // run
  initial begin
    cycles(4);
    rst_n = 1'b1;
    cycles(2);
    measure_detector();
    rule_normal_mode();
    rule_start_sequence();
    rule_latched_edge();
    rule_window();
    rule_after_done();
    rule_restart();
    rule_test_mode_falling();
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #20000;
    $fatal(1, "testbench did not finish in 20 us");
  end

endmodule
