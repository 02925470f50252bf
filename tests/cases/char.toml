# Characterization set-up: the corners characterized (each corner's
# models, VDD and temperature are in spec.toml) and NLDM table indexes.
liberty_corners = ["tt", "slow"]

[tables]
# Input transition (20-80 %, ns) and output load (pF), 7 x 7.
slews_ns = [0.01, 0.03, 0.08, 0.15, 0.3, 0.6, 1.2]
loads_pf = [0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2]
# Values are written with this many significant digits, so a re-run gives
# the same file.
digits = 3

[clocked]
# TADL gates (precharged high while CLK is low, evaluated on its rising edge)
# and the SDL latches. The characterization clock is the every-vector
# bench's (flows/tadl/vectors.py): 4 ns, 50 % duty.
period_ns = 4.0
# CLK transition (20-80 %, ns) x output load (pF) of the CLK->H/HB tables,
# 5 x 5: the outputs drive one SDL latch, not a routed net.
slews_ns = [0.01, 0.03, 0.08, 0.3, 1.2]
loads_pf = [0.001, 0.003, 0.008, 0.02, 0.05]
# Data and CLK slew, and the load on both outputs, of the scalar values
# (set-up, hold, pulse widths, leakage states, datasheet delays); 3 fF is
# about one SDL_N input.
nominal_slew_ns = 0.08
nominal_load_pf = 0.003
# The latest input arrival characterized: every data input's edge has
# ended this long before the CLK rise begins. The CLK->output evaluation
# tables hold the slowest of the evaluation histories screened with the
# inputs arriving at the CLK fall and at this point (see
# src/charz/history.rs), and every setup_rising is at least this arrival
# (50 % to 50 %: this plus half of each edge). With 0.25 ns NAND7_PHS1
# evaluates 1111110 after 0111111 wrong at tt (HB shares its charge with
# the tree's discharged nodes and loses the race;
# docs/characterization.md).
late_arrival_ns = 0.5
# Set-up / hold search: the data edge's 50 % point this far before / after
# the CLK rise's 50 % point. A search brackets the pass/fail boundary to
# `resolution_ns` (the first input by bisection of the range, the next from
# the previous input's result). Both ranges end / start a whole high phase
# from the edge (a data edge at the CLK fall cannot be evaluated).
setup_range_ns = [-2.0, 0.5]
hold_range_ns = [-0.5, 2.0]
resolution_ns = 0.01
# Falling-edge hold search (TADL and domino gates): the data edge's 50 %
# point this far after the CLK fall's 50 % point (negative: before the
# fall, inside the high phase); a point passing at the range start gets
# the range start.
hold_falling_range_ns = [-1.0, 1.0]
# Tables over CLK transition (index_1) x data transition (index_2), 20-80 %,
# ns; two points each to keep CI short. The hold falls with either slew,
# more steeply at small CLK slews and at large data slews (NAND3_PHS1 A1 at
# tt over 0.01 / 0.08 / 1.2 ns: -0.15 / -0.21 / -0.81 ns along the CLK axis,
# -0.18 / -0.21 / -0.93 ns along the data axis), so interpolation and
# extrapolation from these points mostly err on the large (safe) side;
# every input is also searched at the nominal slews and its table raised
# where it would be lower there.
hold_falling_clk_slews_ns = [0.01, 1.2]
hold_falling_data_slews_ns = [0.08, 1.2]
