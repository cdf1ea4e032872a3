# Budgets against the built tree, then the repair that CTS skipped
set ::clock_tree_built 1
read_sdc $::env(DAC_CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
