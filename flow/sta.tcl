# Worst slack of the routed sequencer at one Liberty corner.
# Each corner gets its own session, as in sign-off, so that no clock latency mixes corners.

read_db $::env(JALIR_ODB)
read_liberty $::env(JALIR_LIBERTY)
read_spef $::env(JALIR_SPEF)

set ::clock_tree_built 1
source $::env(JALIR_SDC_FILE)

# an unclocked register or an unconstrained port would hide its own slack
puts "jalir check_setup begin"
check_setup -verbose
puts "jalir check_setup end"

puts "jalir setup_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "jalir hold_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
