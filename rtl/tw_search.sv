module tw_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       rearm,
  input  logic       flag_n,
  output logic       det_rst,
  output logic [3:0] code,
  output logic       done,
  output logic       armed,
  output logic       armed_valid,
  output logic       event_n
);

  typedef enum logic [2:0] {START, CLEAR, GAP, STEP, KEPT, OPEN} state_t;

  // A burst can leave B pumped to about VDD, and at ss, -40 C a rearm then clears the cell
  // only after about 2 ms, while a longer reset lowers D and costs the catch at fs, -40 C.
  // So a rearm's reset lasts at least four cycles and ends once the flag has read high at
  // two edges in a row, or after 512 cycles.
  localparam logic [8:0] CLEAR_LAST = 9'd3;
  localparam logic [8:0] REARM_LAST = 9'd511;
  // After a large burst the p side settles 60 to 64 cycles after B clears at fs, -40 C, so
  // the hold is twice that. A long reset on an armed cell costs sensitivity there, so only a
  // cell tripped at the rearm has its reset held, from the edge at which the flag first read
  // high; the cap still ends it.
  localparam logic [8:0] REARM_HOLD = 9'd128;  // cycles, a rearm of a tripped cell
  localparam logic [8:0] RETRY_HOLD = 9'd256;  // cycles, a rearm issued while armed is 0
  // the flag sampled at the edge that raises det_rst reaches held at the second edge of a
  // reset, samples taken with det_rst high from the third
  localparam logic [8:0] TRIP_LOOK  = 9'd1;
  localparam logic [8:0] IN_RESET   = 9'd2;
  // verdict: the flag at the second and fourth rising edges after the falling edge that
  // applies the kept code, read through the synchroniser two edges later
  localparam logic [8:0] LOOK_FIRST = 9'd3;    // count at the fourth edge after release
  localparam logic [8:0] LOOK_LAST  = 9'd5;    // and at the sixth

  logic [2:0] reset_sync;
  logic       reset;
  logic [1:0] flag_sync;
  logic [2:0] rearm_sync;
  logic       held;
  logic       rearm_rise;
  state_t     state;
  logic       last;
  logic       retry;
  logic       tripped;
  logic       held_before;
  logic [8:0] trip_hold;
  logic [8:0] hold;
  logic       clear_end;
  logic [8:0] count;
  logic [8:0] since;
  logic [1:0] phase;
  logic [4:0] step;
  logic [4:0] next_step;
  logic [4:0] backoff;
  logic       det_q;
  logic [3:0] target;
  logic       armed_q;
  logic       valid_q;
  logic [3:0] code_q;
  logic       done_q;

  // reset qualifier
  // rst_n goes through two flip-flops and counts once it has read low at two
  // successive edges, so a burst that crosses one sample clears nothing. The
  // reset is synchronous and needs the clock: the falling-edge registers clear
  // half a cycle after that, the others at the next rising edge. Until then,
  // from power-up, the registers hold whatever they came up with.
  always_ff @(posedge clk) reset_sync <= {reset_sync[1:0], rst_n};

  assign reset = !reset_sync[1] && !reset_sync[2];

  // input synchronisers
  always_ff @(posedge clk)
    if (reset) begin
      flag_sync  <= 2'b11;
      rearm_sync <= 3'b111;
    end else begin
      flag_sync  <= {flag_sync[0], flag_n};
      rearm_sync <= {rearm_sync[1:0], rearm};
    end

  assign held = flag_sync[1];
  // a rearm counts once both flip-flops have read it high, at the edge after its second
  // high read; rearm is timed to clk, and each read has a whole cycle to settle
  assign rearm_rise = rearm_sync[0] && rearm_sync[1] && !rearm_sync[2];

  assign next_step = step + 5'd1;
  // REARM_HOLD only for a tripped cell; a retry holds RETRY_HOLD, or the longer of the two
  assign trip_hold = tripped ? REARM_HOLD : 9'd0;
  assign hold      = (retry && RETRY_HOLD > trip_hold) ? RETRY_HOLD : trip_hold;
  // done_q is high in a clearing reset only when a rearm started it
  assign clear_end = done_q ? (count >= CLEAR_LAST && held && held_before && since > hold)
                              || count == REARM_LAST
                            : count == CLEAR_LAST;
  assign backoff   = (step > 5'd3) ? step - 5'd3 : 5'd0;

  // sequence
  // A clearing reset (CLEAR) holds det_rst for four cycles, a rearm's until
  // clear_end; last tells whether the kept code or the step loop follows it. A step pulses
  // det_rst in phase 0 and is sampled by flag_sync[0] at the edge that
  // starts the next step, so step k is judged in phase 1 of step k + 1,
  // which a failure aborts. Step 16 only waits for the verdict on code 15.
  // In KEPT count runs to the armed verdict, and a rearm is taken only after it;
  // armed reads 0 until the verdict. A rearm drops armed_valid at the edge that takes it
  // and raises det_rst at the next (OPEN), so a flag gated by armed_valid has a whole cycle
  // to pass before that edge samples it; the sample sets tripped.
  // target changes only on edges that raise det_rst or while it is high.
  always_ff @(posedge clk)
    if (reset) begin
      state       <= START;
      last        <= 1'b0;
      retry       <= 1'b0;
      tripped     <= 1'b0;
      held_before <= 1'b0;
      count       <= 9'd0;
      since       <= 9'd0;
      phase       <= 2'd0;
      step        <= 5'd0;
      det_q       <= 1'b0;
      target      <= 4'd0;
      armed_q     <= 1'b0;
      valid_q     <= 1'b0;
    end else begin
      case (state)
        START: begin
          state <= CLEAR;
          last  <= 1'b0;
          count <= 9'd0;
          since <= 9'd0;
          det_q <= 1'b1;
        end

        CLEAR: begin
          // held at the previous edge, the flag before the reset, and edges since the
          // flag first read high
          held_before <= held;
          if (count == TRIP_LOOK) tripped <= !held;
          if (since != 9'd0 || (held && count >= IN_RESET)) since <= since + 9'd1;
          if (clear_end) begin
            if (last) state <= KEPT;
            else      state <= GAP;
            count <= 9'd0;
            det_q <= 1'b0;
          end else begin
            count <= count + 9'd1;
          end
        end

        GAP: begin
          state  <= STEP;
          phase  <= 2'd0;
          step   <= 5'd0;
          det_q  <= 1'b1;
          target <= 4'd0;
        end

        STEP: begin
          case (phase)
            2'd0: begin
              det_q <= 1'b0;
              phase <= 2'd1;
            end

            2'd1: begin
              if ((step != 5'd0 && !held) || step == 5'd16) begin
                state  <= CLEAR;
                last   <= 1'b1;
                count  <= 9'd0;
                since  <= 9'd0;
                det_q  <= 1'b1;
                target <= held ? 4'd0 : backoff[3:0];
              end else begin
                phase <= 2'd2;
              end
            end

            default: begin
              phase <= 2'd0;
              step  <= next_step;
              if (step != 5'd15) begin
                det_q  <= 1'b1;
                target <= next_step[3:0];
              end
            end
          endcase
        end

        KEPT: begin
          if (!valid_q) begin
            // held_before keeps the first look
            count <= count + 9'd1;
            if (count == LOOK_FIRST) held_before <= held;
            if (count == LOOK_LAST) begin
              armed_q <= held_before && held;
              valid_q <= 1'b1;
            end
          end else if (rearm_rise) begin
            state   <= OPEN;
            retry   <= !armed_q;
            armed_q <= 1'b0;
            valid_q <= 1'b0;
          end
        end

        OPEN: begin
          state <= CLEAR;
          last  <= 1'b1;
          count <= 9'd0;
          since <= 9'd0;
          det_q <= 1'b1;
        end

        default: state <= START;
      endcase
    end

  // falling-edge code and done
  // The code reaches the lines half a cycle after each release; done
  // rises with the kept code and stays high through rearms.
  always_ff @(negedge clk)
    if (reset) begin
      code_q <= 4'd0;
      done_q <= 1'b0;
    end else begin
      code_q <= det_q ? 4'd0 : target;
      if (state == KEPT) done_q <= 1'b1;
    end

  // outputs
  // det_rst masks the code from the rising edge that raises it until
  // code_q clears at the next falling edge; each bit only falls there and
  // only rises on a falling edge with det_rst low, so no line glitches.
  assign det_rst     = det_q;
  assign code        = det_q ? 4'd0 : code_q;
  assign done        = done_q;
  assign armed       = armed_q;
  assign armed_valid = valid_q;

  // processor flag
  // Kept combinational from the raw flag so that it works with the clock
  // stopped, and masked until done because the search trips the cell.
  assign event_n = flag_n | ~done;

endmodule
