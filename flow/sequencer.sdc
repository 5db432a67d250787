# Sequencer constraints, 10 MHz clock from the kit clock gate
current_design sequencer

create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__dlclkp_1 -pin GCLK [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports en]
set_load 0.03 [all_outputs]

# en is asynchronous to clk. Timed against the edge that first passes the
# clock gate, it may rise as late as 1 ns before that edge, the latest case in
# the logic bench (recovery). An edge reaches the flops only while en is high,
# so a rising en follows the last such edge by at least its low time, which
# must be half a period or more (removal).
set_input_delay -clock clk -max 99 [get_ports en]
set_input_delay -clock clk -min 50 [get_ports en]

# A falling en clears every flop while the clock gate stops the clock, and
# nothing samples the cleared state until en rises again. Only its falling
# edge is left untimed, so the rising edge keeps recovery and removal.
set_false_path -fall_from [get_ports en]

# The outputs enable analog blocks, and phases gates the clock with amp_en,
# so they must settle early in the high phase.
set_output_delay -clock clk -max 10 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# 5% on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
