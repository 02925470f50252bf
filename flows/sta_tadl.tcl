# OpenSTA on two clocked TADL stages (tests/cases/sta_tadl.v): the TADL
# gates launch (CLK->H/HB rising_edge arcs) and capture (setup_rising /
# hold_rising / hold_falling on their data inputs); the SDL_N latches are
# timed through (H/HB->Q/QB arcs). env: LIB (one branchsense Liberty),
# SDC (flows/spec.py sdc --clock clk --rise-inputs 'b2 b3': u2 is on the
# inverted clock, so its inputs are referenced to the CLK rise), NETLIST
# (default tests/cases/sta_tadl.v), A_DELAY (ns, optional: u1's inputs
# a1..a3 change this long after the CLK fall instead; negative: before it,
# in the high phase). OpenSTA checks a falling-edge hold against the CLK
# fall at or before the edge the data is launched from, so a change
# referenced to the fall and placed in the high phase (A_DELAY < 0) is a
# hold violation. Ends with machine-read lines (flows/sta_planted.py):
#   == sta_tadl: slack ITEM SLACK ENDPOINT (ns; ITEM: setup u1->u2, hold
#      u1->u2, the register-to-register path; hold u1/A1; one line a path
#      group; SLACK none when no path is timed)
#   == sta_tadl: violators setup|hold N ENDPOINT... (every endpoint whose
#      worst slack is negative)
set netlist [expr {[info exists ::env(NETLIST)] ? $::env(NETLIST) : "tests/cases/sta_tadl.v"}]
# OpenSTA takes "nan" (and other text strtod reads) in a table for a
# number without a word: every table value must be a decimal number
# (flows/liberty_guard.tcl).
source [file join [file dirname [info script]] liberty_guard.tcl]
lib_values_check $::env(LIB)
read_liberty $::env(LIB)
read_verilog $netlist
link_design sta_tadl
read_sdc $::env(SDC)
set_propagated_clock [get_clocks clk]
if {[info exists ::env(A_DELAY)]} {
  set_input_delay $::env(A_DELAY) -clock clk -clock_fall [get_ports {a1 a2 a3}]
}
# The register-to-register path: u1 launches on CLK, u2 captures.
report_checks -path_delay max -from [get_pins u1/CLK] -to [get_pins u2/A1] -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -from [get_pins u1/CLK] -to [get_pins u2/A1] -fields {slew cap input_pins} -digits 4
report_checks -path_delay max -digits 4
# The hold check of u1's A1 (the worst of hold_rising and hold_falling).
puts "== hold at u1/A1"
report_checks -path_delay min -to [get_pins u1/A1] -digits 4
puts "== end hold at u1/A1"
report_check_types -max_delay -min_delay -min_pulse_width -digits 4
report_tns
report_wns
proc slack_line {item kind args} {  ;# one line a path group (flows/sta_planted.py takes the least)
  set ps [find_timing_paths -path_delay $kind {*}$args -group_path_count 1 -endpoint_path_count 1]
  if {$ps eq ""} { puts "== sta_tadl: slack $item none -" }
  foreach p $ps {
    puts "== sta_tadl: slack $item [format %.6f [get_property $p slack]] [get_full_name [get_property $p endpoint]]"
  }
}
slack_line "setup u1->u2" max -from [get_pins u1/CLK] -to [get_pins u2/A1]
slack_line "hold u1->u2" min -from [get_pins u1/CLK] -to [get_pins u2/A1]
slack_line "hold u1/A1" min -to [get_pins u1/A1]
foreach {kind k} {setup max hold min} {
  set v {}
  foreach p [find_timing_paths -path_delay $k -slack_max 0 -group_path_count 100000 -endpoint_path_count 1] {
    if {[get_property $p slack] < 0} { lappend v [get_full_name [get_property $p endpoint]] }
  }
  puts [string trimright "== sta_tadl: violators $kind [llength $v] [join $v]"]
}
