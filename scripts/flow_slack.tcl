# usage: openroad -exit -no_init scripts/flow_slack.tcl, with RESULTS_DIR, LIBERTY and CORNER set
set results $::env(RESULTS_DIR)

# One corner for each session, so the clock latencies come from a single Liberty
read_liberty $::env(LIBERTY)
read_db [file join $results 6_final.odb]
read_sdc [file join $results 6_final.sdc]
read_spef [file join $results 6_final.spef]
set_propagated_clock [all_clocks]

puts "slack $::env(CORNER) setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "slack $::env(CORNER) hold [sta::format_time [sta::worst_slack_cmd min] 4]"
