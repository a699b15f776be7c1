# ------------------------------------------------------------------------------------------
# post_cts.tcl   port budgets on the built tree, then timing repair
# ------------------------------------------------------------------------------------------
# The port budgets count from the mean clock arrival at the registers, which is known only
# once the tree is built, so the constraints are read again before the repair.
set ::clock_tree_built 1
read_sdc $::env(LRX_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
