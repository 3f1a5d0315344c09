`timescale 1ns / 1ps

module tw_search_case #(
  parameter string NAME      = "case",
  parameter int    FAIL_CODE = 16,      // lowest self-tripping code
  parameter real   FAIL_NS   = 1000.0,  // ns, armed state lasts
  parameter real   FLAG_NS   = 8.0,     // ns, trip to flag
  parameter int    KEPT      = 0,       // expected kept code
  parameter int    CYCLES    = 62,      // expected edges to done
  parameter int    ARMED     = (KEPT < FAIL_CODE) ? 1 : 0,  // expected verdict of the search
  parameter bit    MASKED    = 1'b0     // flag seen only while armed_valid is low, as in the circuit benches
) (
  input logic clk
);

  localparam real PERIOD   = 10000.0;  // ns, 100 kHz
  localparam real SETTLE   = 0.001;    // ns, past zero-time ordering
  localparam real EXACT    = 0.0005;   // ns, timing tolerance
  localparam int  LIMIT    = 64;       // cycles, settle limit
  localparam int  PATIENCE = 100;      // cycles, wait for done
  localparam int  CAP      = 512;      // cycles, longest rearm reset
  localparam int  VERDICT  = 6;        // rising edges from release to the armed verdict
  localparam int  SHOWN    = 4;        // unknown samples printed
  localparam real GATE_NS  = 9900.0;   // ns, armed_valid to the masked flag: a sample needs a whole cycle

  logic       rst_n;
  logic       rearm = 1'b0;
  real        vdd   = 1.8;
  real        vss   = 0.0;
  logic       flag_n;
  logic       stuck = 1'b0;       // holds the flag low, as a cell that clears slowly or trips again
  logic       clk_glitch = 1'b0;  // extra edges on the search's clock
  logic       flag_in;
  logic       gate_valid;         // armed_valid through the flag gate, GATE_NS late
  logic       det_rst;
  logic [3:0] code;
  logic       done;
  logic       armed;
  logic       armed_valid;
  logic       event_n;

  always @(armed_valid) gate_valid <= #(GATE_NS) armed_valid;
  assign flag_in = flag_n && !stuck && !(MASKED && gate_valid === 1'b1);

  tw_search search (
    .clk         (clk ^ clk_glitch),
    .rst_n       (rst_n),
    .rearm       (rearm),
    .flag_n      (flag_in),
    .det_rst     (det_rst),
    .code        (code),
    .done        (done),
    .armed       (armed),
    .armed_valid (armed_valid),
    .event_n     (event_n)
  );

  tw_model #(
    .FAIL_CODE (FAIL_CODE),
    .FAIL_NS   (FAIL_NS),
    .FLAG_NS   (FLAG_NS)
  ) model (
    .vdd    (vdd),
    .vss    (vss),
    .rst    (det_rst),
    .code   (code),
    .flag_n (flag_n)
  );

  int      misses   = 0;
  int      unknowns = 0;
  int      samples  = 0;
  logic    watched  = 1'b0;   // from each qualified reset
  logic    released = 1'b0;   // from each release after a qualified reset
  int      cycles   = 0;      // rising edges since release
  int      settle   = -1;     // cycles at done
  int      pulses   = 0;      // det_rst rises since release
  int      pulses_at_done = 0;
  realtime rise_at  = 0.0;    // last det_rst rise
  realtime fall_at  = 0.0;    // last det_rst fall
  realtime code_at  = 0.0;    // last code change
  realtime edge_at  = 0.0;    // last rising clock edge
  realtime valid_fell_at  = -1.0;  // last armed_valid fall
  realtime valid_rose_at  = -1.0;  // last armed_valid rise
  realtime verdict_due    = -1.0;  // edge at which the next verdict is due
  realtime flag_fell_at   = -1.0;  // first flag fall since release
  realtime rearm_read_at  = -1.0;  // first edge of the last run of high rearm reads
  realtime taken_read_at  = -1.0;  // the same at the last det_rst rise
  logic    rearm_last     = 1'b0;  // rearm at the last edge
  realtime edge_before    = 0.0;
  realtime edge_after     = -1.0;

  // qualified reset: rst_n read low at two successive rising edges, every register
  // cleared at the second edge after the second low read
  int      low_reads  = 0;
  logic    qualified  = 1'b0;  // since the last release
  int      clear_in   = 0;     // edges to the clearing edge
  int      resets     = 0;
  realtime cleared_at = -1.0;
  event    cleared;

  task automatic miss(input string text);
    misses++;
    $display("MISS %s: %s", NAME, text);
  endtask

  function automatic string now;
    return $sformatf("%.3f us", $realtime / 1000.0);
  endfunction

  // cycles a rearm's reset holds after the flag first reads high: REARM_HOLD only for a cell
  // tripped at the rearm, RETRY_HOLD for a rearm issued while armed is 0, the longer of the two
  function automatic int hold_cycles(input logic retry, input logic tripped);
    int hold;
    hold = tripped ? search.REARM_HOLD : 0;
    if (retry && search.RETRY_HOLD > hold) hold = search.RETRY_HOLD;
    return hold;
  endfunction

  // the cell's own flag, not the view through the gate
  function automatic logic cell_tripped;
    return flag_n !== 1'b1 || stuck;
  endfunction

  // length of a rearm's reset in cycles when the search first reads the flag high at
  // edge first_high after det_rst rises (two edges after the sample) and then stays high
  function automatic int rearm_cycles(input int first_high, input int hold);
    int length;
    length = first_high + hold + 1;
    if (length < 4) length = 4;
    if (length > CAP) length = CAP;
    return length;
  endfunction

  // power-up: rst_n unknown, then low
  initial #1 rst_n = 1'b0;

  always @(posedge clk) begin
    edge_at = $realtime;
    if (released && settle < 0) cycles++;
    if (rearm === 1'b1 && rearm_last !== 1'b1) rearm_read_at = $realtime;
    rearm_last = rearm;
    if (clear_in > 0) begin
      clear_in--;
      if (clear_in == 0) begin
        cleared_at = $realtime;
        resets++;
        -> cleared;
      end
    end
    if (rst_n === 1'b0) low_reads++;
    else low_reads = 0;
    if (low_reads == 2) begin
      qualified = 1'b1;
      released  = 1'b0;
      clear_in  = 2;
    end
  end

  // every output cleared by the qualified reset; checks on from there
  always @(cleared) begin
    #(SETTLE);
    watched = 1'b1;
    if (det_rst !== 1'b0 || code !== 4'd0 || done !== 1'b0 || armed !== 1'b0
        || armed_valid !== 1'b0 || event_n !== 1'b1)
      miss($sformatf("det_rst %b code %b done %b armed %b armed_valid %b event_n %b after the reset at %s",
                     det_rst, code, done, armed, armed_valid, event_n, now()));
  end

  // release bookkeeping, only after a qualified reset
  always @(posedge rst_n)
    if (qualified) begin
      qualified    = 1'b0;
      released     = 1'b1;
      cycles       = 0;
      settle       = -1;
      pulses       = 0;
      flag_fell_at = -1.0;
      edge_after   = -1.0;
    end

  always @(posedge done)
    if (watched && settle < 0) begin
      settle         = cycles;
      pulses_at_done = pulses;
    end

  always @(posedge det_rst) begin
    pulses++;
    rise_at = $realtime;
    taken_read_at = rearm_read_at;
  end

  always @(negedge det_rst) fall_at = $realtime;
  always @(code) code_at = $realtime;

  // first self-trip placement
  always @(negedge flag_n)
    if (watched && flag_fell_at < 0.0) begin
      flag_fell_at = $realtime;
      edge_before  = edge_at;
      @(posedge clk) edge_after = $realtime;
    end

  // code at 0 while det_rst high, 1 ps after each change
  always @(det_rst, code) begin
    #(SETTLE);
    if (watched && det_rst === 1'b1 && code !== 4'd0)
      miss($sformatf("code %b while det_rst is high at %s", code, now()));
  end

  // event_n high until done, 1 ps after each change and edge
  always @(event_n, done, posedge clk, posedge rst_n) begin
    #(SETTLE);
    if (watched && done !== 1'b1 && event_n !== 1'b1)
      miss($sformatf("event_n %b before done at %s", event_n, now()));
  end

  // done held until a qualified reset, which clears it at the falling edge before its
  // clearing edge
  always @(done) begin
    #(SETTLE);
    if (watched && clear_in != 1 && $realtime - cleared_at > 2.0 * SETTLE && settle >= 0
        && done !== 1'b1)
      miss($sformatf("done %b after it rose, at %s", done, now()));
  end

  // armed_valid low through every clearing reset, armed low until armed_valid
  always @(det_rst, armed, armed_valid) begin
    #(SETTLE);
    if (watched && det_rst === 1'b1 && armed_valid !== 1'b0)
      miss($sformatf("armed_valid %b while det_rst is high at %s", armed_valid, now()));
    if (watched && armed_valid === 1'b0 && armed !== 1'b0)
      miss($sformatf("armed %b while armed_valid is low at %s", armed, now()));
  end

  // armed_valid falls only at the edge that takes a rearm, with det_rst low and rising at the
  // next edge, or with the qualified reset
  always @(negedge armed_valid) begin
    realtime fell;
    fell = $realtime;
    valid_fell_at = fell;
    if (watched && fell - cleared_at > EXACT) begin
      #(PERIOD + SETTLE);
      if (det_rst !== 1'b1 || rise_at - fell < PERIOD - EXACT || rise_at - fell > PERIOD + EXACT)
        miss($sformatf("armed_valid fell at %.3f us, no det_rst rise one cycle later", fell / 1000.0));
    end
  end

  // armed_valid rises only when a verdict is due
  always @(posedge armed_valid) begin
    realtime rose;
    rose = $realtime;
    valid_rose_at = rose;
    #(SETTLE);
    if (watched && (verdict_due < 0.0 || rose - verdict_due > EXACT || verdict_due - rose > EXACT))
      miss($sformatf("armed_valid rose at %.3f us with no verdict due", rose / 1000.0));
  end

  // verdict reference: after each release into the kept code, the flag the search sees at
  // the second and fourth rising edges after the code; armed_valid low until the sixth
  // edge after release, then high with armed on both samples
  always @(negedge det_rst)
    if (watched) check_verdict();

  task automatic check_verdict;
    int   mine;
    logic first;
    logic second;
    mine = resets;
    first = 1'bx;
    second = 1'bx;
    #(SETTLE);
    if (armed_valid !== 1'b0)
      miss($sformatf("armed_valid %b at release, %s", armed_valid, now()));
    @(negedge clk);
    #(SETTLE);
    if (done !== 1'b1 || resets != mine) return;
    for (int n = 1; n <= VERDICT; n++) begin
      @(posedge clk);
      if (n == 2) first = flag_in;
      if (n == 4) second = flag_in;
      if (n == VERDICT) verdict_due = $realtime;
      #(SETTLE);
      if (resets != mine || !watched) return;
      if (n < VERDICT && armed_valid !== 1'b0)
        miss($sformatf("armed_valid %b at edge %0d after release, %s", armed_valid, n, now()));
    end
    if (armed_valid !== 1'b1)
      miss($sformatf("armed_valid %b at edge %0d after release, %s", armed_valid, VERDICT, now()));
    else if (armed !== (first && second))
      miss($sformatf("armed %b, the flag read %b and %b, %s", armed, first, second, now()));
  endtask

  // unknown output bits from each qualified reset, at both clock edges and each output change
  always @(posedge clk, negedge clk, det_rst, code, done, armed, armed_valid, event_n)
    if (watched) begin
      int bits;
      bits = $countbits({det_rst, code, done, armed, armed_valid, event_n}, 1'bx, 1'bz);
      if (bits > 0) begin
        unknowns += bits;
        samples++;
        if (samples <= SHOWN)
          $display("UNKNOWN %s: det_rst %b code %b done %b armed %b armed_valid %b event_n %b at %s",
                   NAME, det_rst, code, done, armed, armed_valid, event_n, now());
      end
    end

  // release rst_n mid-cycle
  task automatic start;
    repeat (2) @(negedge clk);
    #(PERIOD / 4) rst_n = 1'b1;
  endtask

  // done, kept code, settle cycles, quiet after, the search's verdict
  task automatic finish_search;
    int waited;
    waited = 0;
    #(SETTLE);
    while (done !== 1'b1 && waited < PATIENCE) begin
      @(negedge clk);
      #(SETTLE);
      waited++;
    end
    if (done !== 1'b1) begin
      miss($sformatf("no done within %0d cycles", PATIENCE));
      return;
    end
    if (settle > LIMIT)
      miss($sformatf("done after %0d cycles, over %0d", settle, LIMIT));
    if (settle != CYCLES)
      miss($sformatf("done after %0d cycles, expected %0d", settle, CYCLES));
    if (code !== KEPT)
      miss($sformatf("kept code %0d, expected %0d", code, KEPT));
    repeat (8) @(negedge clk);
    #(SETTLE);
    if (pulses != pulses_at_done)
      miss($sformatf("%0d det_rst pulses after done without a rearm", pulses - pulses_at_done));
    if (code !== KEPT)
      miss($sformatf("code %0d eight cycles after done, expected %0d", code, KEPT));
    if (armed_valid !== 1'b1)
      miss($sformatf("armed_valid %b eight cycles after done", armed_valid));
    else if (armed !== ARMED[0])
      miss($sformatf("armed %b after the search, expected %0d", armed, ARMED));
  endtask

  // a cell that clears only late in the search's first and final clearing resets: both
  // still last four cycles, and the verdict reads it armed
  task automatic slow_search_clears;
    stuck = 1'b1;
    wait (det_rst === 1'b1);
    // past the gap, before step 0 is sampled
    repeat (5) @(posedge clk);
    #(PERIOD / 4) stuck = 1'b0;
    wait (code === FAIL_CODE);
    // the next step's pulse, then the final clearing reset
    repeat (2) @(posedge det_rst);
    stuck = 1'b1;
    repeat (2) @(posedge clk);
    #(PERIOD / 2) stuck = 1'b0;
  endtask

  // rearm high from a tenth of a cycle after a falling edge, across length rising edges
  task automatic pulse_rearm(input int length);
    @(negedge clk);
    #(PERIOD / 10) rearm = 1'b1;
    repeat (length) @(negedge clk);
    #(PERIOD / 10) rearm = 1'b0;
  endtask

  // nothing moves for some cycles: no det_rst pulse, the kept code, done, the verdict kept
  task automatic expect_quiet(input int length, input string after);
    int   earlier;
    logic was_armed;
    earlier = pulses;
    was_armed = armed;
    repeat (length) @(negedge clk);
    #(SETTLE);
    if (pulses != earlier)
      miss($sformatf("%0d det_rst pulses after %s", pulses - earlier, after));
    if (code !== KEPT || done !== 1'b1 || armed_valid !== 1'b1 || armed !== was_armed)
      miss($sformatf("code %0d done %b armed_valid %b armed %b after %s", code, done, armed_valid, armed,
                     after));
  endtask

  // rst_n low from a fifth of a cycle after the falling edge that applies a step's code
  // through one rising edge: no reset, the search goes on
  task automatic reset_once_in_step(input logic [3:0] step);
    wait (code === step);
    #(PERIOD / 5) rst_n = 1'b0;
    #(PERIOD / 2) rst_n = 1'b1;
    #(SETTLE);
    if (code !== step || done !== 1'b0)
      miss($sformatf("code %0d done %b after one low read of rst_n", code, done));
  endtask

  // rst_n low at single rising edges after done: a 3 ns dip over an edge, then low, high
  // and low at three edges; nothing happens
  task automatic reset_once_after_done;
    @(posedge clk);
    #(PERIOD - 1.0) rst_n = 1'b0;
    #3.0 rst_n = 1'b1;
    expect_quiet(4, "a 3 ns rst_n dip over an edge");
    @(negedge clk);
    #(PERIOD / 10) rst_n = 1'b0;
    @(negedge clk);
    #(PERIOD / 10) rst_n = 1'b1;
    @(negedge clk);
    #(PERIOD / 10) rst_n = 1'b0;
    @(negedge clk);
    #(PERIOD / 10) rst_n = 1'b1;
    expect_quiet(4, "rst_n low at two edges apart");
  endtask

  // rst_n low across two rising edges inside a hold window: the search runs on until
  // every register clears, at the second edge after the second low read
  task automatic reset_in_step(input logic [3:0] step);
    int mine;
    wait (code === step);
    mine = resets;
    #(PERIOD / 5) rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #(SETTLE);
    // the sampling edge of the step raised the next step's reset
    if (det_rst !== 1'b1 || done !== 1'b0 || resets != mine)
      miss($sformatf("det_rst %b done %b after two low reads of rst_n, the search stopped early",
                     det_rst, done));
    #(PERIOD / 5) rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #(2.0 * SETTLE);
    if (resets != mine + 1 || $realtime - cleared_at > 3.0 * SETTLE)
      miss($sformatf("no qualified reset at the second edge after the second low read, %s", now()));
  endtask

  // det_rst at level within limit rising edges, polled 1 ps after each
  task automatic wait_det(input logic level, input int limit, output bit seen);
    int waited;
    waited = 0;
    #(SETTLE);
    while (det_rst !== level && waited < limit) begin
      @(posedge clk);
      #(SETTLE);
      waited++;
    end
    seen = (det_rst === level);
  endtask

  // one rearm of a cell whose flag stays low for low_cycles cycles of the reset (< 0: for
  // good, through the verdict) and, with retrip, trips again 100 ns after release: one
  // det_rst pulse of the expected length, armed_valid low from the edge before its rise, the
  // kept code back half a cycle after release, the verdict. The flag goes low once det_rst
  // is high, so the hold follows the cell's flag before the rearm.
  task automatic rearm_cell(input int low_cycles, input logic retrip, input logic expect_armed);
    int earlier;
    int length;
    bit seen;
    if (armed_valid !== 1'b1) begin
      miss($sformatf("rearm_cell with armed_valid %b", armed_valid));
      return;
    end
    earlier = pulses;
    length = (low_cycles < 0) ? CAP : rearm_cycles(low_cycles + 3, hold_cycles(!armed, cell_tripped()));
    pulse_rearm(2);
    wait_det(1'b1, 4, seen);
    if (!seen) begin
      miss("no det_rst pulse for the rearm");
      return;
    end
    stuck = (low_cycles != 0);
    if (low_cycles > 0) begin
      repeat (low_cycles) @(posedge clk);
      #(PERIOD / 2) stuck = 1'b0;
    end
    wait_det(1'b0, CAP + 2, seen);
    if (retrip) #100.0 stuck = 1'b1;
    expect_rearm(earlier, length, expect_armed);
  endtask

  // one rearm of a cell tripped from before it until half a cycle after rising edge clear_at,
  // counted from the first high rearm read (clear_at < 0: not tripped): the reset lasts
  // cycles, then the verdict
  task automatic rearm_cleared_at(input int clear_at, input int cycles, input logic expect_armed);
    int earlier;
    bit seen;
    if (armed_valid !== 1'b1) begin
      miss($sformatf("rearm_cleared_at with armed_valid %b", armed_valid));
      return;
    end
    earlier = pulses;
    stuck = (clear_at >= 0);
    fork
      pulse_rearm(2);
      if (clear_at >= 0) begin
        wait (rearm === 1'b1);
        repeat (clear_at + 1) @(posedge clk);
        #(PERIOD / 2) stuck = 1'b0;
      end
    join
    wait_det(1'b1, 4, seen);
    if (!seen) begin
      miss("no det_rst pulse for the rearm");
      return;
    end
    wait_det(1'b0, CAP + 2, seen);
    expect_rearm(earlier, cycles, expect_armed);
  endtask

  // a burst trips the cell, a rearm after it clears the cell as det_rst rises: the reset
  // lasts cycles
  task automatic rearm_after_burst(input int cycles);
    int earlier;
    bit seen;
    @(negedge clk);
    #(PERIOD / 5);
    burst();
    earlier = pulses;
    pulse_rearm(2);
    wait_det(1'b1, 4, seen);
    wait_det(1'b0, CAP + 2, seen);
    expect_rearm(earlier, cycles, 1'b1);
  endtask

  // the rearm's det_rst pulse, the kept code and the verdict
  task automatic expect_rearm(input int earlier, input int length, input logic expect_armed);
    int waited;
    waited = 0;
    while (armed_valid !== 1'b1 && waited < 2 * VERDICT) begin
      @(negedge clk);
      #(SETTLE);
      waited++;
    end
    if (pulses != earlier + 1) begin
      miss($sformatf("rearm gave %0d det_rst pulses, expected 1", pulses - earlier));
      return;
    end
    if (fall_at - rise_at < length * PERIOD - EXACT || fall_at - rise_at > length * PERIOD + EXACT)
      miss($sformatf("rearm det_rst pulse %.3f us, expected %.3f us", (fall_at - rise_at) / 1000.0,
                     length * PERIOD / 1000.0));
    // taken at the second edge after the first high read, det_rst up at the third
    if (taken_read_at < 0.0 || rise_at - taken_read_at < 3.0 * PERIOD - EXACT
        || rise_at - taken_read_at > 3.0 * PERIOD + EXACT)
      miss($sformatf("det_rst rose at %.3f us, the rearm first read high at %.3f us", rise_at / 1000.0,
                     taken_read_at / 1000.0));
    if (valid_fell_at < 0.0 || rise_at - valid_fell_at < PERIOD - EXACT || rise_at - valid_fell_at > PERIOD + EXACT)
      miss($sformatf("armed_valid fell at %.3f us, det_rst rose at %.3f us", valid_fell_at / 1000.0,
                     rise_at / 1000.0));
    if (code !== KEPT)
      miss($sformatf("code %0d after rearm, expected %0d", code, KEPT));
    else if (KEPT != 0 && (code_at - fall_at < PERIOD / 2 - EXACT || code_at - fall_at > PERIOD / 2 + EXACT))
      miss($sformatf("kept code back %.3f us after release, expected 5 us", (code_at - fall_at) / 1000.0));
    if (done !== 1'b1)
      miss($sformatf("done %b after rearm", done));
    if (armed_valid !== 1'b1)
      miss($sformatf("armed_valid %b %0d cycles after release", armed_valid, 2 * VERDICT));
    else if (valid_rose_at - fall_at < VERDICT * PERIOD - EXACT || valid_rose_at - fall_at > VERDICT * PERIOD + EXACT)
      miss($sformatf("armed_valid rose %.3f us after release, expected %.3f us",
                     (valid_rose_at - fall_at) / 1000.0, VERDICT * PERIOD / 1000.0));
    else if (armed !== expect_armed)
      miss($sformatf("armed %b after rearm, expected %b", armed, expect_armed));
  endtask

  // rearm whose flag reads high at one edge, low at the next and high from then on: the
  // hold runs from the first high read, then two highs in a row end the reset; with tripped
  // the flag is low from before the rearm
  task automatic rearm_dip(input int low_cycles, input logic tripped, input logic expect_armed);
    int earlier;
    int length;
    bit seen;
    earlier = pulses;
    stuck = tripped;
    // held reads high at low_cycles + 3, low at + 4, high from + 5
    length = rearm_cycles(low_cycles + 3, hold_cycles(!armed, cell_tripped()));
    if (length < low_cycles + 6) length = low_cycles + 6;
    pulse_rearm(2);
    wait_det(1'b1, 4, seen);
    stuck = 1'b1;
    repeat (low_cycles) @(posedge clk);
    #(PERIOD / 2) stuck = 1'b0;
    @(posedge clk);
    #(PERIOD / 2) stuck = 1'b1;
    @(posedge clk);
    #(PERIOD / 2) stuck = 1'b0;
    wait_det(1'b0, CAP + 2, seen);
    expect_rearm(earlier, length, expect_armed);
  endtask

  // rearms during a rearm: one inside its reset, one between release and the verdict;
  // neither starts another reset
  task automatic rearm_during_rearm(input int low_cycles);
    int earlier;
    int length;
    bit seen;
    earlier = pulses;
    length = rearm_cycles(low_cycles + 3, hold_cycles(!armed, cell_tripped()));
    pulse_rearm(2);
    wait_det(1'b1, 4, seen);
    stuck = 1'b1;
    fork
      begin
        repeat (low_cycles) @(posedge clk);
        #(PERIOD / 2) stuck = 1'b0;
      end
      begin
        repeat (3) @(posedge clk);
        pulse_rearm(4);
      end
    join
    wait_det(1'b0, CAP + 2, seen);
    // read at the first three edges after release, seen at the third, three before the verdict
    pulse_rearm(3);
    expect_rearm(earlier, length, 1'b1);
    expect_quiet(10, "rearms during a rearm");
  endtask

  // a rearm seen at the edge that takes the verdict of the one before is ignored; one seen
  // at the edge after it is taken, so armed_valid is high for one cycle and det_rst rises
  // one edge later
  task automatic rearm_at_verdict;
    int earlier;
    bit seen;
    for (int late = 0; late <= 1; late++) begin
      earlier = pulses;
      pulse_rearm(2);
      wait_det(1'b1, 4, seen);
      wait_det(1'b0, CAP + 2, seen);
      // read at edges 4 and 5 after release (seen at 6), or 5 and 6 (seen at 7)
      repeat (3 + late) @(posedge clk);
      #(PERIOD / 2) rearm = 1'b1;
      repeat (2) @(posedge clk);
      #(PERIOD / 2) rearm = 1'b0;
      expect_rearm(earlier, rearm_cycles(3, hold_cycles(1'b0, 1'b0)), 1'b1);
      if (late == 0) begin
        expect_quiet(6, "a rearm seen at the verdict edge");
      end else begin
        earlier = pulses;
        wait_det(1'b1, 2, seen);
        if (!seen)
          miss("no det_rst pulse for a rearm seen at the edge after the verdict");
        else if (rise_at - valid_rose_at < 2.0 * PERIOD - EXACT || rise_at - valid_rose_at > 2.0 * PERIOD + EXACT)
          miss($sformatf("det_rst rose %.3f us after the verdict, expected 20 us",
                         (rise_at - valid_rose_at) / 1000.0));
        else if (valid_fell_at - valid_rose_at < PERIOD - EXACT || valid_fell_at - valid_rose_at > PERIOD + EXACT)
          miss($sformatf("armed_valid high %.3f us for a rearm seen after the verdict, expected 10 us",
                         (valid_fell_at - valid_rose_at) / 1000.0));
        wait_det(1'b0, CAP + 2, seen);
        expect_rearm(earlier, rearm_cycles(3, hold_cycles(1'b0, 1'b0)), 1'b1);
      end
    end
  endtask

  // rearms whose flag reads low at one rising edge after the falling edge that applies the
  // kept code, the first to the fifth: armed only when the second and fourth read high
  task automatic rearm_verdict_edges;
    int earlier;
    int length;
    bit seen;
    for (int low_at = 1; low_at <= 5; low_at++) begin
      earlier = pulses;
      length = rearm_cycles(3, hold_cycles(!armed, cell_tripped()));
      pulse_rearm(2);
      wait_det(1'b1, 4, seen);
      wait_det(1'b0, CAP + 2, seen);
      // low across rising edge low_at after release
      repeat (low_at - 1) @(posedge clk);
      #(PERIOD / 2) stuck = 1'b1;
      @(posedge clk);
      #(PERIOD / 2) stuck = 1'b0;
      expect_rearm(earlier, length, low_at != 2 && low_at != 4);
    end
  endtask

  // rearm glitches after the verdict: high across one rising edge, a 20 ns spike over an
  // edge, high at two edges apart; nothing happens
  task automatic rearm_glitches;
    pulse_rearm(1);
    expect_quiet(6, "rearm high at one edge");
    @(posedge clk);
    #(PERIOD - 10.0) rearm = 1'b1;
    #20.0 rearm = 1'b0;
    expect_quiet(6, "a 20 ns rearm spike over an edge");
    pulse_rearm(1);
    pulse_rearm(1);
    expect_quiet(6, "rearm high at two edges apart");
  endtask

  // 2 V in 2 ns, then back in 2 us
  task automatic burst;
    for (int i = 1; i <= 20; i++) #0.1 vdd = 1.8 + 0.1 * i;
    #(FLAG_NS + 1.0);
    if (flag_n !== 1'b0)
      miss("the burst did not trip the model");
    if (event_n !== 1'b0)
      miss($sformatf("event_n %b after the model tripped", event_n));
    for (int i = 19; i >= 0; i--) #100 vdd = 1.8 + 0.1 * i;
  endtask

  // supply burst after done with glitches on the search's inputs: extra clock edges, a
  // rearm high at one of them, rst_n low at another; the flag stays tripped and the
  // search, its code and its verdict stay as they were
  task automatic burst_with_glitches;
    int   earlier;
    logic was_armed;
    @(negedge clk);
    #(PERIOD / 5);
    if (event_n !== 1'b1)
      miss($sformatf("event_n %b before the burst", event_n));
    earlier = pulses;
    was_armed = armed;
    fork
      burst();
      begin
        #100.0;
        for (int i = 0; i < 5; i++) begin
          #200.0 clk_glitch = 1'b1;
          #3.0 clk_glitch = 1'b0;
        end
        #197.0 rearm = 1'b1;
        #3.0 clk_glitch = 1'b1;
        #3.0 clk_glitch = 1'b0;
        #3.0 rearm = 1'b0;
        #194.0 rst_n = 1'b0;
        #3.0 clk_glitch = 1'b1;
        #3.0 clk_glitch = 1'b0;
        #3.0 rst_n = 1'b1;
      end
    join
    repeat (6) @(negedge clk);
    #(SETTLE);
    if (pulses != earlier)
      miss($sformatf("%0d det_rst pulses after glitches in a burst", pulses - earlier));
    if (code !== KEPT || done !== 1'b1 || armed_valid !== 1'b1 || armed !== was_armed)
      miss($sformatf("code %0d done %b armed_valid %b armed %b after glitches in a burst", code, done,
                     armed_valid, armed));
    if (flag_n !== 1'b0 || event_n !== 1'b0)
      miss($sformatf("flag_n %b event_n %b after glitches in a burst", flag_n, event_n));
    // a rearm still clears the trip
    rearm_cell(0, 1'b0, 1'b1);
    if (event_n !== 1'b1)
      miss($sformatf("event_n %b after the rearm", event_n));
  endtask

  // rearm after done: one clearing reset, kept code back, armed
  task automatic rearm_after_done(input int length);
    int earlier;
    int cycles;
    bit seen;
    earlier = pulses;
    cycles = rearm_cycles(3, hold_cycles(!armed, cell_tripped()));
    pulse_rearm(length);
    wait_det(1'b1, 4, seen);
    wait_det(1'b0, CAP + 2, seen);
    expect_rearm(earlier, cycles, 1'b1);
  endtask

  // rearm after done of a cell tripped from before it whose flag stays low for some cycles of
  // the reset (low_cycles < 0: for good); the reset ends at the fourth edge after the flag
  // rises and the hold, or after 512 cycles
  task automatic rearm_slow(input int low_cycles);
    int earlier;
    real expected;
    bit seen;
    earlier = pulses;
    stuck = 1'b1;
    if (low_cycles >= 0) expected = rearm_cycles(low_cycles + 3, hold_cycles(!armed, 1'b1)) * PERIOD;
    else                 expected = CAP * PERIOD;
    // a rearm reads high at two edges
    pulse_rearm(2);
    wait_det(1'b1, 4, seen);
    if (low_cycles >= 0 && seen) begin
      repeat (low_cycles) @(posedge clk);
      #(PERIOD / 2) stuck = 1'b0;
    end
    wait_det(1'b0, CAP + 2, seen);
    stuck = 1'b0;
    repeat (2) @(negedge clk);
    #(SETTLE);
    if (pulses != earlier + 1)
      miss($sformatf("slow rearm gave %0d det_rst pulses, expected 1", pulses - earlier));
    else if (fall_at - rise_at < expected - EXACT || fall_at - rise_at > expected + EXACT)
      miss($sformatf("slow rearm det_rst pulse %.3f us, expected %.3f us", (fall_at - rise_at) / 1000.0,
                     expected / 1000.0));
    if (code !== KEPT)
      miss($sformatf("code %0d after slow rearm, expected %0d", code, KEPT));
  endtask

  // supply burst after done: the flag reaches event_n
  task automatic burst_after_done;
    @(negedge clk);
    #(PERIOD / 5);
    if (event_n !== 1'b1)
      miss($sformatf("event_n %b before the burst", event_n));
    burst();
    repeat (2) @(negedge clk);
    #(SETTLE);
    if (event_n !== 1'b0)
      miss($sformatf("event_n %b two cycles after the trip", event_n));
    // held past the clearing reset
    rearm_after_done(12);
    if (event_n !== 1'b1)
      miss($sformatf("event_n %b after the second rearm", event_n));
  endtask

  // flag falls this long before the sampling edge
  task automatic check_fall_before_edge(input real ns);
    if (flag_fell_at < 0.0 || edge_after < 0.0)
      miss("no self-trip seen");
    else if (edge_after - flag_fell_at < ns - EXACT || edge_after - flag_fell_at > ns + EXACT)
      miss($sformatf("flag fell %.3f ns before the edge, placed for %.3f ns",
                     edge_after - flag_fell_at, ns));
  endtask

  // flag falls this long after the sampling edge
  task automatic check_fall_after_edge(input real ns);
    if (flag_fell_at < 0.0)
      miss("no self-trip seen");
    else if (flag_fell_at - edge_before < ns - EXACT || flag_fell_at - edge_before > ns + EXACT)
      miss($sformatf("flag fell %.3f ns after the edge, placed for %.3f ns",
                     flag_fell_at - edge_before, ns));
  endtask

  // every register of the search unknown or arbitrary, checks off until the qualified reset
  task automatic corrupt(input logic unknown);
    watched = 1'b0;
    if (unknown) begin
      search.reset_sync  = 'x;
      search.flag_sync   = 'x;
      search.rearm_sync  = 'x;
      for (int i = 0; i < 3; i++) search.state[i] = 1'bx;
      search.last        = 'x;
      search.retry       = 'x;
      search.tripped     = 'x;
      search.held_before = 'x;
      search.count       = 'x;
      search.since       = 'x;
      search.phase       = 'x;
      search.step        = 'x;
      search.det_q       = 'x;
      search.target      = 'x;
      search.armed_q     = 'x;
      search.valid_q     = 'x;
      search.code_q      = 'x;
      search.done_q      = 'x;
    end else begin
      // no reset from the qualifier
      search.reset_sync  = 3'b111;
      search.flag_sync   = 2'b00;
      search.rearm_sync  = 3'b011;
      for (int i = 0; i < 3; i++) search.state[i] = 1'b1;
      search.last        = 1'b1;
      search.retry       = 1'b1;
      search.tripped     = 1'b1;
      search.held_before = 1'b1;
      search.count       = 9'd2;
      search.since       = 9'd300;
      search.phase       = 2'd3;
      search.step        = 5'd31;
      search.det_q       = 1'b0;
      search.target      = 4'd12;
      search.armed_q     = 1'b1;
      search.valid_q     = 1'b0;
      search.code_q      = 4'd15;
      search.done_q      = 1'b1;
    end
  endtask

  // recovery through rst_n, low at two rising edges, until the registers clear
  task automatic recover;
    int mine;
    mine = resets;
    repeat (3) @(negedge clk);
    #(PERIOD / 10) rst_n = 1'b0;
    repeat (2) @(negedge clk);
    #(PERIOD / 4) rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #(2.0 * SETTLE);
    if (resets != mine + 1)
      miss($sformatf("no qualified reset after rst_n was low at two edges, %s", now()));
  endtask

  task automatic report;
    if (unknowns > 0)
      $display("UNKNOWN %s: %0d unknown output bits in %0d samples", NAME, unknowns, samples);
    if (misses == 0 && unknowns == 0) $display("CASE %s pass", NAME);
    else $display("CASE %s miss: %0d misses, %0d unknown output bits", NAME, misses, unknowns);
  endtask

endmodule
