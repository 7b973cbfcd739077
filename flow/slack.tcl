# Sequencer slack at one corner

# read the routed design
foreach library $::env(CORNER_LIBERTY) {
    read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

# constrain with the built tree
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]

# Read the parasitics again because a load set after them is timed wrongly
# until they are.
read_spef $::env(RESULTS_DIR)/6_final.spef

# check the constraints
check_setup -verbose

# write the reports
set report $::env(SLACK_REPORT)
with_output_to_variable units { report_units }
set channel [open $report w]
puts -nonewline $channel $units
close $channel
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
report_checks -path_delay min_max -group_path_count 3 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 4 > [file rootname $report]_paths.rpt
