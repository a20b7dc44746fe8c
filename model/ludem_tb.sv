`timescale 1ps / 1ps

module ludem_tb #(
  parameter integer warmup_cycles = 256,
  parameter integer cycles = 32768,
  parameter real dc_fs = 0.0,
  parameter real tone_fs = 0.0,
  parameter integer tone_bin = 61,
  parameter integer record_length = 32768,
  parameter real vdda_v = 1.8,
  parameter real ripple_v = 0.0,
  parameter real ripple_hz = 100.0e3,
  parameter integer burst_start = 0,
  parameter integer burst_cycles = 0,
  parameter real burst_fs = 0.0,
  parameter integer noise_on = 0,
  parameter integer seed = 1,
  parameter integer rotate = 1,
  parameter integer start_cycle = -1,
  parameter real start_i1_v = 0.0,
  parameter real start_q_v = 0.0,
  parameter integer replay_cycles = 0,
  parameter string raw_file = "start.hex",
  parameter string replay_file = "replay.txt",
  parameter string record_file = "record.txt"
);

  localparam integer PERIOD = 125000;
  localparam integer PHI1E_FALL = 55000;
  localparam integer PHI1_FALL = 57000;
  localparam integer PHI2_RISE = 62500;
  localparam integer PHI2E_FALL = 117500;
  localparam integer PHI2_FALL = 119500;
  localparam integer LEAD = 2000;
  localparam integer RELEASE = 100000;
  localparam real PERIOD_S = 125.0e-9;
  localparam real FULL_SCALE_V = 0.8;
  localparam real VCM_V = 0.9;
  localparam real PI = 3.141592653589793;

  real vinp = VCM_V;
  real vinn = VCM_V;
  real vdda = vdda_v;
  logic phi1 = 1'b0;
  logic phi1e = 1'b0;
  logic phi2 = 1'b0;
  logic phi2e = 1'b0;
  logic rst_n = 1'bx;
  logic [2:0] code;
  real i1_v;
  real q_v;

  logic [6:0] forced[0:(start_cycle < 0 ? 0 : start_cycle)];
  logic [6:0] replay_raw[0:(replay_cycles < 1 ? 0 : replay_cycles - 1)];
  real replay_i1_v[0:(replay_cycles < 1 ? 0 : replay_cycles - 1)];
  real replay_q_v[0:(replay_cycles < 1 ? 0 : replay_cycles - 1)];

  ludem_model #(
    .noise_on(noise_on),
    .seed    (seed),
`include "model_parameters.svh"
  ) dut (
    .vinp  (vinp),
    .vinn  (vinn),
    .vdda  (vdda),
    .phi1  (phi1),
    .phi1e (phi1e),
    .phi2  (phi2),
    .phi2e (phi2e),
    .rst_n (rst_n),
    .rotate(rotate != 0),
    .code  (code),
    .i1_v  (i1_v),
    .q_v   (q_v)
  );

  integer record;
  integer states;
  integer first;
  integer total;
  logic [2:0] registered;
  real x_fs;

  initial begin
    first = (start_cycle >= 0) ? start_cycle : warmup_cycles;
    if (start_cycle >= 0) begin
      for (int n = 0; n <= start_cycle; n++) forced[n] = 7'bx;
      $readmemh(raw_file, forced);
      for (int n = 0; n <= start_cycle; n++)
        if ($isunknown(forced[n])) $fatal(1, "%s holds no raw bits for cycle %0d", raw_file, n);
    end

    // Each replayed cycle starts from the transistor run's raw bits, I1 and Q of the
    // cycle before, so every cycle is a one-cycle run of its own.
    if (replay_cycles > 0) begin
      first = 1;
      states = $fopen(replay_file, "r");
      if (states == 0) $fatal(1, "cannot read %s", replay_file);
      for (int n = 0; n < replay_cycles; n++)
        if ($fscanf(states, "%h %f %f\n", replay_raw[n], replay_i1_v[n], replay_q_v[n]) != 3)
          $fatal(1, "%s holds no raw bits, I1 and Q for cycle %0d", replay_file, n);
      $fclose(states);
    end
    total = (replay_cycles > 0) ? replay_cycles : first + cycles;

    record = $fopen(record_file, "w");
    if (record == 0) $fatal(1, "cannot write %s", record_file);
    $fdisplay(record, (replay_cycles > 0) ? "cycle code i1_v q_v decided" : "cycle code i1_v q_v");

    // The pin falls before the first phi1 and rises inside phi2 of cycle 0, as in the
    // transistor rig, so both integrators and the logic are released as cycle 1 begins.
    #1000 rst_n = 1'b0;
    #(PERIOD - 1000 - LEAD);

    for (int n = 0; n < total; n++) begin
      // held input for this cycle's sampling instant
      x_fs = dc_fs + tone_fs * $sin(2.0 * PI * tone_bin * (n - first) / record_length);
      if (n >= burst_start && n < burst_start + burst_cycles) x_fs = burst_fs;
      vinp = VCM_V + 0.5 * FULL_SCALE_V * x_fs;
      vinn = VCM_V - 0.5 * FULL_SCALE_V * x_fs;
      vdda = vdda_v + ripple_v * $sin(2.0 * PI * ripple_hz * PERIOD_S * n);
      // forced bits replace the decision of the phi2 that has just ended
      if (n <= start_cycle) dut.decision = forced[n];
      if (replay_cycles > 0) dut.decision = replay_raw[n];
      #LEAD;

      phi1 = 1'b1;
      phi1e = 1'b1;
      if (n == 0) fork
        #RELEASE rst_n = 1'b1;
      join_none
      #1000;
      if (n == start_cycle) dut.load_state(start_i1_v, start_q_v);
      if (replay_cycles > 0 && n > 0) dut.load_state(replay_i1_v[n - 1], replay_q_v[n - 1]);
      registered = code;

      #(PHI1E_FALL - 1000) phi1e = 1'b0;
      #(PHI1_FALL - PHI1E_FALL) phi1 = 1'b0;
      #(PHI2_RISE - PHI1_FALL);
      phi2 = 1'b1;
      phi2e = 1'b1;
      #(PHI2E_FALL - PHI2_RISE) phi2e = 1'b0;
      #(PHI2_FALL - PHI2E_FALL) phi2 = 1'b0;
      if (replay_cycles > 0 && n >= first)
        $fdisplay(record, "%0d %0d %.9e %.9e %0d", n, registered, i1_v, q_v, $countones(dut.decision));
      else if (n >= first)
        $fdisplay(record, "%0d %0d %.9e %.9e", n, registered, i1_v, q_v);
      #(PERIOD - PHI2_FALL - LEAD);
    end

    $fclose(record);
    $finish;
  end

endmodule
