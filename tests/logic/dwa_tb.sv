`timescale 1ns / 1ps

module dwa_tb;

  localparam real PERIOD = 125.0;
  localparam real PHI1_FALL = 57.0;
  localparam real PHI2_RISE = 62.5;
  localparam real PHI2E_FALL = 117.5;
  localparam real DECISION = 118.0;
  localparam int CYCLES = 6207;
  localparam int RELEASES = 12;

  logic       phi1 = 1'b0;
  logic       rst_n = 1'bx;
  logic       reset_n;
  logic       rotate = 1'b1;
  logic [6:0] raw = 7'bx;
  logic [6:0] dac;
  logic [2:0] code;

  // the logic sees the pin through the synchroniser, as behind the clocks cell
  reset_synchroniser synchroniser (
    .phi1   (phi1),
    .rst_n  (rst_n),
    .reset_n(reset_n)
  );

  dwa dut (
    .phi1  (phi1),
    .rst_n (reset_n),
    .rotate(rotate),
    .raw   (raw),
    .dac   (dac),
    .code  (code)
  );

  int unsigned reset_unknowns = 0;
  int unsigned failures = 0;
  int unsigned cycles = 0;
  int unsigned releases = 0;
  int unsigned seed = 32'd20261220;

  // reference state
  int uses[7];
  int start = 0;
  int count_last = 0;
  int count = 0;
  logic [6:0] expected = 7'd0;
  bit held = 1'b0;
  bit checking = 1'b0;

  // pin events of the coming cycle, in ns from its rise of phi1
  real pin_times[$];
  logic pin_levels[$];

`include "dwa_reference.svh"

  function automatic logic [6:0] thermometer(input int m);
    return 7'((8'd1 << m) - 8'd1);
  endfunction

  // unknown outputs from the first assertion of reset on
  always @(dac or code)
    if (checking && ($isunknown(dac) || $isunknown(code))) reset_unknowns++;

  initial begin : strobe_unknowns
    forever begin
      #1;
      if (checking && ($isunknown(dac) || $isunknown(code))) reset_unknowns++;
    end
  end

  // outputs against the reference, which reads the reset value while reset is held
  task automatic check_outputs;
    if (held) begin
      if (reset_n !== 1'b0 || dac !== RESET_WINDOW || code !== 3'(RESET_COUNT)) failures++;
    end else if (reset_n !== 1'b1 || dac !== expected || code !== 3'(count)) failures++;
  endtask

  task automatic schedule(input real at, input logic level);
    pin_times.push_back(at);
    pin_levels.push_back(level);
  endtask

  // The pin asserts the reset at once, and a release waits for the next rise of phi1.
  task automatic drive(input logic level);
    rst_n = level;
    if (level === 1'b0) held = 1'b1;
    #0.001;
    if (level === 1'b0) checking = 1'b1;
    check_outputs();
  endtask

  // A negative delay would wait almost forever, so waits are clipped at zero.
  task automatic wait_until(input real at);
    if (at > $realtime) #(at - $realtime);
  endtask

  // on to a time in the cycle that rose at origin, driving the pin on the way
  task automatic advance(input real origin, input real at);
    while (pin_times.size() > 0 && pin_times[0] <= at) begin
      wait_until(origin + pin_times[0]);
      drive(pin_levels[0]);
      void'(pin_times.pop_front());
      void'(pin_levels.pop_front());
    end
    wait_until(origin + at);
  endtask

  // one period from the rise of phi1, raw bits settling at decision time
  task automatic cycle(input logic [6:0] value);
    real origin;
    bit resetting;

    origin = $realtime;
    phi1 = 1'b1;
    resetting = held;
    if (held && rst_n === 1'b1) begin
      held = 1'b0;
      releases++;
    end

    if (resetting) begin
      reset_reference();
    end else begin
      start = rotate ? (start + count_last) % 7 : 0;
      count = ones(raw);
    end
    expected = rotate ? window(start, count) : thermometer(count);
    advance(origin, 5.0);

    check_outputs();
    if (!held) begin
      if ($isunknown(dac) || ones(dac) != count) failures++;
      if (!resetting) begin
        // use counts stay balanced only while the pointer rotates
        if (rotate) begin
          for (int i = 0; i < 7; i++) uses[i] += dac[i];
          if (use_spread() > 1) failures++;
        end else if (dac !== thermometer(count)) failures++;
      end
    end
    count_last = count;
    cycles++;

    // outputs hold through phi2 and until the next phi1
    advance(origin, PHI1_FALL);
    phi1 = 1'b0;
    advance(origin, PHI2_RISE + 1.0);
    check_outputs();
    advance(origin, PHI2E_FALL - 2.0);
    check_outputs();
    advance(origin, DECISION);
    raw = value;
    advance(origin, DECISION + 2.0);
    check_outputs();
    advance(origin, PERIOD);
  endtask

  task automatic random_cycles(input int n);
    repeat (n) cycle(7'($urandom(seed)));
  endtask

  // pin low from an instant of one cycle to the same instant two cycles later
  task automatic release_at(input real at);
    schedule(at, 1'b0);
    random_cycles(2);
    schedule(at, 1'b1);
    random_cycles(21);
  endtask

  // a 20 ns pulse of the pin
  task automatic pulse_at(input real at);
    schedule(at, 1'b0);
    schedule(at + 20.0, 1'b1);
    random_cycles(21);
  endtask

  logic [6:0] value;
  int m;

  initial begin
    // reset with unknown comparator bits and the clock idle
    #20;
    drive(1'b0);
    #13;
    drive(1'b1);
    #(PERIOD - 33.0 - 0.002);

    // random bits
    random_cycles(2000);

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

    // pin released in every phase, and a few picoseconds either side of the rise of phi1
    release_at(20.0);
    release_at(PHI1_FALL);
    release_at(PHI1_FALL + 0.01);
    release_at(60.0);
    release_at(100.0);
    release_at(120.0);
    release_at(PERIOD - 0.005);
    release_at(0.005);

    // short pulses inside phi1 and inside phi2
    pulse_at(10.0);
    pulse_at(70.0);
    random_cycles(500);

    // frozen pointer, then rotation again from a reset
    rotate = 1'b0;
    random_cycles(500);
    for (m = 0; m <= 7; m++)
      for (int n = 0; n < 10; n++) cycle(thermometer(m));
    rotate = 1'b1;
    pulse_at(10.0);
    random_cycles(480);

    if (cycles != CYCLES || releases != RELEASES) failures++;
    $display("cycles checked: %0d", cycles);
    $display("releases checked: %0d", releases);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
