# Sequencer post-CTS repair

# read the SDC again with the built tree
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# repair and legalise
repair_timing_helper
detailed_placement
