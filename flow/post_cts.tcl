# Timing repair after the clock tree

# Read the SDC again, now that the tree is built, so the port delays
# count from the registers' mean clock arrival
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# Estimate the parasitics again, because a load set after them is timed wrongly
estimate_parasitics -placement

repair_timing_helper

# Legalise the repair's buffers
detailed_placement
check_placement -verbose
