# OpenSTA sign-off of a routed block at one corner (run by flows/block/run.sh
# once per Liberty file). env: LIB, NETLIST (routed), TOP, SDC, SPEF, CORNER,
# RC (the RC set-up the SPEF was extracted with, spec.toml's for CORNER).
# Prints the worst paths and ends with machine-read lines:
#   == sta CORNER: rc RC spef SPEF
#   == sta CORNER: setup WNS TNS
#   == sta CORNER: hold WNS TNS
#   == sta CORNER: drv SLEW CAP FANOUT (max transition, max or min capacitance,
#      max fanout violations: min_capacitance where the characterization
#      limits a clocked output's loads)
#   == sta CORNER: worst_path setup|hold SLACK PIN... (each path group's
#      worst path: its pins, launch to endpoint; SLACK to 6 digits; one
#      line "none" when no path is timed)
#   == sta CORNER: violators setup|hold N ENDPOINT... (every endpoint
#      whose worst slack is negative)
#   == sta CORNER: violators max_slew|max_capacitance|min_capacitance|max_fanout N PIN...
# flows/block/sta_verdict.py reads them into make block's STA verdict.
# OpenSTA takes "nan" (and other text strtod reads) in a table for a
# number without a word: every table value must be a decimal number
# (flows/liberty_guard.tcl).
source [file join [file dirname [info script]] .. liberty_guard.tcl]
lib_values_check $::env(LIB)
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
# The worst pin of each limit, met or not (damage_block_* read them), then
# the violators. A violation is a pin either report calls VIOLATED: OpenSTA's
# violator list (and its max_capacitance_violation_count) left out a pin
# 0.8 fF over its max_capacitance that its worst-pin report flags.
with_output_to_variable worst { report_check_types -max_slew -max_capacitance -min_capacitance -max_fanout -digits 4 }
with_output_to_variable viol { report_check_types -max_slew -max_capacitance -min_capacitance -max_fanout -violators -digits 4 }
puts $worst
puts $viol
set flagged [dict create slew {} capacitance {} fanout {}]
set named [dict create max_slew {} max_capacitance {} min_capacitance {} max_fanout {}]
set sec ""
foreach line [split "$worst\n$viol" "\n"] {
  if {[regexp {^(max|min) (slew|capacitance|fanout)$} $line -> mm k]} { set sec $k; set limit ${mm}_$k }
  if {$sec ne "" && [string match "*VIOLATED*" $line]} {
    set pins [dict get $flagged $sec]
    if {[lsearch -exact $pins [lindex $line 0]] < 0} { dict lappend flagged $sec [lindex $line 0] }
    if {[lsearch -exact [dict get $named $limit] [lindex $line 0]] < 0} { dict lappend named $limit [lindex $line 0] }
  }
}
set count [dict create]
foreach k {slew capacitance fanout} { dict set count $k [llength [dict get $flagged $k]] }
set c $::env(CORNER)
puts "== sta $c: rc $::env(RC) spef $::env(SPEF)"
proc wns {kind} {
  set s [sta::worst_slack_cmd $kind]
  # no constrained path: report it as such rather than as a huge slack
  if {$s > 1e29} { return "none" }
  return [format %.4f [sta::time_sta_ui $s]]
}
proc tns {kind} { return [format %.4f [sta::time_sta_ui [sta::total_negative_slack_cmd $kind]]] }
puts "== sta $c: setup [wns max] [tns max]"
puts "== sta $c: hold [wns min] [tns min]"
set nslew [dict get $count slew]
set ncap  [dict get $count capacitance]
set nfan  [dict get $count fanout]
puts "== sta $c: drv $nslew $ncap $nfan"
foreach {kind k} {setup max hold min} {
  set ps [find_timing_paths -path_delay $k -group_path_count 1 -endpoint_path_count 1]
  if {$ps eq ""} { puts "== sta $c: worst_path $kind none" }
  foreach p $ps {
    set pins {}
    foreach pt [get_property $p points] { lappend pins [get_full_name [get_property $pt pin]] }
    puts "== sta $c: worst_path $kind [format %.6f [get_property $p slack]] [join $pins]"
  }
  set v {}
  foreach p [find_timing_paths -path_delay $k -slack_max 0 -group_path_count 1000000 -endpoint_path_count 1] {
    if {[get_property $p slack] < 0} { lappend v [get_full_name [get_property $p endpoint]] }
  }
  puts [string trimright "== sta $c: violators $kind [llength $v] [join $v]"]
}
foreach limit {max_slew max_capacitance min_capacitance max_fanout} {
  set v [dict get $named $limit]
  puts [string trimright "== sta $c: violators $limit [llength $v] [join $v]"]
}
