`timescale 1ns / 1ps

module tw_search_bench;

  localparam real WATCHDOG = 40.0e6;  // ns, whole bench

  logic clk = 1'b0;
  always #5000 clk = ~clk;  // 100 kHz

  // self-trips at one code and above
  tw_search_case #(.NAME("fail_0"),    .FAIL_CODE(0),  .KEPT(0),  .CYCLES(17)) fail_0    (.clk(clk));
  tw_search_case #(.NAME("fail_1"),    .FAIL_CODE(1),  .KEPT(0),  .CYCLES(20)) fail_1    (.clk(clk));
  tw_search_case #(.NAME("fail_2"),    .FAIL_CODE(2),  .KEPT(0),  .CYCLES(23)) fail_2    (.clk(clk));
  tw_search_case #(.NAME("fail_9"),    .FAIL_CODE(9),  .KEPT(7),  .CYCLES(44)) fail_9    (.clk(clk));
  tw_search_case #(.NAME("fail_15"),   .FAIL_CODE(15), .KEPT(13), .CYCLES(62)) fail_15   (.clk(clk));
  tw_search_case #(.NAME("fail_none"), .FAIL_CODE(16), .KEPT(0),  .CYCLES(62)) fail_none (.clk(clk));

  // flag 5 ns before and after the sampling edge, 15 us after the code
  tw_search_case #(.NAME("late_trip"),  .FAIL_CODE(9), .FAIL_NS(14987.0), .FLAG_NS(8.0),
                   .KEPT(7), .CYCLES(44)) late_trip  (.clk(clk));
  tw_search_case #(.NAME("after_edge"), .FAIL_CODE(9), .FAIL_NS(14997.0), .FLAG_NS(8.0),
                   .KEPT(0), .CYCLES(62)) after_edge (.clk(clk));

  // rearm, reset and corruption
  tw_search_case #(.NAME("rearm_mid"),      .FAIL_CODE(9), .KEPT(7), .CYCLES(44)) rearm_mid      (.clk(clk));
  tw_search_case #(.NAME("reset_mid"),      .FAIL_CODE(9), .KEPT(7), .CYCLES(44)) reset_mid      (.clk(clk));
  tw_search_case #(.NAME("after_done"),     .FAIL_CODE(9), .KEPT(7), .CYCLES(44)) after_done     (.clk(clk));
  tw_search_case #(.NAME("rearm_slow"),     .FAIL_CODE(9), .KEPT(7), .CYCLES(44)) rearm_slow     (.clk(clk));
  tw_search_case #(.NAME("rearm_stuck"),    .FAIL_CODE(9), .KEPT(7), .CYCLES(44)) rearm_stuck    (.clk(clk));
  tw_search_case #(.NAME("corrupt_x"),      .FAIL_CODE(9), .KEPT(7), .CYCLES(44)) corrupt_x      (.clk(clk));
  tw_search_case #(.NAME("corrupt_values"), .FAIL_CODE(9), .KEPT(7), .CYCLES(44)) corrupt_values (.clk(clk));

  // armed verdicts and rearm lengths; masked cases see the flag only while armed_valid is low
  tw_search_case #(.NAME("rearm_clean"),  .FAIL_CODE(9), .KEPT(7), .CYCLES(44), .MASKED(1)) rearm_clean  (.clk(clk));
  tw_search_case #(.NAME("rearm_retrip"), .FAIL_CODE(9), .KEPT(7), .CYCLES(44), .MASKED(1)) rearm_retrip (.clk(clk));
  tw_search_case #(.NAME("rearm_cap"),    .FAIL_CODE(9), .KEPT(7), .CYCLES(44))             rearm_cap    (.clk(clk));
  tw_search_case #(.NAME("retry_cap"),    .FAIL_CODE(9), .KEPT(7), .CYCLES(44), .MASKED(1)) retry_cap    (.clk(clk));
  tw_search_case #(.NAME("rearm_retry"),  .FAIL_CODE(9), .KEPT(7), .CYCLES(44), .MASKED(1)) rearm_retry  (.clk(clk));
  tw_search_case #(.NAME("rearm_hold"),   .FAIL_CODE(9), .KEPT(7), .CYCLES(44))             rearm_hold   (.clk(clk));
  tw_search_case #(.NAME("rearm_burst"),  .FAIL_CODE(9), .KEPT(7), .CYCLES(44), .MASKED(1)) rearm_burst  (.clk(clk));
  tw_search_case #(.NAME("rearm_twice"),  .FAIL_CODE(9), .KEPT(7), .CYCLES(44))             rearm_twice  (.clk(clk));
  tw_search_case #(.NAME("valid_timing"), .FAIL_CODE(9), .KEPT(7), .CYCLES(44), .MASKED(1)) valid_timing (.clk(clk));
  tw_search_case #(.NAME("verdict_edges"), .FAIL_CODE(9), .KEPT(7), .CYCLES(44), .MASKED(1)) verdict_edges (.clk(clk));
  tw_search_case #(.NAME("search_slow"),   .FAIL_CODE(9), .KEPT(7), .CYCLES(44), .MASKED(1)) search_slow   (.clk(clk));

  // glitches on rst_n, rearm and clk
  tw_search_case #(.NAME("reset_once"),   .FAIL_CODE(9), .KEPT(7), .CYCLES(44)) reset_once   (.clk(clk));
  tw_search_case #(.NAME("rearm_glitch"), .FAIL_CODE(9), .KEPT(7), .CYCLES(44)) rearm_glitch (.clk(clk));
  tw_search_case #(.NAME("burst_glitch"), .FAIL_CODE(9), .KEPT(7), .CYCLES(44)) burst_glitch (.clk(clk));

  initial begin
    int failures;
    int x_outputs;
    fork
      begin fail_0.start();    fail_0.finish_search();    end
      begin fail_1.start();    fail_1.finish_search();    end
      begin fail_2.start();    fail_2.finish_search();    end
      begin fail_9.start();    fail_9.finish_search();    end
      begin fail_15.start();   fail_15.finish_search();   end
      begin fail_none.start(); fail_none.finish_search(); end
      begin
        late_trip.start();
        late_trip.finish_search();
        late_trip.check_fall_before_edge(5.0);
      end
      begin
        after_edge.start();
        after_edge.finish_search();
        after_edge.check_fall_after_edge(5.0);
      end
      begin
        rearm_mid.start();
        repeat (30) @(posedge clk);
        rearm_mid.pulse_rearm(3);
        rearm_mid.finish_search();
      end
      begin
        reset_mid.start();
        reset_mid.reset_in_step(4'd5);
        reset_mid.finish_search();
      end
      begin
        after_done.start();
        after_done.finish_search();
        after_done.rearm_after_done(3);
        after_done.burst_after_done();
      end
      begin
        rearm_slow.start();
        rearm_slow.finish_search();
        rearm_slow.rearm_slow(50);
      end
      begin
        rearm_stuck.start();
        rearm_stuck.finish_search();
        rearm_stuck.rearm_slow(-1);
      end
      begin
        corrupt_x.start();
        corrupt_x.finish_search();
        corrupt_x.corrupt(1'b1);
        corrupt_x.recover();
        corrupt_x.finish_search();
      end
      begin
        corrupt_values.start();
        wait (corrupt_values.code === 4'd5);
        #2000 corrupt_values.corrupt(1'b0);
        corrupt_values.recover();
        corrupt_values.finish_search();
      end
      begin
        // a clean rearm of an armed cell lasts four cycles, REARM_HOLD not applied
        rearm_clean.start();
        rearm_clean.finish_search();
        rearm_clean.rearm_cell(0, 1'b0, 1'b1);
        rearm_clean.rearm_cell(0, 1'b0, 1'b1);
        rearm_clean.rearm_cleared_at(-1, 4, 1'b1);
      end
      begin
        rearm_retrip.start();
        rearm_retrip.finish_search();
        rearm_retrip.rearm_cell(0, 1'b1, 1'b0);
      end
      begin
        // never cleared, then a retry of a cell that came back by itself
        rearm_cap.start();
        rearm_cap.finish_search();
        rearm_cap.rearm_cell(-1, 1'b0, 1'b0);
        rearm_cap.stuck = 1'b0;
        rearm_cap.rearm_cell(0, 1'b0, 1'b1);
      end
      begin
        // a retry whose hold would run past the cap
        retry_cap.start();
        retry_cap.finish_search();
        retry_cap.rearm_cell(-1, 1'b0, 1'b0);
        retry_cap.rearm_cell(300, 1'b0, 1'b1);
      end
      begin
        // a rearm issued while armed is 0 holds RETRY_HOLD, 256, tripped or not
        rearm_retry.start();
        rearm_retry.finish_search();
        rearm_retry.rearm_cell(0, 1'b1, 1'b0);
        rearm_retry.rearm_cell(30, 1'b0, 1'b1);
        rearm_retry.rearm_cell(0, 1'b0, 1'b1);
        rearm_retry.rearm_cell(0, 1'b1, 1'b0);
        rearm_retry.rearm_dip(10, 1'b0, 1'b1);
        rearm_retry.rearm_cell(0, 1'b1, 1'b0);
        // came back by itself before the rearm
        rearm_retry.rearm_cleared_at(-1, 260, 1'b1);
        rearm_retry.rearm_cell(0, 1'b1, 1'b0);
        // still tripped at the rearm, cleared by it
        rearm_retry.rearm_cleared_at(3, 260, 1'b1);
      end
      begin
        // REARM_HOLD cycles from the first high read, only for a cell tripped at the
        // flag read at the edge that raises det_rst
        rearm_hold.start();
        rearm_hold.finish_search();
        // tripped there, clear from the first read in the reset
        rearm_hold.rearm_cleared_at(3, 4 + rearm_hold.search.REARM_HOLD, 1'b1);
        // tripped there, clear late in the reset
        rearm_hold.rearm_cleared_at(23, 24 + rearm_hold.search.REARM_HOLD, 1'b1);
        // clear again just before that edge: four cycles
        rearm_hold.rearm_cleared_at(2, 4, 1'b1);
        // armed there, low in the reset from the next edge: no hold
        rearm_hold.rearm_cell(20, 1'b0, 1'b1);
        rearm_hold.rearm_dip(10, 1'b0, 1'b1);
        rearm_hold.rearm_dip(10, 1'b1, 1'b1);
        rearm_hold.rearm_cell(0, 1'b0, 1'b1);
      end
      begin
        // tripped at the rearm and cleared by det_rst before the first read in the reset:
        // the hold still applies; the flag seen through a gate that opens late
        rearm_burst.start();
        rearm_burst.finish_search();
        rearm_burst.rearm_after_burst(4 + rearm_burst.search.REARM_HOLD);
        rearm_burst.rearm_cleared_at(-1, 4, 1'b1);
        rearm_burst.rearm_cleared_at(3, 4 + rearm_burst.search.REARM_HOLD, 1'b1);
        rearm_burst.rearm_cleared_at(2, 4, 1'b1);
      end
      begin
        rearm_twice.start();
        rearm_twice.finish_search();
        rearm_twice.rearm_during_rearm(20);
        rearm_twice.rearm_cell(0, 1'b0, 1'b1);
      end
      begin
        valid_timing.start();
        valid_timing.finish_search();
        valid_timing.rearm_cell(30, 1'b0, 1'b1);
        valid_timing.rearm_at_verdict();
      end
      begin
        verdict_edges.start();
        verdict_edges.finish_search();
        verdict_edges.rearm_verdict_edges();
      end
      fork
        search_slow.slow_search_clears();
        begin search_slow.start(); search_slow.finish_search(); end
      join
      begin
        reset_once.start();
        reset_once.reset_once_in_step(4'd5);
        reset_once.finish_search();
        reset_once.reset_once_after_done();
      end
      begin
        rearm_glitch.start();
        rearm_glitch.finish_search();
        rearm_glitch.rearm_glitches();
        rearm_glitch.rearm_cell(0, 1'b0, 1'b1);
      end
      begin
        burst_glitch.start();
        burst_glitch.finish_search();
        burst_glitch.burst_with_glitches();
      end
    join

    fail_0.report();
    fail_1.report();
    fail_2.report();
    fail_9.report();
    fail_15.report();
    fail_none.report();
    late_trip.report();
    after_edge.report();
    rearm_mid.report();
    reset_mid.report();
    after_done.report();
    rearm_slow.report();
    rearm_stuck.report();
    corrupt_x.report();
    corrupt_values.report();
    rearm_clean.report();
    rearm_retrip.report();
    rearm_cap.report();
    retry_cap.report();
    rearm_retry.report();
    rearm_hold.report();
    rearm_burst.report();
    rearm_twice.report();
    valid_timing.report();
    verdict_edges.report();
    search_slow.report();
    reset_once.report();
    rearm_glitch.report();
    burst_glitch.report();

    failures = fail_0.misses + fail_1.misses + fail_2.misses + fail_9.misses
             + fail_15.misses + fail_none.misses + late_trip.misses + after_edge.misses
             + rearm_mid.misses + reset_mid.misses + after_done.misses
             + rearm_slow.misses + rearm_stuck.misses
             + corrupt_x.misses + corrupt_values.misses
             + rearm_clean.misses + rearm_retrip.misses + rearm_cap.misses + retry_cap.misses
             + rearm_retry.misses + rearm_hold.misses + rearm_burst.misses + rearm_twice.misses
             + valid_timing.misses
             + verdict_edges.misses + search_slow.misses
             + reset_once.misses + rearm_glitch.misses + burst_glitch.misses;
    x_outputs = fail_0.unknowns + fail_1.unknowns + fail_2.unknowns + fail_9.unknowns
              + fail_15.unknowns + fail_none.unknowns + late_trip.unknowns + after_edge.unknowns
              + rearm_mid.unknowns + reset_mid.unknowns + after_done.unknowns
              + rearm_slow.unknowns + rearm_stuck.unknowns
              + corrupt_x.unknowns + corrupt_values.unknowns
              + rearm_clean.unknowns + rearm_retrip.unknowns + rearm_cap.unknowns + retry_cap.unknowns
              + rearm_retry.unknowns + rearm_hold.unknowns + rearm_burst.unknowns + rearm_twice.unknowns
              + valid_timing.unknowns
              + verdict_edges.unknowns + search_slow.unknowns
              + reset_once.unknowns + rearm_glitch.unknowns + burst_glitch.unknowns;
    $display("COUNT failures %0d", failures);
    $display("COUNT x_outputs %0d", x_outputs);
    $display("END tw_search_bench");
    $finish(0);
  end

  initial begin
    #(WATCHDOG);
    $display("WATCHDOG tw_search_bench at %.3f us", $realtime / 1000.0);
    $fatal(1);
  end

endmodule
