# Timing of the routed logic at the slow and fast corners

set results $::env(FLOW_RESULTS)
set output $::env(FLOW_REPORTS)

set sta_recovery_removal_checks_enabled 1
define_corners slow fast
read_liberty -corner slow $::env(FLOW_SLOW_LIB)
read_liberty -corner fast $::env(FLOW_FAST_LIB)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Constraint coverage
check_setup -verbose -no_clock -unconstrained_endpoints -multiple_clock -loops -generated_clocks \
  > $output/check_setup.rpt
if { [file size $output/check_setup.rpt] > 0 } {
  error "check_setup found unconstrained or unclocked logic, see $output/check_setup.rpt"
}

# Worst paths at each corner
foreach corner {slow fast} {
  foreach delay {max min} {
    report_checks -corner $corner -path_delay $delay -group_path_count 3 \
      -fields {slew cap input_pins} -digits 3 > $output/$delay.$corner.rpt
  }
}
report_check_types -min_pulse_width -violators > $output/pulse_width.rpt

# Figures
set figures [open $output/figures.txt w]
foreach {name delay} {setup_slack_ns max hold_slack_ns min} {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $delay]]
  if { abs($slack) > 1000 } {
    error "no constrained path for $name"
  }
  puts $figures [format "%s = %.4f" $name $slack]
}
close $figures
