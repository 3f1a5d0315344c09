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

  typedef enum logic [1:0] {START, STEP, SETTLE, ARMED} state_t;

  logic [1:0] reset_sync;
  logic [1:0] flag_sync;
  logic [2:0] rearm_sync;
  logic       ready;
  logic       held;
  logic       rearm_rise;
  state_t     state;
  logic [1:0] phase;
  logic [4:0] step;
  logic [4:0] next_step;
  logic [4:0] backoff;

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
  assign backoff   = step - 5'd3;

  // search
  // The flag of step k is sampled by flag_sync[0] at the edge that starts
  // step k + 1 and is judged in phase 1 of step k + 1. Step 16 only waits
  // for the verdict on code 15 and never pulses det_rst.
  always_ff @(posedge clk or negedge ready)
    if (!ready) begin
      state   <= START;
      phase   <= 2'd0;
      step    <= 5'd0;
      det_rst <= 1'b0;
      code    <= 4'd0;
      done    <= 1'b0;
    end else begin
      case (state)
        START: begin
          state   <= STEP;
          phase   <= 2'd0;
          step    <= 5'd0;
          det_rst <= 1'b1;
          code    <= 4'd0;
        end

        STEP: begin
          case (phase)
            2'd0: begin
              det_rst <= 1'b0;
              phase   <= 2'd1;
            end

            2'd1: begin
              if (step != 5'd0 && !held) begin
                state   <= SETTLE;
                det_rst <= 1'b1;
                code    <= (step > 5'd3) ? backoff[3:0] : 4'd0;
              end else if (step == 5'd16) begin
                state   <= SETTLE;
                det_rst <= 1'b1;
                code    <= 4'd0;
              end else begin
                phase <= 2'd2;
              end
            end

            default: begin
              phase <= 2'd0;
              step  <= next_step;
              if (step != 5'd15) begin
                det_rst <= 1'b1;
                code    <= next_step[3:0];
              end
            end
          endcase
        end

        SETTLE: begin
          state   <= ARMED;
          det_rst <= 1'b0;
          done    <= 1'b1;
        end

        ARMED: begin
          if (det_rst)         det_rst <= 1'b0;
          else if (rearm_rise) det_rst <= 1'b1;
        end
      endcase
    end

  // processor flag
  // Kept combinational from the raw flag so that it works with the clock
  // stopped, and masked until done because the search trips the cell.
  assign event_n = flag_n | ~done;

endmodule
