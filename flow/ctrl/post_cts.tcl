set ::clock_tree_built 1
source $::env(YUCAN_CTRL_SDC)

# The SDC has just set the port loads again, after the last estimate, so the wires are estimated anew.
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
