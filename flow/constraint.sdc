# Sinc3 decimator constraints

current_design sinc3

# Modulator clock, fs = 256 kHz
set clk_period 3906
create_clock -name clk -period $clk_period [get_ports clk]

# Drive and load at the ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.01 [all_outputs]

# Port budgets of a fifth of the period, from the mean clock arrival at the registers
# rst_n takes the same budget, so that its release is checked for recovery and removal.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set budget [expr {0.2 * $clk_period}]
set_input_delay {*}$outside -max $budget $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max $budget [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
