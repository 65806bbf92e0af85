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

# Power in lock, NOR mode. The static prescaler stops in NOR mode, so ps is
# no longer a clock and its counter holds still. ref_clk and div run at the
# reference rate from the SDC.
set ref_period [get_property [get_clocks ref_clk] period]
set ps_outputs [all_registers -clock ps -output_pins]
if {[llength $ps_outputs] == 0} {
  error "no register is clocked by ps"
}
delete_clock [get_clocks ps]

# In lock the integral and its four-cycle history, the dither, the fine code,
# the captured error and a few counters change, about 40 register bits a
# reference cycle out of some 640 flip-flops. Every register output and TDC
# code bit is therefore given 0.1 transitions a reference cycle, and OpenSTA
# propagates the logic between them. Register writes, reset and the status
# inputs stay quiet.
set lock_density [expr {0.1 / $ref_period}]
set_power_activity -input_ports {q[*]} -density $lock_density
set_power_activity -input_ports {ps rst_n nor_ok ring_ack wr_en addr[*] wdata[*]} -density 0.0
set_power_activity -pins [all_registers -output_pins] -density $lock_density
set_power_activity -pins $ps_outputs -density 0.0

section power
report_power -digits 4 >> $::env(FLOW_REPORT)
