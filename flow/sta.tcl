foreach lib $::env(LIBS) { read_liberty $lib }
read_verilog $::env(NETLIST)
link_design rx16_logic
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

# Every endpoint constrained and clocked: the section must be empty.
puts "flow_sta check_setup begin"
check_setup -verbose
puts "flow_sta check_setup end"

set ps [expr {1e-12}]
puts [format "flow_sta setup_slack_ps = %.2f" [expr {[sta::worst_slack_cmd max] / $ps}]]
puts [format "flow_sta hold_slack_ps = %.2f" [expr {[sta::worst_slack_cmd min] / $ps}]]
report_checks -path_delay max -format full_clock_expanded -digits 1
report_checks -path_delay min -format full_clock_expanded -digits 1

# The derate as applied: the latest and earliest arrivals from rising-edge registers scale by
# the late and early factors, every cell and net delay on them being derated; the same
# arrivals with the derate removed give the factors back.
proc arrival { min_max } {
  set launch [all_registers -rise_clock clk1g -clock_pins]
  set worst ""
  foreach pe [find_timing_paths -path_delay $min_max -from $launch -group_path_count 1000] {
    set a [$pe data_arrival_time]
    if { $worst == "" || ($min_max == "max" && $a > $worst) || ($min_max == "min" && $a < $worst) } {
      set worst $a
    }
  }
  return $worst
}
set late_derated [arrival max]
set early_derated [arrival min]
unset_timing_derate
set late_plain [arrival max]
set early_plain [arrival min]
puts [format "flow_sta derate_late = %.5f" [expr {$late_derated / $late_plain}]]
puts [format "flow_sta derate_early = %.5f" [expr {$early_derated / $early_plain}]]
