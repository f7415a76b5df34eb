# Sign-off timing and power of the routed encoder at one corner

foreach library $::env(ENCODER_LIBERTY) {
  read_liberty $library
}
read_db $::env(ENCODER_ODB)
read_spef $::env(ENCODER_SPEF)

set ::clock_tree_built 1
read_sdc $::env(ENCODER_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# List ports without delays and endpoints without a check
check_setup -verbose

# Report the worst paths and the limits that fail
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Print the slacks in ns
puts "setup_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "hold_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"

# Power with the thermometer word switching as in the ramp
set_power_activity -input_ports [get_ports {t[*]}] -activity $::env(ENCODER_ACTIVITY) -duty 0.5
set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1
report_power -digits 4
