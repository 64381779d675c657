# Sequencer timing constraints

current_design gavot_seq

create_clock -name clk -period 40.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_input_transition 0.5 [all_inputs]

# en and the bias good each go through two synchroniser flops, and rst_n only sets the power-up state
set_false_path -from [get_ports {en_1v8 bias_good_1v8 rst_n}]

# outputs drive level shifters and switch gates
set_output_delay 8.0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# 5 % on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
