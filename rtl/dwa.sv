`timescale 1ns / 1ps

module dwa (
  input  logic       phi1,
  input  logic       rst_n,
  input  logic       rotate,
  input  logic [6:0] raw,
  output logic [6:0] dac,
  output logic [2:0] code
);

  logic [6:0] bits;
  logic [2:0] pointer;
  logic [2:0] next;
  logic [2:0] count;
  logic [3:0] sum;
  logic [6:0] mask;
  logic [13:0] window;

  // ones count, so a bubble cannot break contiguity
  always_comb begin
    count = 3'd0;
    for (int i = 0; i < 7; i++)
      count = count + {2'b00, bits[i]};
  end

  // pointer advance modulo 7
  assign sum = {1'b0, pointer} + {1'b0, count};

  // With rotate low the pointer stays at unit 0 and the selection is a plain thermometer.
  assign next = !rotate ? 3'd0 : (sum >= 4'd7) ? 3'(sum - 4'd7) : sum[2:0];

  // rst_n is the clocks cell's synchronised reset, released just after a rise of phi1.
  // The bits reset to a count of 3, so the first phi2 after a release feeds back a middle level.
  always_ff @(posedge phi1 or negedge rst_n) begin
    if (!rst_n) begin
      bits <= 7'b0000111;
      pointer <= 3'd0;
    end else begin
      bits <= raw;
      pointer <= next;
    end
  end

  // window of count units from the pointer
  assign mask = 7'((8'd1 << count) - 8'd1);
  assign window = {7'd0, mask} << pointer;
  assign dac = window[6:0] | window[13:7];
  assign code = count;

endmodule
