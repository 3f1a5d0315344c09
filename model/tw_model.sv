`timescale 1ns / 1ps

module tw_model #(
  parameter real VTH_POS   = 1.30,    // V, x rising
  parameter real VTH_NEG   = 1.30,    // V, x falling
  parameter real TAU_POS   = 10.0,    // ns, while x >= 0
  parameter real TAU_NEG   = 10.0,    // ns, while x < 0
  parameter real K_VSS     = 0.5,     // weight of the vss disturbance
  parameter real TRIM_STEP = 0.008,   // share of each threshold that one code removes
  parameter int  FAIL_CODE = 16,      // lowest code whose armed state does not hold, 16 for none
  parameter real FAIL_NS   = 1000.0,  // how long the armed state lasts at such a code
  parameter real FLAG_NS   = 8.0      // trip to flag
) (
  input  real        vdd,
  input  real        vss,
  input  logic       rst,
  input  logic [3:0] code,
  output logic       flag_n
);

  real         u;
  real         u_last;
  real         x;
  real         tau;
  real         decay;
  realtime     t_last;
  realtime     dt;
  logic        tripped;
  int unsigned epoch;

  function automatic real trimmed(input real vth, input logic [3:0] c);
    return vth * (1.0 - TRIM_STEP * c);
  endfunction

  // power-up state unknown, taken as tripped until the first reset
  initial begin
    x       = 0.0;
    u_last  = 0.0;
    t_last  = 0.0;
    tripped = 1'b1;
    flag_n  = 1'b0;
    epoch   = 0;
  end

  // high-pass state: dx/dt = du/dt - x/tau, u = vdd - k vss
  // Between events u is taken as a ramp, so each event adds the exact first-order
  // response to that ramp; tau follows the sign of x at the start of the step.
  always @(vdd, vss, rst, code) begin
    u  = vdd - K_VSS * vss;
    dt = $realtime - t_last;
    if (rst) begin
      x       = 0.0;
      tripped = 1'b0;
    end else if (dt > 0.0) begin
      tau   = (x >= 0.0) ? TAU_POS : TAU_NEG;
      decay = $exp(-dt / tau);
      x     = x * decay + (u - u_last) / dt * tau * (1.0 - decay);
    end else begin
      x = x + (u - u_last);
    end
    u_last = u;
    t_last = $realtime;

    // sticky trip
    if (!rst && (x > trimmed(VTH_POS, code) || x < -trimmed(VTH_NEG, code)))
      tripped = 1'b1;
  end

  // armed state that does not hold at high codes
  always @(rst, code) begin
    epoch = epoch + 1;
    if (!rst && code >= FAIL_CODE)
      fork
        hold_fails(epoch);
      join_none
  end

  task automatic hold_fails(input int unsigned mine);
    #(FAIL_NS);
    if (mine == epoch) tripped = 1'b1;
  endtask

  // flag
  always @(tripped)
    flag_n <= #(FLAG_NS) !tripped;

endmodule
