// Reset test of selftest_sequencer: no output may stay X or Z once rst_n is released

`timescale 1ns / 1ps

module selftest_sequencer_reset_tb;

  localparam int CLOCK_STOPPED_LOW = 0;
  localparam int CLOCK_STOPPED_HIGH = 1;
  localparam int CLOCK_RUNNING = 2;
  localparam int CLOCK_RANDOM = 3;
  localparam int RESET_STEPS = 40;
  // long enough for a whole self-test after release
  localparam int AFTER_CYCLES = 45;

  // every input starts unknown
  logic clk, rst_n, test_mode, tx_on, start, cmp_out;
  logic run_clock = 1'b0;
  logic en_drv, en_pwr, th_sel, pass, fail, done;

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

  // 500 MHz when running; an unknown clock starts high
  always #1 if (run_clock) clk = (clk === 1'b1) ? 1'b0 : 1'b1;

  int seed = 11;
  int checks = 0;
  int unknown_outputs = 0;
  string names[6] = '{"en_drv", "en_pwr", "th_sel", "pass", "fail", "done"};
  string clock_names[4] = '{"stopped low", "stopped high", "running", "arbitrary"};

  function automatic logic any_level();
    case ($unsigned($random(seed)) % 4)
      0: return 1'b0;
      1: return 1'b1;
      2: return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  function automatic logic any_bit();
    return $random(seed) & 1;
  endfunction

  task automatic count_unknown(input string when);
    logic outputs[6];
    outputs = '{en_drv, en_pwr, th_sel, pass, fail, done};
    checks++;
    for (int i = 0; i < 6; i++)
      if ($isunknown(outputs[i])) begin
        unknown_outputs++;
        $display("UNKNOWN at %0.3f ns: %s is %b %s", $realtime, names[i], outputs[i], when);
      end
  endtask

  // Hold rst_n low while the inputs are unknown or arbitrary, release it with test_mode and
  // tx_on defined and start at start_level, then look at the outputs at once and for a
  // whole self-test. cmp_out stays unknown unless a start can bring a sample.
  task automatic reset_case(input int clock_kind, input bit random_inputs, input logic mode,
                            input logic tx, input logic start_level);
    string when, inputs;
    inputs = "unknown";
    if (random_inputs) inputs = "arbitrary";
    when = $sformatf("after reset (clock %s, %s inputs, test_mode %b, tx_on %b, start %b)",
                     clock_names[clock_kind], inputs, mode, tx, start_level);

    // reset with arbitrary inputs
    run_clock = clock_kind == CLOCK_RUNNING;
    rst_n = 1'b0;
    for (int i = 0; i < RESET_STEPS; i++) begin
      test_mode = random_inputs ? any_level() : 1'bx;
      tx_on = random_inputs ? any_level() : 1'bx;
      start = random_inputs ? any_level() : 1'bx;
      cmp_out = random_inputs ? any_level() : 1'bx;
      if (clock_kind != CLOCK_RUNNING) clk = random_inputs || clock_kind == CLOCK_RANDOM ? any_level() : 1'bx;
      #0.37;
    end

    // defined levels, then release
    test_mode = mode;
    tx_on = tx;
    start = start_level;
    cmp_out = start_level ? any_bit() : 1'bx;
    case (clock_kind)
      CLOCK_STOPPED_LOW: clk = 1'b0;
      CLOCK_STOPPED_HIGH: clk = 1'b1;
      CLOCK_RANDOM: clk = any_bit();
      default: ;
    endcase
    #0.4;
    rst_n = 1'b1;
    #0.1;
    count_unknown({when, ", at release"});
    if (!run_clock) begin
      #5;
      count_unknown({when, ", clock still stopped"});
      run_clock = 1'b1;
    end

    for (int i = 0; i < AFTER_CYCLES; i++) begin
      @(posedge clk);
      if (start_level) cmp_out <= #0.5 any_bit();
      #0.8;
      count_unknown(when);
    end
    run_clock = 1'b0;
    #1;
  endtask

  initial begin
    #1;
    for (int clock_kind = CLOCK_STOPPED_LOW; clock_kind <= CLOCK_RANDOM; clock_kind++)
      for (int random_inputs = 0; random_inputs < 2; random_inputs++)
        for (int levels = 0; levels < 8; levels++)
          reset_case(clock_kind, random_inputs, levels[2], levels[1], levels[0]);
    $display("reset_checks = %0d", checks);
    $display("reset_unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #100000;
    $fatal(1, "reset test did not finish in 100 us");
  end

endmodule
