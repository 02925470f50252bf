# OpenSTA sign-off of a routed block at one corner (run by flows/block/run.sh
# once per Liberty file). env: LIB, NETLIST (routed), TOP, SDC, SPEF, CORNER.
# Prints the worst paths and ends with machine-read lines:
#   == sta CORNER: setup WNS TNS
#   == sta CORNER: hold WNS TNS
#   == sta CORNER: drv SLEW CAP FANOUT (max transition / capacitance / fanout violations)
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
# the clock tree is routed: its delays come from the cells and the SPEF
# (a virtual clock has no network to propagate)
foreach clk [all_clocks] {
  if {[llength [get_property $clk sources]] > 0} { set_propagated_clock $clk }
}
report_checks -path_delay max -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -fields {slew cap input_pins} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4
set c $::env(CORNER)
proc wns {kind} {
  set s [sta::worst_slack_cmd $kind]
  # no constrained path: report it as such rather than as a huge slack
  if {$s > 1e29} { return "none" }
  return [format %.4f [sta::time_sta_ui $s]]
}
proc tns {kind} { return [format %.4f [sta::time_sta_ui [sta::total_negative_slack_cmd $kind]]] }
puts "== sta $c: setup [wns max] [tns max]"
puts "== sta $c: hold [wns min] [tns min]"
set nslew [sta::max_slew_violation_count]
set ncap  [sta::max_capacitance_violation_count]
set nfan  [sta::max_fanout_violation_count]
puts "== sta $c: drv $nslew $ncap $nfan"
