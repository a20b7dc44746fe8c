`timescale 1ns / 1ps

module reset_synchroniser (
  input  logic phi1,
  input  logic rst_n,
  output logic reset_n
);

  // The release is a nonblocking update, so logic clocked on the same rise of phi1
  // still sees reset at that edge, as it does behind the clocks cell.
  always_ff @(posedge phi1 or negedge rst_n)
    if (!rst_n) reset_n <= 1'b0;
    else reset_n <= 1'b1;

endmodule
