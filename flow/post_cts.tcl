# PORT BUDGETS ON THE TREE
set ::clock_tree_built 1
source $::env(COIRA_SDC)

# REPAIR
repair_timing_helper
detailed_placement
check_placement -verbose
