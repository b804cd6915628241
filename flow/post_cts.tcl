# Timing repair after the tree, against the propagated clocks. The stage's own
# repair is skipped, and SDC_FILE is no longer set here, so the constraints come
# in under a name of the project's.
set ::clock_tree_built 1
source $::env(AKESIL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
