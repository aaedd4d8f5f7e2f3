current_design warlet_seq

set clk_period 125.0
set io_delay 31.25

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# en and clear go straight into synchronizers and rst_n is the asynchronous reset, but all three are timed
# against clk so that the flow keeps their wires short and recovery and removal are checked.
set_input_delay $io_delay -clock clk [get_ports {rst_n en clear}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n en clear}]
set_output_delay $io_delay -clock clk [get_ports {bias_en int_clr ready}]
set_load 0.05 [get_ports {bias_en int_clr ready}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
