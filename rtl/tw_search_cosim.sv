`timescale 1ns / 1ps

module tw_search_cosim (
  input  logic [3:0] inputs,
  output logic [8:0] outputs
);

  // inputs  {clk, rst_n, rearm, flag_n}
  // outputs {det_rst, code[3:0], done, armed, armed_valid, event_n}
  tw_search search (
    .clk         (inputs[3]),
    .rst_n       (inputs[2]),
    .rearm       (inputs[1]),
    .flag_n      (inputs[0]),
    .det_rst     (outputs[8]),
    .code        (outputs[7:4]),
    .done        (outputs[3]),
    .armed       (outputs[2]),
    .armed_valid (outputs[1]),
    .event_n     (outputs[0])
  );

endmodule
