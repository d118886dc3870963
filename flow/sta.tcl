# ============================================================================
# sta.tcl - routed self-test timed in one Liberty view
# ============================================================================

read_liberty $::env(BIST_LIB)
read_db      $::env(BIST_ODB)
read_spef    $::env(BIST_SPEF)
read_sdc     $::env(BIST_SDC)
set_propagated_clock [all_clocks]

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

puts "view $::env(BIST_VIEW)"
puts "setup_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
