# Pointer logic constraints

current_design delay_control

# CKL from the clock ring, 50 MHz
create_clock -name ckl -period 20.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks ckl]
set_clock_transition 0.15 [get_clocks ckl]

# Host inputs settle within 5 ns of the edge and may move right after it.
# DELAY and RSTN are quasi-static, so this window is generous.
set inputs [get_ports {rst_n delay[*]}]
set_input_delay -clock ckl -max 5.0 $inputs
set_input_delay -clock ckl -min 0.0 $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs

# Waive the removal check on RSTN. It is released while CKL is stopped, and two flops
# resynchronise it, so hold buffers on it would buy nothing.
set_false_path -hold -from [get_ports rst_n]

# Row latches sample from 5 ns after the edge, so clock-to-output over 5 ns must fail
set outputs [all_outputs]
set_output_delay -clock ckl -max 15.0 $outputs
set_output_delay -clock ckl -min 0.0 $outputs

# Load each output with a row latch gate and its wire
set_load 0.02 $outputs

# Derate early and late paths by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
