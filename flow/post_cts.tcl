# ==========================================================
# post_cts.tcl  port budgets on the built tree, then repair
# ==========================================================

# The SDC counts port delays from the registers' mean clock arrival, which
# exists only once the tree is built, so it is read again here and the
# stage's own timing repair (SKIP_CTS_REPAIR_TIMING) is done after it.
set ::clock_tree_built 1
source $::env(DECIMATOR_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
