# benstim_ctrl: one 1 MHz clock; every input and output is timed against it.
# Read by the flow at every step and by flow/sta.tcl at each corner.

set clk_period 1000
create_clock -name clk -period $clk_period [get_ports clk]
# clock jitter and the tree's spread between the corners' extractions
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on-chip variation on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs. The latest arrival is the budget the neighbours get; the earliest is
# when an input can first move after the edge, no sooner than a register and a
# level shifter (10 ns, 1% of the period), so the input registers' hold holds.
# cmp: each comparator is clocked by its cmpclk, a register output, and
#      decides within half a cycle; it is sampled at the next edge.
set_input_delay -clock clk -max [expr {0.5 * $clk_period}] [get_ports {cmp[*]}]
set_input_delay -clock clk -min [expr {0.01 * $clk_period}] [get_ports {cmp[*]}]
# rst_n: asynchronous assertion; its release is timed (recovery) as a
#        neighbour's register output, though a register that misses the
#        releasing edge costs one settle cycle at most.
# stim, recal: asynchronous, taken through two-register synchronisers; the
#        budget only keeps the wire to the first stage short.
# amp, fine: static across a stim edge and latched at it; timed as a
#        neighbour's register output.
set slow_inputs [get_ports {rst_n stim[*] recal amp[*] fine}]
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $slow_inputs
set_input_delay -clock clk -min [expr {0.01 * $clk_period}] $slow_inputs

# Outputs drive level shifters (20 ns at ss_cold) and then the DAC switches,
# which have the rest of the cycle to settle: 20% of the period outside. The
# status outputs (cal_done, busy, trim, frac, dropped, refused) get the same
# budget. Every output comes from a register, busy through a few gates, so the
# hold check asks only that none moves before the edge.
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# neighbours: a 4x buffer drives each input, and each output sees a level
# shifter's input and its wire
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]
