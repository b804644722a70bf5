###############################################################################
# Created by write_sdc
###############################################################################
current_design nikgam_seq
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 20.0000 [get_ports {clk}]
set_clock_uncertainty 0.2500 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {code_in[0]}]
set_input_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {code_in[1]}]
set_input_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {code_in[2]}]
set_input_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {code_in[3]}]
set_input_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {code_in[4]}]
set_input_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {code_in[5]}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -add_delay [get_ports {rst_n}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -add_delay [get_ports {test_mode}]
set_output_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {code[0]}]
set_output_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {code[1]}]
set_output_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {code[2]}]
set_output_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {code[3]}]
set_output_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {code[4]}]
set_output_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {code[5]}]
set_output_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {done}]
set_output_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {strobe}]
set_output_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {test_en}]
set_max_delay -ignore_clock_latency\
    -from [list [get_ports {rst_n}]\
           [get_ports {test_mode}]] 10.0000
set_false_path -hold\
    -from [list [get_ports {rst_n}]\
           [get_ports {test_mode}]]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {done}]
set_load -pin_load 0.0100 [get_ports {strobe}]
set_load -pin_load 0.0100 [get_ports {test_en}]
set_load -pin_load 0.0100 [get_ports {code[5]}]
set_load -pin_load 0.0100 [get_ports {code[4]}]
set_load -pin_load 0.0100 [get_ports {code[3]}]
set_load -pin_load 0.0100 [get_ports {code[2]}]
set_load -pin_load 0.0100 [get_ports {code[1]}]
set_load -pin_load 0.0100 [get_ports {code[0]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {test_mode}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {code_in[5]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {code_in[4]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {code_in[3]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {code_in[2]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {code_in[1]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {code_in[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
