# ----------------------------------------------------------------------------
# constraint.sdc    test_ctrl timing, 20 ns tester clock
# ----------------------------------------------------------------------------

current_design test_ctrl

# tester clock
set period 20.0
create_clock -name clk -period $period [get_ports clk]
# Tester jitter moves only the next edge, so hold keeps a small margin.
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# on-chip variation, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# reset, from the tester on the same clock
set_input_delay [expr 0.2 * $period] -clock clk [get_ports rst_n]

# step and test_en go only into two-stage synchronisers, so they keep a
# bound of one period and no hold check
set_max_delay $period -ignore_clock_latency -from [get_ports {step test_en}]
set_false_path -hold -from [get_ports {step test_en}]

# test mux and detector controls
set_output_delay [expr 0.2 * $period] -clock clk [all_outputs]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
