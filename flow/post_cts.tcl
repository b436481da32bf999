set ::clock_tree_built 1
source $::env(JULEP_SDC)

# REPAIR
repair_timing_helper
detailed_placement
