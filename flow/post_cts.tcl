# Timing repair after the tree. The SDC is read again once the tree exists, so that the port
# delays count from the registers' mean clock arrival (the stock repair step is skipped).
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
