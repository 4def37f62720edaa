# ============================================================================
# sequencer.sdc   80 MHz row sequencer constraints
# ============================================================================

create_clock -name clk -period 12.5 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# rst_n is released away from a clock edge by the system, and the phase
# lines go to the column's line drivers
set_input_delay  2.0 -clock clk [get_ports rst_n]
set_output_delay 2.0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [get_ports rst_n]
