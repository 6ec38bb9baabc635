# one corner alone: FLOW_LIB, FLOW_NETLIST, FLOW_SPEF, FLOW_SDC, FLOW_REPORTS (prefix); FLOW_POWER for power only
read_liberty $::env(FLOW_LIB)
read_verilog $::env(FLOW_NETLIST)
link_design nutclk_ctrl
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(FLOW_SPEF)

set out $::env(FLOW_REPORTS)
if {[info exists ::env(FLOW_POWER)]} {
  # lock: the divider at N = 12 for 800 MHz, 66.7 MHz
  create_clock -name div_out -period 15.0 [get_ports div_out]
  # the prescaler keeps running in lock, its counter held in reset
  create_clock -name pre -period 5.0 [get_ports pre]
  set_propagated_clock [all_clocks]
  set_power_activity -input -activity 0.1
  set_power_activity -input_ports rst_n -activity 0
  report_power -digits 6 > $out.power.rpt
  report_power -digits 6
  exit
}

check_setup -verbose > $out.check.rpt
report_checks -path_delay max -sort_by_slack -group_path_count 5 -format full_clock_expanded -fields {slew cap} -digits 3 > $out.setup.rpt
report_checks -path_delay min -sort_by_slack -group_path_count 5 -format full_clock_expanded -fields {slew cap} -digits 3 > $out.hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out.electrical.rpt
puts "setup_slack = [sta::worst_slack_cmd max]"
puts "hold_slack = [sta::worst_slack_cmd min]"
foreach kind {max min} {
  set path [lindex [find_timing_paths -path_delay $kind -sort_by_slack -group_path_count 1] 0]
  if {$path ne ""} {
    puts "worst_$kind = [get_full_name [get_property $path startpoint]] -> [get_full_name [get_property $path endpoint]]"
  }
}
