`timescale 1ns / 1ps

// d_cosim maps the first listed node of a vector to its most significant bit
module dwa_cosim (
  input  logic [9:0] din,
  output logic [9:0] dout
);

  logic [6:0] dac;
  logic [2:0] code;

  dwa logic_core (
    .phi1  (din[9]),
    .rst_n (din[8]),
    .rotate(din[7]),
    .raw   (din[6:0]),
    .dac   (dac),
    .code  (code)
  );

  assign dout = {dac, code};

endmodule
