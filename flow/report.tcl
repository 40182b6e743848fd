# slack of the routed controller at one corner, with the project's constraints
set corner $::env(NENSIGN_CORNER)
set results $::env(NENSIGN_RESULTS)

foreach lib $::env(NENSIGN_LIBS) {
  read_liberty $lib
}
read_db $results/6_final.odb
read_sdc $::env(NENSIGN_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# an unconstrained design would report an infinite slack
set endpoints [llength [sta::endpoints]]
if {$endpoints == 0} {
  puts stderr "report.tcl: no timing endpoints"
  exit 1
}

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
puts [format "setup_%s_ns = %.4f" $corner [sta::time_sta_ui $setup]]
puts [format "hold_%s_ns = %.4f" $corner [sta::time_sta_ui $hold]]
