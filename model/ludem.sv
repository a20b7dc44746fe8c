`timescale 1ns / 1ps

module ludem_model #(
  // references and supply
  parameter real vrefp_v = 1.3,
  parameter real vrefn_v = 0.5,
  parameter real vcm_v = 0.9,
  parameter real vdda_nominal_v = 1.8,
  parameter real temperature_k = 300.15,

  // clock and signal band
  parameter real clock_hz = 8.0e6,
  parameter real band_low_hz = 244.140625,
  parameter real band_high_hz = 125.0e3,

  // dac units, unit i is driven by bit b<i>
  parameter real unit_p0_f = 200.0e-15,
  parameter real unit_p1_f = 200.0e-15,
  parameter real unit_p2_f = 200.0e-15,
  parameter real unit_p3_f = 200.0e-15,
  parameter real unit_p4_f = 200.0e-15,
  parameter real unit_p5_f = 200.0e-15,
  parameter real unit_p6_f = 200.0e-15,
  parameter real unit_n0_f = 200.0e-15,
  parameter real unit_n1_f = 200.0e-15,
  parameter real unit_n2_f = 200.0e-15,
  parameter real unit_n3_f = 200.0e-15,
  parameter real unit_n4_f = 200.0e-15,
  parameter real unit_n5_f = 200.0e-15,
  parameter real unit_n6_f = 200.0e-15,

  // first integrator, and Cs2 for its kT/C
  parameter real integrator1_p_f = 2.8e-12,
  parameter real integrator1_n_f = 2.8e-12,
  parameter real sample2_p_f = 125.0e-15,
  parameter real sample2_n_f = 125.0e-15,

  // second integrator as measured in its clocked block run, differential and settled
  // Q[n] = (1 - leak) Q[n-1] + sample I1[n-1] + feedforward (I1[n] - I1[n-1]) + offset,
  // and the comparators see Q[n] short of its step by the unsettled share
  parameter real integrator2_sample_v_per_v = 1.0,
  parameter real integrator2_feedforward_v_per_v = 2.0,
  parameter real integrator2_leak_per_cycle = 0.0,
  parameter real integrator2_offset_v = 0.0,
  parameter real integrator2_unsettled_share = 0.0,

  // amplifiers, differential output
  parameter real ota1_gain = 1.0e6,
  parameter real ota1_tau_s = 0.5e-9,
  parameter real ota1_slew_v_per_s = 1.0e10,
  parameter real ota1_swing_v = 1.2,
  parameter real ota1_limit_v = 1.2,
  parameter real ota2_limit_v = 1.2,

  // comparators, differential threshold with Q's common mode at vcm_v
  parameter real threshold0_v = -0.3428571428571429,
  parameter real threshold1_v = -0.2285714285714286,
  parameter real threshold2_v = -0.1142857142857143,
  parameter real threshold3_v = 0.0,
  parameter real threshold4_v = 0.1142857142857143,
  parameter real threshold5_v = 0.2285714285714286,
  parameter real threshold6_v = 0.3428571428571429,
  parameter real threshold_cm_gain0_v_per_v = 0.0,
  parameter real threshold_cm_gain1_v_per_v = 0.0,
  parameter real threshold_cm_gain2_v_per_v = 0.0,
  parameter real threshold_cm_gain3_v_per_v = 0.0,
  parameter real threshold_cm_gain4_v_per_v = 0.0,
  parameter real threshold_cm_gain5_v_per_v = 0.0,
  parameter real threshold_cm_gain6_v_per_v = 0.0,
  parameter real q_cm_v = 0.9,

  // input-referred VDDA coupling, differential
  parameter real vdda_coupling_v_per_v = 0.0,

  // noise, OTA1 figures are in-band rms referred to the differential input
  parameter integer noise_on = 0,
  parameter integer seed = 1,
  parameter real ota1_thermal_inband_v = 0.0,
  parameter real ota1_flicker_inband_v = 0.0
) (
  input  real        vinp,
  input  real        vinn,
  input  real        vdda,
  input  logic       phi1,
  input  logic       phi1e,
  // phi2 is there to match the IP, the model acts on phi2e
  input  logic       phi2,
  input  logic       phi2e,
  // the pin, synchronised inside as the clocks cell does
  input  logic       rst_n,
  input  logic       rotate,
  output logic [2:0] code,
  // differential integrator outputs as the comparators decide
  output real        i1_v,
  output real        q_v
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI = 3.141592653589793;
  localparam integer FLICKER_POLES = 6;
  localparam real FLICKER_LOWEST_HZ = 20.0;
  localparam real FLICKER_POLES_PER_DECADE = 1.0;

  real sampled_p_f;
  real sampled_n_f;
  real chosen_p_f[0:127];
  real chosen_n_f[0:127];
  real threshold[0:6];

  // integrator outputs, as deviations from VCM
  real out1_p = 0.0;
  real out1_n = 0.0;
  real out2 = 0.0;

  // samples of phi1
  real input_p = 0.0;
  real input_n = 0.0;
  real held2 = 0.0;
  real phase2_rise_ns = -1.0;

  logic [6:0] decision = 7'd0;
  logic [6:0] selection;
  logic reset_n;

  // noise sources
  integer state = seed;
  real spare = 0.0;
  bit has_spare = 1'b0;
  real thermal_sigma_v;
  real units_p_sigma_c;
  real units_n_sigma_c;
  real sample2_p_sigma_v;
  real sample2_n_sigma_v;
  real flicker_pole[0:FLICKER_POLES-1];
  real flicker_drive[0:FLICKER_POLES-1];
  real flicker[0:FLICKER_POLES-1];

  // one reset for the integrators and the logic, released on a rise of phi1
  reset_synchroniser synchroniser (
    .phi1   (phi1),
    .rst_n  (rst_n),
    .reset_n(reset_n)
  );

  // the logic registers the decisions as phi1 rises, and the DAC bits follow
  dwa logic_core (
    .phi1  (phi1),
    .rst_n (reset_n),
    .rotate(rotate),
    .raw   (decision),
    .dac   (selection),
    .code  (code)
  );

  // Box-Muller on 24-bit uniforms from the seeded generator
  function automatic real gauss();
    real radius;
    real angle;
    if (has_spare) begin
      has_spare = 1'b0;
      return spare;
    end
    radius = $sqrt(-2.0 * $ln((($random(state) & 32'h00ffffff) + 0.5) / 16777216.0));
    angle = (2.0 * PI / 16777216.0) * ($random(state) & 32'h00ffffff);
    spare = radius * $sin(angle);
    has_spare = 1'b1;
    return radius * $cos(angle);
  endfunction

  // share of a first-order process's power between two frequencies
  function automatic real band_share(input real pole, input real low_hz, input real high_hz);
    real ratio;
    ratio = (1.0 + pole) / (1.0 - pole);
    return 2.0 / PI * ($atan(ratio * $tan(PI * high_hz / clock_hz)) - $atan(ratio * $tan(PI * low_hz / clock_hz)));
  endfunction

  // charge balance of one side with its summing node at -output / gain
  function automatic real balance(input real start, input real charge, input real feedback_f,
                                  input real held_f, input real added_f, input real gain);
    real kept_f;
    kept_f = feedback_f * (1.0 + 1.0 / gain) + held_f / gain;
    return (kept_f * start + charge) / (kept_f + added_f / gain);
  endfunction

  // gain at an output level, half of it at the swing
  function automatic real drooped(input real gain, input real level_v, input real swing_v);
    return gain / (1.0 + (level_v / swing_v) * (level_v / swing_v));
  endfunction

  // share of a differential step still missing at the end of the phase
  function automatic real unsettled(input real step, input real tau_s, input real slew_v_per_s,
                                    input real time_s);
    real size;
    real linear;
    real slewing_s;
    size = (step < 0.0) ? -step : step;
    if (size == 0.0) return 0.0;
    linear = slew_v_per_s * tau_s;
    if (size <= linear) return $exp(-time_s / tau_s);
    slewing_s = (size - linear) / slew_v_per_s;
    if (slewing_s >= time_s) return (size - slew_v_per_s * time_s) / size;
    return linear * $exp(-(time_s - slewing_s) / tau_s) / size;
  endfunction

  // output stops where the gain has fallen to a tenth
  task automatic limit(inout real side_p, inout real side_n, input real limit_v);
    real difference;
    real common;
    difference = side_p - side_n;
    if (difference > limit_v || difference < -limit_v) begin
      common = 0.5 * (side_p + side_n);
      difference = (difference > 0.0) ? limit_v : -limit_v;
      side_p = common + 0.5 * difference;
      side_n = common - 0.5 * difference;
    end
  endtask

  // A testbench loads a transistor run's state between phi1 rising and phi1e falling,
  // with Q as it has settled by then.
  task load_state(input real integrator1_v, input real integrator2_v);
    out1_p = 0.5 * integrator1_v;
    out1_n = -0.5 * integrator1_v;
    out2 = integrator2_v;
    i1_v = integrator1_v;
    q_v = integrator2_v;
  endtask

  initial begin
    real unit_p[0:6];
    real unit_n[0:6];
    real share;
    real flicker_sigma_v;

    unit_p[0] = unit_p0_f;
    unit_p[1] = unit_p1_f;
    unit_p[2] = unit_p2_f;
    unit_p[3] = unit_p3_f;
    unit_p[4] = unit_p4_f;
    unit_p[5] = unit_p5_f;
    unit_p[6] = unit_p6_f;
    unit_n[0] = unit_n0_f;
    unit_n[1] = unit_n1_f;
    unit_n[2] = unit_n2_f;
    unit_n[3] = unit_n3_f;
    unit_n[4] = unit_n4_f;
    unit_n[5] = unit_n5_f;
    unit_n[6] = unit_n6_f;

    // capacitance switched to the reference of a set bit, for every selection
    for (int word = 0; word < 128; word++) begin
      chosen_p_f[word] = 0.0;
      chosen_n_f[word] = 0.0;
      for (int i = 0; i < 7; i++)
        if (word[i]) begin
          chosen_p_f[word] += unit_p[i];
          chosen_n_f[word] += unit_n[i];
        end
    end
    sampled_p_f = chosen_p_f[127];
    sampled_n_f = chosen_n_f[127];

    threshold[0] = threshold0_v + threshold_cm_gain0_v_per_v * (q_cm_v - vcm_v);
    threshold[1] = threshold1_v + threshold_cm_gain1_v_per_v * (q_cm_v - vcm_v);
    threshold[2] = threshold2_v + threshold_cm_gain2_v_per_v * (q_cm_v - vcm_v);
    threshold[3] = threshold3_v + threshold_cm_gain3_v_per_v * (q_cm_v - vcm_v);
    threshold[4] = threshold4_v + threshold_cm_gain4_v_per_v * (q_cm_v - vcm_v);
    threshold[5] = threshold5_v + threshold_cm_gain5_v_per_v * (q_cm_v - vcm_v);
    threshold[6] = threshold6_v + threshold_cm_gain6_v_per_v * (q_cm_v - vcm_v);

    // The kT/C charges of a side's seven units in both phases all reach its summing node
    // in phi2, so one draw of their summed variance stands for them. Cs2 is drawn alike.
    units_p_sigma_c = $sqrt(2.0 * BOLTZMANN * temperature_k * sampled_p_f);
    units_n_sigma_c = $sqrt(2.0 * BOLTZMANN * temperature_k * sampled_n_f);
    sample2_p_sigma_v = $sqrt(2.0 * BOLTZMANN * temperature_k / sample2_p_f);
    sample2_n_sigma_v = $sqrt(2.0 * BOLTZMANN * temperature_k / sample2_n_f);

    // white noise sampled once a cycle keeps band / (clock / 2) of its power in band
    thermal_sigma_v = ota1_thermal_inband_v * $sqrt(clock_hz / (2.0 * (band_high_hz - band_low_hz)));

    // Equal-power first-order processes, evenly spaced on a log scale, sum to 1/f.
    share = 0.0;
    for (int k = 0; k < FLICKER_POLES; k++) begin
      flicker_pole[k] = $exp(-2.0 * PI * FLICKER_LOWEST_HZ * $pow(10.0, k / FLICKER_POLES_PER_DECADE) / clock_hz);
      share += band_share(flicker_pole[k], band_low_hz, band_high_hz);
    end
    flicker_sigma_v = ota1_flicker_inband_v / $sqrt(share);
    for (int k = 0; k < FLICKER_POLES; k++) begin
      flicker_drive[k] = flicker_sigma_v * $sqrt(1.0 - flicker_pole[k] * flicker_pole[k]);
      flicker[k] = (noise_on != 0) ? flicker_sigma_v * gauss() : 0.0;
    end

    i1_v = 0.0;
    q_v = 0.0;
  end

  // integrators held at VCM
  always @(negedge reset_n) begin
    out1_p = 0.0;
    out1_n = 0.0;
    out2 = 0.0;
    i1_v = 0.0;
    q_v = 0.0;
  end

  // phi1: units sample the input, Cs2 samples I1
  always @(negedge phi1e) begin : phase1
    real extra_v;
    extra_v = vdda_coupling_v_per_v * (vdda - vdda_nominal_v);
    if (noise_on != 0) begin
      extra_v += thermal_sigma_v * gauss();
      for (int k = 0; k < FLICKER_POLES; k++) begin
        flicker[k] = flicker_pole[k] * flicker[k] + flicker_drive[k] * gauss();
        extra_v += flicker[k];
      end
    end
    input_p = vinp + 0.5 * extra_v;
    input_n = vinn - 0.5 * extra_v;
    held2 = out1_p - out1_n;
  end

  // the integrators settle while the top-plate switches are closed
  always @(posedge phi2e) phase2_rise_ns = $realtime;

  // phi2: transfer into Ci1, then Cs2 and Cff into Ci2, and the comparators decide
  always @(negedge phi2e) begin : phase2
    real time_s;
    real charge_p;
    real charge_n;
    real target_p;
    real target_n;
    real target;
    real gain;
    real left;
    real start_p;
    real start_n;

    if (phase2_rise_ns < 0.0) $fatal(1, "phi2e fell before it rose");
    time_s = 1.0e-9 * ($realtime - phase2_rise_ns);

    // phi2 is stopped while reset is held
    if (reset_n !== 1'b1) disable phase2;

    if ($isunknown(selection)) begin
      $error("DAC selection unknown at %0t, the integrators hold", $realtime);
      disable phase2;
    end

    // first integrator
    charge_p = sampled_p_f * (input_p - vrefn_v) - (vrefp_v - vrefn_v) * chosen_p_f[selection];
    charge_n = sampled_n_f * (input_n - vrefp_v) + (vrefp_v - vrefn_v) * chosen_n_f[selection];
    if (noise_on != 0) begin
      charge_p += units_p_sigma_c * gauss();
      charge_n += units_n_sigma_c * gauss();
    end
    gain = drooped(ota1_gain, out1_p - out1_n + charge_p / integrator1_p_f - charge_n / integrator1_n_f,
                   ota1_swing_v);
    target_p = balance(out1_p, charge_p, integrator1_p_f, 0.0, sampled_p_f, gain);
    target_n = balance(out1_n, charge_n, integrator1_n_f, 0.0, sampled_n_f, gain);
    limit(target_p, target_n, ota1_limit_v);
    left = unsettled(target_p - target_n - (out1_p - out1_n), ota1_tau_s, ota1_slew_v_per_s, time_s);
    start_p = out1_p;
    start_n = out1_n;
    out1_p = target_p - left * (target_p - out1_p);
    out1_n = target_n - left * (target_n - out1_n);

    // second integrator, Cs2's kT/C on both sides
    if (noise_on != 0) held2 += sample2_p_sigma_v * gauss() - sample2_n_sigma_v * gauss();
    target = (1.0 - integrator2_leak_per_cycle) * out2 + integrator2_sample_v_per_v * held2
             + integrator2_feedforward_v_per_v * (out1_p - out1_n - start_p + start_n) + integrator2_offset_v;
    target = (target > ota2_limit_v) ? ota2_limit_v : (target < -ota2_limit_v) ? -ota2_limit_v : target;
    q_v = target - integrator2_unsettled_share * (target - out2);
    out2 = target;
    i1_v = out1_p - out1_n;

    // comparators
    for (int j = 0; j < 7; j++) decision[j] = (q_v > threshold[j]);
  end

endmodule
