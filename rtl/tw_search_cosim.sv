`timescale 1ns / 1ps

module tw_search_cosim (
  input  logic [3:0] inputs,
  output logic [6:0] outputs
);

  // inputs  {clk, rst_n, rearm, flag_n}
  // outputs {det_rst, code[3:0], done, event_n}
  tw_search search (
    .clk     (inputs[3]),
    .rst_n   (inputs[2]),
    .rearm   (inputs[1]),
    .flag_n  (inputs[0]),
    .det_rst (outputs[6]),
    .code    (outputs[5:2]),
    .done    (outputs[1]),
    .event_n (outputs[0])
  );

endmodule
