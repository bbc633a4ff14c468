# ------------------------------------------------------------------
# report.tcl  slack and violations of the routed controller
# ------------------------------------------------------------------
set results $::env(FLOW_RESULTS)
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------- design
# The flow repairs at the cold libraries; both temperatures are timed.
set libraries {
    slow_cold ss_n40C_1v60
    slow_hot  ss_100C_1v60
    fast_cold ff_n40C_1v95
    fast_hot  ff_100C_1v95
}
define_corners {*}[dict keys $libraries]
dict for {corner name} $libraries {
    read_liberty -corner $corner $liberty/sky130_fd_sc_hd__$name.lib
}
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(CONTROLLER_SDC)
read_spef $results/6_final.spef

# ---------------------------------------------------------- checks
check_setup -verbose
foreach corner [dict keys $libraries] {
    report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3
    report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ---------------------------------------------------------- violations
set antenna_violations [check_antennas]

# ---------------------------------------------------------- figures
puts "setup_slack_ns = [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
puts "antenna_violations $antenna_violations"
