# wt_seq timing at one corner

# Check inputs
foreach name {WT_SEQ_LIBERTY WT_SEQ_RESULTS WT_SEQ_SDC} {
  if { ![info exists ::env($name)] } {
    error "$name is not set"
  }
}
foreach path [list $::env(WT_SEQ_LIBERTY) $::env(WT_SEQ_RESULTS)/6_final.odb \
                $::env(WT_SEQ_RESULTS)/6_final.spef $::env(WT_SEQ_SDC)] {
  if { ![file readable $path] } {
    error "missing $path"
  }
}

# Load the routed design
read_liberty $::env(WT_SEQ_LIBERTY)
read_db $::env(WT_SEQ_RESULTS)/6_final.odb
read_spef $::env(WT_SEQ_RESULTS)/6_final.spef

# Read constraints with the tree built
# The SDC sets port loads after the first SPEF read, so the SPEF is read again to time them.
set ::clock_tree_built 1
read_sdc $::env(WT_SEQ_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(WT_SEQ_RESULTS)/6_final.spef

# Report worst paths and slack
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
