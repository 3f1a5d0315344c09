`timescale 1ns / 1ps

module tw_model_burst;

  parameter real VTH_POS   = 1.30;
  parameter real VTH_NEG   = 1.30;
  parameter real TAU_POS   = 10.0;
  parameter real TAU_NEG   = 10.0;
  parameter real K_VSS     = 0.5;
  parameter int  CODE      = 0;

  localparam real PI       = 3.141592653589793;
  localparam real THETA    = 1e7;       // 1/s
  localparam real STEP_NS  = 0.025;
  localparam real SPAN_NS  = 500.0;
  localparam real VSS_NS   = 10.0;
  localparam real VDD_DC   = 1.8;

  real        vdd;
  real        vss;
  logic       rst;
  logic [3:0] code;
  logic       flag_n;

  real    amp;
  real    f;
  real    pol;
  real    tp;
  real    source;
  real    t;
  integer step;

  tw_model #(
    .VTH_POS (VTH_POS),
    .VTH_NEG (VTH_NEG),
    .TAU_POS (TAU_POS),
    .TAU_NEG (TAU_NEG),
    .K_VSS   (K_VSS)
  ) model (
    .vdd    (vdd),
    .vss    (vss),
    .rst    (rst),
    .code   (code),
    .flag_n (flag_n)
  );

  function automatic real ring(input real seconds);
    return seconds < 0.0 ? 0.0 : source * $exp(-THETA * seconds) * $sin(2.0 * PI * f * seconds);
  endfunction

  initial begin
    if (!$value$plusargs("amp=%f", amp) || !$value$plusargs("f=%f", f) || !$value$plusargs("pol=%f", pol)) begin
      $display("error: needs +amp= +f= +pol=");
      $finish;
    end

    // source amplitude for a first peak of amp on vdd
    tp     = $atan(2.0 * PI * f / THETA) / (2.0 * PI * f);
    source = pol * amp / ($exp(-THETA * tp) * $sin(2.0 * PI * f * tp));

    // armed by a reset, then the burst on the model's own grid
    // The release is the event before the first sample, so the model's first
    // step is one grid step long, as in the equations.
    vdd  = VDD_DC;
    vss  = 0.0;
    code = CODE;
    rst  = 1'b1;
    #100 rst = 1'b0;
    for (step = 0; step * STEP_NS <= SPAN_NS + 1e-9; step = step + 1) begin
      t   = step * STEP_NS * 1e-9;
      vdd = VDD_DC + ring(t);
      vss = ring(t - VSS_NS * 1e-9) / 4.0;
      #(STEP_NS);
    end

    // flag settled after its delay
    #20;
    $display("tripped = %0d", !flag_n);
    $finish;
  end

endmodule
