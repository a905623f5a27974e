source $::env(SCRIPTS_DIR)/load.tcl
load_design 4_cts.odb 4_cts.sdc
set_propagated_clock [all_clocks]
# the parasitics that the tree's own hold repair saw
estimate_parasitics -placement
set ps [expr {1e-12}]
foreach name [sta::scenes] {
  set slack [sta::worst_slack_scene [sta::find_scene $name] min]
  puts [format "flow_cts hold_slack_%s_ps = %.2f" $name [expr {$slack / $ps}]]
}
puts "flow_cts end"
