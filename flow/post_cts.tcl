# Timing repair on the built tree

# SDC_FILE is gone by this stage, so the constraints come in under their own name.
set ::clock_tree_built 1
source $::env(VOUQA_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
