module tw_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       rearm,
  input  logic       flag_n,
  output logic       det_rst,
  output logic [3:0] code,
  output logic       done,
  output logic       event_n
);

  typedef enum logic [2:0] {START, CLEAR, GAP, STEP, KEPT} state_t;

  // A burst can leave B pumped to about VDD, and at ss, -40 C a rearm then clears the cell
  // only after about 2 ms, while a longer reset lowers D and costs the catch at fs, -40 C.
  // So a rearm's reset lasts at least four cycles and ends once the flag has read high at
  // two edges in a row, or after 512 cycles.
  localparam logic [8:0] CLEAR_LAST = 9'd3;
  localparam logic [8:0] REARM_LAST = 9'd511;

  logic [1:0] reset_sync;
  logic [1:0] flag_sync;
  logic [2:0] rearm_sync;
  logic       ready;
  logic       held;
  logic       rearm_rise;
  state_t     state;
  logic       last;
  logic       armed_seen;
  logic       clear_end;
  logic [8:0] count;
  logic [1:0] phase;
  logic [4:0] step;
  logic [4:0] next_step;
  logic [4:0] backoff;
  logic       det_q;
  logic [3:0] target;
  logic [3:0] code_q;
  logic       done_q;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign ready = reset_sync[1];

  // input synchronisers
  always_ff @(posedge clk or negedge ready)
    if (!ready) begin
      flag_sync  <= 2'b11;
      rearm_sync <= 3'b111;
    end else begin
      flag_sync  <= {flag_sync[0], flag_n};
      rearm_sync <= {rearm_sync[1:0], rearm};
    end

  assign held       = flag_sync[1];
  assign rearm_rise = rearm_sync[1] && !rearm_sync[2];

  assign next_step = step + 5'd1;
  // done_q is high in a clearing reset only when a rearm started it
  assign clear_end = done_q ? (count >= CLEAR_LAST && held && armed_seen) || count == REARM_LAST
                            : count == CLEAR_LAST;
  assign backoff   = (step > 5'd3) ? step - 5'd3 : 5'd0;

  // sequence
  // A clearing reset (CLEAR) holds det_rst for four cycles, a rearm's until
  // clear_end; last tells whether the kept code or the step loop follows it. A step pulses
  // det_rst in phase 0 and is sampled by flag_sync[0] at the edge that
  // starts the next step, so step k is judged in phase 1 of step k + 1,
  // which a failure aborts. Step 16 only waits for the verdict on code 15.
  // target changes only on edges that raise det_rst or while it is high.
  always_ff @(posedge clk or negedge ready)
    if (!ready) begin
      state  <= START;
      last   <= 1'b0;
      armed_seen <= 1'b0;
      count  <= 9'd0;
      phase  <= 2'd0;
      step   <= 5'd0;
      det_q  <= 1'b0;
      target <= 4'd0;
    end else begin
      case (state)
        START: begin
          state <= CLEAR;
          last  <= 1'b0;
          count <= 9'd0;
          det_q <= 1'b1;
        end

        CLEAR: begin
          armed_seen <= held;
          if (clear_end) begin
            if (last) state <= KEPT;
            else      state <= GAP;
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
          if (rearm_rise) begin
            state <= CLEAR;
            last  <= 1'b1;
            count <= 9'd0;
            det_q <= 1'b1;
          end
        end

        default: state <= START;
      endcase
    end

  // falling-edge code and done
  // The code reaches the lines half a cycle after each release; done
  // rises with the kept code and stays high through rearms.
  always_ff @(negedge clk or negedge ready)
    if (!ready) begin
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
  assign det_rst = det_q;
  assign code    = det_q ? 4'd0 : code_q;
  assign done    = done_q;

  // processor flag
  // Kept combinational from the raw flag so that it works with the clock
  // stopped, and masked until done because the search trips the cell.
  assign event_n = flag_n | ~done;

endmodule
