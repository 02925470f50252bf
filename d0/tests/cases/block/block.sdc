# Constraints of the every-cell block (flows/pnr/run.sh hands them to
# `make block` as SDC=). Two parts that share no path:
# - the clocked section on pclk, 4 ns (the characterization clock): pa and
#   xa change while pclk is low (the gates precharge), a quarter period
#   after its fall; its outputs (H/HB through BUF_1, latch Q/QB, domino Y)
#   are captured at the rising edge, as make block's defaults do;
# - the buffer and inverter chains (d, e -> q, r), the CLKBUF tree
#   (clk -> ck) and the ties: input to output against a virtual 10 ns clock
#   (these chains are up to 13 stages, about 2 ns at slow).
create_clock -name pclk -period 4 [get_ports pclk]
set_clock_transition 0.08 [get_clocks pclk]
create_clock -name vclk -period 10
set_clock_groups -asynchronous -group pclk -group vclk
set_input_delay 1 -clock pclk -clock_fall [get_ports {pa[*] xa[*]}]
set_output_delay 0 -clock pclk [get_ports {ph[*] phb[*] pq[*] pqb[*] py[*] pp ppb xh[*] xhb[*] xq[*] xqb[*]}]
set_input_delay 0 -clock vclk [get_ports {clk d[*] e[*]}]
set_output_delay 0 -clock vclk [get_ports {ck[*] q[*] r[*] t_hi t_lo t_hin t_lob}]
set_input_transition 0.08 [all_inputs]
set_load 0.005 [all_outputs]
