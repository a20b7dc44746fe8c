# phase edges from the rise of phi1 (ns)
set period 125.0
set phi1_fall 57.0
set phi2_rise 62.5
set phi2e_fall 117.5

# comparator decision after phi2e falls, from make decision
# The slow value is ss_cold with 1 mV of overdrive (2.98 ns) and the fast one ff_cold
# with at least 115 mV (0.91 ns), each rounded outward.
set decision_slow 3.0
set decision_fast 0.9

# release of the synchronised reset after phi1 rises, from the reset_release bench
# hold_b crosses half supply 3.9 ns (ff_cold) to 7.6 ns (ss_cold) after phi1 does at the
# pin, and the logic's phi1 follows the pin by up to 0.4 ns, each rounded outward.
set reset_release_early 3.5
set reset_release_late 8.0

# each DAC bit drives fourteen units, each with a 0.42/0.84 inverter, a 2/0.15 nfet and
# an 8/0.35 pfet gate (about 30 fF), plus the wire across the array
set dac_load 0.5
set code_load 0.05

create_clock -name phi1 -period $period -waveform [list 0 $phi1_fall] [get_ports phi1]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# raw bits and any static control arrive with the comparator decision
set inputs [delete_from_list [all_inputs] [get_ports {phi1 rst_n}]]
set_input_delay -clock phi1 -max [expr {$phi2e_fall + $decision_slow}] $inputs
set_input_delay -clock phi1 -min [expr {$phi2e_fall + $decision_fast}] $inputs

# rst_n asserts asynchronously, so only its release is timed, by the recovery and
# removal checks of the registers against the rise of phi1 that it follows.
set_input_delay -clock phi1 -rise -max $reset_release_late [get_ports rst_n]
set_input_delay -clock phi1 -rise -min $reset_release_early [get_ports rst_n]

# outputs settle before phi2 rises and may change once phi2e has fallen
set_output_delay -clock phi1 -max [expr {$period - $phi2_rise}] [all_outputs]
set_output_delay -clock phi1 -min [expr {$period - $phi2e_fall}] [all_outputs]
set_load $dac_load [get_ports {dac[*]}]
set_load $code_load [get_ports {code[*]}]
