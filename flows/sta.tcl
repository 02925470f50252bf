# OpenSTA: read a branchsense Liberty and a netlist of our cells, time every
# input-to-output path against a virtual clock and report the worst one.
# env: LIB, NETLIST, TOP
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_load 0.005 [all_outputs]
report_checks -path_delay max -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -digits 4
