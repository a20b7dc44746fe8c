# one corner per session, on the final database and its extracted parasitics
foreach name {TIMING_CORNER TIMING_LIB_FILES TIMING_ODB TIMING_SPEF TIMING_SDC TIMING_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "timing: $name is not set"
    exit 1
  }
}

foreach lib $::env(TIMING_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(TIMING_ODB)
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)

# paths for the reader
set paths [file rootname $::env(TIMING_REPORT)]_paths.rpt
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3 > $paths
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3 >> $paths
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $paths
report_check_types -recovery -removal -verbose >> $paths
report_parasitic_annotation -report_unannotated >> $paths
set clean [check_setup -verbose >> $paths]

# figures for the bench
set report [open $::env(TIMING_REPORT) w]
puts $report "corner $::env(TIMING_CORNER)"
puts $report "setup_slack_ns [format %.4f [sta::worst_slack -max]]"
puts $report "hold_slack_ns [format %.4f [sta::worst_slack -min]]"
puts $report "constraints_clean $clean"
close $report
