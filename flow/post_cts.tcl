# ==============================================================================
# post_cts.tcl   timing repair against the built clock tree
# ==============================================================================

# The flow has dropped SDC_FILE by this step, so the path comes in TEXSAR_SDC.
set ::clock_tree_built 1
read_sdc $::env(TEXSAR_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
