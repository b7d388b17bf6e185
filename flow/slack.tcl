# DESIGN
# The committed SDC is read afresh, so that its port budgets follow the built tree.
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
source $::env(COIRA_SDC)

# PARASITICS
# The platform has one set of extraction rules, so both corners take the same SPEF.
foreach corner $::env(CORNERS) {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

# SLACK
foreach corner $::env(CORNERS) {
  foreach {check side} {setup -max hold -min} {
    puts [format "%s_%s_ns = %.4f" $corner $check [sta::worst_slack $side -corner $corner]]
  }
}
