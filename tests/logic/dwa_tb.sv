`timescale 1ns / 1ps

module dwa_tb;

  localparam real PERIOD = 125.0;
  localparam real HIGH = 57.0;

  logic       phi1 = 1'b0;
  logic       rst_n = 1'bx;
  logic       rotate = 1'b1;
  logic [6:0] raw = 7'bx;
  logic [6:0] dac;
  logic [2:0] code;

  dwa dut (
    .phi1  (phi1),
    .rst_n (rst_n),
    .rotate(rotate),
    .raw   (raw),
    .dac   (dac),
    .code  (code)
  );

  int unsigned reset_unknowns = 0;
  int unsigned failures = 0;
  int unsigned cycles = 0;
  int unsigned seed = 32'd20261220;

  // reference state
  int uses[7];
  int start = 0;
  int count_last = 0;
  logic [6:0] registered = 7'd0;
  bit checking = 1'b0;

`include "dwa_reference.svh"

  function automatic logic [6:0] thermometer(input int m);
    return 7'((8'd1 << m) - 8'd1);
  endfunction

  task automatic clear_reference;
    for (int i = 0; i < 7; i++) uses[i] = 0;
    start = 0;
    count_last = 0;
    registered = 7'd0;
  endtask

  // unknown outputs from reset release on
  always @(dac or code or rst_n)
    if (rst_n === 1'b1 && checking && ($isunknown(dac) || $isunknown(code)))
      reset_unknowns++;

  initial begin : strobe_unknowns
    forever begin
      #1;
      if (rst_n === 1'b1 && checking && ($isunknown(dac) || $isunknown(code)))
        reset_unknowns++;
    end
  end

  // one phi1 cycle, raw bits settle at comparator decision time
  task automatic cycle(input logic [6:0] value);
    int count;
    logic [6:0] expected;

    phi1 = 1'b1;
    start = rotate ? (start + count_last) % 7 : 0;
    registered = raw;
    #5;

    count = ones(registered);
    expected = window(start, count);
    if (code !== 3'(count)) failures++;
    if (dac !== expected) failures++;
    if ($isunknown(dac) || ones(dac) != count) failures++;
    // use counts stay balanced only while the pointer rotates
    if (rotate) begin
      for (int i = 0; i < 7; i++) uses[i] += dac[i];
      if (use_spread() > 1) failures++;
    end else if (dac !== thermometer(count)) failures++;
    count_last = count;
    cycles++;

    #(HIGH - 5.0);
    phi1 = 1'b0;
    #(PERIOD - HIGH - 7.0);
    raw = value;
    #2;

    // outputs must hold until the next phi1
    if (dac !== expected || code !== 3'(count)) failures++;
    #5;
  endtask

  task automatic apply_reset;
    rst_n = 1'b0;
    #3;
    if ($isunknown(dac) || $isunknown(code) || dac !== 7'd0 || code !== 3'd0) failures++;
    clear_reference();
    #10;
    rst_n = 1'b1;
  endtask

  // asynchronous reset in the middle of phi1, then the rest of the period
  task automatic reset_within_phi1;
    phi1 = 1'b1;
    #10;
    apply_reset();
    phi1 = 1'b0;
    #(PERIOD - 23.0);
  endtask

  logic [6:0] value;
  int m;

  initial begin
    // reset with unknown comparator bits and the clock idle
    #20;
    checking = 1'b1;
    apply_reset();
    #(PERIOD - 40.0);
    raw = 7'b0000111;
    #7;

    // random bits
    for (int n = 0; n < 2000; n++) cycle(7'($urandom(seed)));

    // constant thermometer codes
    for (m = 0; m <= 7; m++)
      for (int n = 0; n < 50; n++) cycle(thermometer(m));

    // full scale
    for (int n = 0; n < 100; n++) cycle(7'h7f);
    for (int n = 0; n < 100; n++) cycle(7'h00);
    for (int n = 0; n < 100; n++) cycle(n % 2 ? 7'h7f : 7'h00);

    // bubbled thermometer codes
    for (int n = 0; n < 1000; n++) begin
      m = $urandom(seed) % 8;
      value = thermometer(m);
      value[$urandom(seed) % 7] ^= 1'b1;
      cycle(value);
    end

    // slow ramp of the count
    for (int n = 0; n < 700; n++) cycle(thermometer((n / 25) % 8));

    reset_within_phi1();
    for (int n = 0; n < 500; n++) cycle(7'($urandom(seed)));

    // frozen pointer, then rotation again from a reset
    rotate = 1'b0;
    for (int n = 0; n < 500; n++) cycle(7'($urandom(seed)));
    for (m = 0; m <= 7; m++)
      for (int n = 0; n < 10; n++) cycle(thermometer(m));
    rotate = 1'b1;
    reset_within_phi1();
    for (int n = 0; n < 500; n++) cycle(7'($urandom(seed)));

    if (cycles != 5980) failures++;
    $display("cycles checked: %0d", cycles);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
