`timescale 1ns / 1ps

module tw_search_bench;

  localparam real WATCHDOG = 8.0e6;  // ns, whole bench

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

    failures = fail_0.misses + fail_1.misses + fail_2.misses + fail_9.misses
             + fail_15.misses + fail_none.misses + late_trip.misses + after_edge.misses
             + rearm_mid.misses + reset_mid.misses + after_done.misses
             + rearm_slow.misses + rearm_stuck.misses
             + corrupt_x.misses + corrupt_values.misses;
    x_outputs = fail_0.unknowns + fail_1.unknowns + fail_2.unknowns + fail_9.unknowns
              + fail_15.unknowns + fail_none.unknowns + late_trip.unknowns + after_edge.unknowns
              + rearm_mid.unknowns + reset_mid.unknowns + after_done.unknowns
              + rearm_slow.unknowns + rearm_stuck.unknowns
              + corrupt_x.unknowns + corrupt_values.unknowns;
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
