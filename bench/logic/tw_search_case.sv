`timescale 1ns / 1ps

module tw_search_case #(
  parameter string NAME      = "case",
  parameter int    FAIL_CODE = 16,      // lowest self-tripping code
  parameter real   FAIL_NS   = 1000.0,  // ns, armed state lasts
  parameter real   FLAG_NS   = 8.0,     // ns, trip to flag
  parameter int    KEPT      = 0,       // expected kept code
  parameter int    CYCLES    = 62       // expected edges to done
) (
  input logic clk
);

  localparam real PERIOD   = 10000.0;  // ns, 100 kHz
  localparam real SETTLE   = 0.001;    // ns, past zero-time ordering
  localparam real EXACT    = 0.0005;   // ns, timing tolerance
  localparam int  LIMIT    = 64;       // cycles, settle limit
  localparam int  PATIENCE = 100;      // cycles, wait for done
  localparam int  SHOWN    = 4;        // unknown samples printed

  logic       rst_n;
  logic       rearm = 1'b0;
  real        vdd   = 1.8;
  real        vss   = 0.0;
  logic       flag_n;
  logic       stuck = 1'b0;   // holds the flag low, as a cell that clears slowly
  logic       det_rst;
  logic [3:0] code;
  logic       done;
  logic       event_n;

  tw_search search (
    .clk     (clk),
    .rst_n   (rst_n),
    .rearm   (rearm),
    .flag_n  (flag_n && !stuck),
    .det_rst (det_rst),
    .code    (code),
    .done    (done),
    .event_n (event_n)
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
  logic    watched  = 1'b0;   // from each release
  int      cycles   = 0;      // rising edges since release
  int      settle   = -1;     // cycles at done
  int      pulses   = 0;      // det_rst rises since release
  int      pulses_at_done = 0;
  realtime rise_at  = 0.0;    // last det_rst rise
  realtime fall_at  = 0.0;    // last det_rst fall
  realtime code_at  = 0.0;    // last code change
  realtime edge_at  = 0.0;    // last rising clock edge
  realtime flag_fell_at   = -1.0;  // first flag fall since release
  realtime edge_before    = 0.0;
  realtime edge_after     = -1.0;

  task automatic miss(input string text);
    misses++;
    $display("MISS %s: %s", NAME, text);
  endtask

  function automatic string now;
    return $sformatf("%.3f us", $realtime / 1000.0);
  endfunction

  // power-up: rst_n unknown, then low
  initial #1 rst_n = 1'b0;

  // release bookkeeping
  always @(posedge rst_n) begin
    watched      = 1'b1;
    cycles       = 0;
    settle       = -1;
    pulses       = 0;
    flag_fell_at = -1.0;
    edge_after   = -1.0;
  end

  always @(posedge clk) begin
    edge_at = $realtime;
    if (rst_n === 1'b1 && settle < 0) cycles++;
  end

  always @(posedge done)
    if (watched && settle < 0) begin
      settle         = cycles;
      pulses_at_done = pulses;
    end

  always @(posedge det_rst) begin
    pulses++;
    rise_at = $realtime;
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

  // done held until rst_n
  always @(done) begin
    #(SETTLE);
    if (watched && rst_n === 1'b1 && settle >= 0 && done !== 1'b1)
      miss($sformatf("done %b after it rose, at %s", done, now()));
  end

  // unknown output bits from each release, at both clock edges and each output change
  always @(posedge clk, negedge clk, det_rst, code, done, event_n)
    if (watched) begin
      int bits;
      bits = $countbits({det_rst, code, done, event_n}, 1'bx, 1'bz);
      if (bits > 0) begin
        unknowns += bits;
        samples++;
        if (samples <= SHOWN)
          $display("UNKNOWN %s: det_rst %b code %b done %b event_n %b at %s",
                   NAME, det_rst, code, done, event_n, now());
      end
    end

  // release rst_n mid-cycle
  task automatic start;
    repeat (2) @(negedge clk);
    #(PERIOD / 4) rst_n = 1'b1;
  endtask

  // done, kept code, settle cycles, quiet after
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
  endtask

  // rearm high for some cycles
  task automatic pulse_rearm(input int length);
    @(negedge clk);
    #(PERIOD / 10) rearm = 1'b1;
    repeat (length) @(negedge clk);
    #(PERIOD / 10) rearm = 1'b0;
  endtask

  // rst_n low inside a hold window
  task automatic reset_in_step(input logic [3:0] step);
    wait (code === step);
    #(PERIOD / 5) rst_n = 1'b0;
    #(PERIOD / 10);
    if (det_rst !== 1'b0 || code !== 4'd0 || done !== 1'b0)
      miss($sformatf("det_rst %b code %b done %b with rst_n low", det_rst, code, done));
    #(PERIOD * 1.1) rst_n = 1'b1;
  endtask

  // rearm after done: one four-cycle clearing reset, kept code back
  task automatic rearm_after_done(input int length);
    int earlier;
    earlier = pulses;
    pulse_rearm(length);
    repeat (10) @(negedge clk);
    #(SETTLE);
    if (pulses != earlier + 1) begin
      miss($sformatf("rearm gave %0d det_rst pulses, expected 1", pulses - earlier));
      return;
    end
    if (fall_at - rise_at < 4.0 * PERIOD - EXACT || fall_at - rise_at > 4.0 * PERIOD + EXACT)
      miss($sformatf("rearm det_rst pulse %.3f us, expected 40 us", (fall_at - rise_at) / 1000.0));
    if (code !== KEPT)
      miss($sformatf("code %0d after rearm, expected %0d", code, KEPT));
    else if (KEPT != 0 && (code_at - fall_at < PERIOD / 2 - EXACT || code_at - fall_at > PERIOD / 2 + EXACT))
      miss($sformatf("kept code back %.3f us after release, expected 5 us", (code_at - fall_at) / 1000.0));
    if (done !== 1'b1)
      miss($sformatf("done %b after rearm", done));
  endtask

  // rearm after done of a cell whose flag stays low for some cycles of the reset
  // (low_cycles < 0: for good); the reset ends at the fourth edge after the flag
  // rises, or after 512 cycles
  task automatic rearm_slow(input int low_cycles);
    int earlier;
    real expected;
    earlier = pulses;
    stuck = 1'b1;
    pulse_rearm(1);
    wait (det_rst === 1'b1);
    if (low_cycles >= 0) begin
      repeat (low_cycles) @(posedge clk);
      #(PERIOD / 2) stuck = 1'b0;
      expected = (low_cycles + 4.0) * PERIOD;
    end else begin
      expected = 512.0 * PERIOD;
    end
    wait (det_rst === 1'b0);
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
    // 2 V in 2 ns, then back in 2 us
    for (int i = 1; i <= 20; i++) #0.1 vdd = 1.8 + 0.1 * i;
    #(FLAG_NS + 1.0);
    if (flag_n !== 1'b0)
      miss("the burst did not trip the model");
    if (event_n !== 1'b0)
      miss($sformatf("event_n %b after the model tripped", event_n));
    for (int i = 19; i >= 0; i--) #100 vdd = 1.8 + 0.1 * i;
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

  // every register of the search unknown or arbitrary, checks off until release
  task automatic corrupt(input logic unknown);
    watched = 1'b0;
    if (unknown) begin
      // ready falls to x first
      search.reset_sync = 'x;
      #(SETTLE);
      search.flag_sync  = 'x;
      search.rearm_sync = 'x;
      for (int i = 0; i < 3; i++) search.state[i] = 1'bx;
      search.last       = 'x;
      search.count      = 'x;
      search.phase      = 'x;
      search.step       = 'x;
      search.det_q      = 'x;
      search.target     = 'x;
      search.code_q     = 'x;
      search.done_q     = 'x;
    end else begin
      // ready stays high
      search.reset_sync = 2'b11;
      search.flag_sync  = 2'b00;
      search.rearm_sync = 3'b011;
      for (int i = 0; i < 3; i++) search.state[i] = 1'b1;
      search.last       = 1'b1;
      search.count      = 2'd2;
      search.phase      = 2'd3;
      search.step       = 5'd31;
      search.det_q      = 1'b0;
      search.target     = 4'd12;
      search.code_q     = 4'd15;
      search.done_q     = 1'b1;
    end
  endtask

  // recovery through rst_n
  task automatic recover;
    repeat (3) @(negedge clk);
    #(PERIOD / 10) rst_n = 1'b0;
    repeat (2) @(negedge clk);
    #(PERIOD / 4) rst_n = 1'b1;
  endtask

  task automatic report;
    if (unknowns > 0)
      $display("UNKNOWN %s: %0d unknown output bits in %0d samples", NAME, unknowns, samples);
    if (misses == 0 && unknowns == 0) $display("CASE %s pass", NAME);
    else $display("CASE %s miss: %0d misses, %0d unknown output bits", NAME, misses, unknowns);
  endtask

endmodule
