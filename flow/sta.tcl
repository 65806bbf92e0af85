# Routed kr_ctrl timed at one library corner with a 5% derate, and its power in lock

foreach name {FLOW_LIB FLOW_ODB FLOW_SDC FLOW_RCX_RULES FLOW_SPEF FLOW_REPORT FLOW_CORNER} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}

read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)

# parasitics from the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# logic cells, without fill and tap cells
set cell_count 0
set cell_area 0.0
foreach instance [[ord::get_db_block] getInsts] {
  set master [$instance getMaster]
  if {[$master isFiller] || [$master getType] eq "CORE_WELLTAP" || [$master getType] eq "CORE_SPACER"} {
    continue
  }
  incr cell_count
  set cell_area [expr {$cell_area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}

proc section {name} {
  set report [open $::env(FLOW_REPORT) a]
  puts $report "== $name"
  close $report
}

close [open $::env(FLOW_REPORT) w]
section design
set report [open $::env(FLOW_REPORT) a]
puts $report "corner $::env(FLOW_CORNER)"
puts $report "cells $cell_count"
puts $report [format "cell_area_um2 %.2f" $cell_area]
close $report

section setup
report_worst_slack -max -digits 3 >> $::env(FLOW_REPORT)
section hold
report_worst_slack -min -digits 3 >> $::env(FLOW_REPORT)
section checks
check_setup -verbose >> $::env(FLOW_REPORT)
section setup_paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3 >> $::env(FLOW_REPORT)
section hold_paths
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3 >> $::env(FLOW_REPORT)

# Power in lock, NOR mode. ref_clk and div run at the reference rate from the
# SDC. The static prescaler stops in NOR mode, so ps is given a period of 1 ms,
# which leaves its tree still. Deleting the clock instead crashes report_power
# under a global activity (signal 11).
create_clock -name ps -period 1.0e6 [get_ports ps]

# In lock the integral and its four-cycle history, the dither, the fine code,
# the captured error and a few counters change, about 40 register bits a
# reference cycle out of some 640 flip-flops. Every net outside the clock trees
# is therefore given 0.1 transitions a reference cycle. OpenSTA's own
# propagation from the registers is not used, because its independent inputs
# put tens of transitions a cycle on the deepest XOR gates of the filter.
set ref_period [get_property [get_clocks ref_clk] period]
set_power_activity -global -density [expr {0.1 / $ref_period}]

section power
report_power -digits 4 >> $::env(FLOW_REPORT)
