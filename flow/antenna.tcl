# ============================================================================
# antenna.tcl - antenna check of the routed self-test
# ============================================================================

read_db $::env(BIST_ODB)

set nets [check_antennas -verbose -report_file $::env(BIST_ANTENNA_REPORT)]
puts "antenna_violations $nets"
