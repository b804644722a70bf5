current_design nikgam_seq

set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# 5% on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# pixel codes and outputs take a fifth of the period on each side
set_input_delay [expr {0.2 * $period}] -clock clk [get_ports code_in*]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]

# rst_n and test_mode are asynchronous and their release is absorbed by the synchroniser,
# so they keep a bound of half a period and no hold check
set_input_delay 0 -clock clk [get_ports {rst_n test_mode}]
set_max_delay [expr {0.5 * $period}] -ignore_clock_latency -from [get_ports {rst_n test_mode}]
set_false_path -hold -from [get_ports {rst_n test_mode}]
