# OpenSTA on two clocked TADL stages (tests/cases/sta_tadl.v): the TADL
# gates launch (CLK->H/HB rising_edge arcs) and capture (setup_rising /
# hold_rising / hold_falling on their data inputs); the SDL_N latches are
# timed through (H/HB->Q/QB arcs). env: LIB (one branchsense Liberty),
# NETLIST (default tests/cases/sta_tadl.v), PERIOD (ns, default 4: the
# characterization clock), A_DELAY (ns, default 0.3: u1's inputs a1..a3
# change this long after the CLK fall; negative: before it, in the high
# phase). OpenSTA checks a falling-edge hold against the CLK fall at or
# before the edge the data is launched from, so a change referenced to the
# fall and placed in the high phase (A_DELAY < 0) is a hold violation.
set netlist [expr {[info exists ::env(NETLIST)] ? $::env(NETLIST) : "tests/cases/sta_tadl.v"}]
set period [expr {[info exists ::env(PERIOD)] ? $::env(PERIOD) : 4.0}]
set a_delay [expr {[info exists ::env(A_DELAY)] ? $::env(A_DELAY) : 0.3}]
read_liberty $::env(LIB)
read_verilog $netlist
link_design sta_tadl
create_clock -name clk -period $period [get_ports clk]
set_clock_transition 0.08 [get_clocks clk]
set_propagated_clock [get_clocks clk]
set_input_transition 0.08 [all_inputs]
# Each stage's inputs come from a stage evaluated on the other phase: u1's
# launched at the CLK fall, u2's (beside l1's Q) at the CLK rise.
set_input_delay $a_delay -clock clk -clock_fall [get_ports {a1 a2 a3}]
set_input_delay 0.3 -clock clk [get_ports {b2 b3}]
set_output_delay 0.5 -clock clk [all_outputs]
set_load 0.005 [all_outputs]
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
