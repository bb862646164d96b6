# FINAL DATABASE AT BOTH CORNERS
# Both corners take the flow's own extraction, because its rules hold one RC model.
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef -corner slow $::env(RESULTS_DIR)/6_final.spef
read_spef -corner fast $::env(RESULTS_DIR)/6_final.spef

set ::clock_tree_built 1
source $::env(WISTIM_SDC)

# REPORTS
if {![check_setup -verbose]} {
  puts stderr "final_sta: check_setup found unclocked or unconstrained logic"
  exit 1
}
foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -format full_clock -digits 3
  report_checks -path_delay min -corner $corner -format full_clock -digits 3
}

# FIGURES
foreach corner {slow fast} {
  puts [format "setup_slack_%s_ns = %.3f" $corner [sta::worst_slack -max -corner $corner]]
  puts [format "hold_slack_%s_ns = %.3f" $corner [sta::worst_slack -min -corner $corner]]
}
