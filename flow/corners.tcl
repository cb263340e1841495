# SIGN-OFF TIMING
# The routed design, its extracted parasitics and the SDC that the flow wrote, one line per corner.
# check_antennas repeats the router's last check on the final database.
set results $::env(RESULTS_DIR)
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  set setup [expr {[sta::worst_slack_scene $scene max] * 1e9}]
  set hold [expr {[sta::worst_slack_scene $scene min] * 1e9}]
  puts $report [format "corner %s: setup %.4f ns, hold %.4f ns" $corner $setup $hold]
}
puts $report "antenna violations: [check_antennas] nets"
close $report
