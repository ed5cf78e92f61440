# sequencer: 200 MHz, ports against on-chip registers on the same clock
create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# 5 percent on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set inputs [get_ports {capture test toggle hold_count[*]}]
set shifter_outputs [get_ports {wsel[*] rsel[*] pre rst tsel}]
set logic_outputs [get_ports {hdr valid busy}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk reset_n capture test toggle hold_count[*]}]

# Each shifter input is roughly 130 fF of gate with overlaps (its input inverter, the 20 um
# pull-down and the turn-on clear), and the line to the shifter row adds up to about 50 fF.
set_load 0.20 $shifter_outputs
set_load 0.02 $logic_outputs

# The shifter benches drive each input from sg13g2_buf_2, whose edge into that gate is about
# 0.4 ns in the slow Liberty, so the sequencer's own edges are held to 0.5 ns. The limit is
# set on the design, because the resizer did not repair one set on the output ports alone.
set_max_transition 0.5 [current_design]

# port budgets from the registers' mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 1.5 $inputs
set_input_delay {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 1.5 [concat $shifter_outputs $logic_outputs]
set_output_delay {*}$outside -min 0.0 [concat $shifter_outputs $logic_outputs]

# reset_n is asserted asynchronously and released through the two-flop synchroniser, so it
# has no hold or removal check. A bound on its delay to the synchroniser keeps recovery timed.
set_false_path -hold -from [get_ports reset_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports reset_n]
