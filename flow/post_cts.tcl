# wt_seq timing repair after the clock tree

# Port budgets count from the built tree, so the SDC is read again before repair.
set ::clock_tree_built 1
source $::env(WT_SEQ_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# Repair setup and hold
repair_timing_helper

# Legalise the repaired placement
detailed_placement
check_placement -verbose
