# ermhold_seq at 1 MHz
current_design ermhold_seq

set period 1000.0
create_clock -name clk -period $period [get_ports clk]

# Inputs and outputs
# en and rst_n are asynchronous, and 20% of the period bounds their recovery and removal paths.
# The clock generator latches run at the falling clk edge, so every output is given half a period.
set_input_delay [expr {0.2 * $period}] -clock clk [get_ports {en rst_n}]
set_output_delay [expr {0.5 * $period}] -clock clk [get_ports {run init valid}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {en rst_n}]
set_load 0.05 [get_ports {run init valid}]

# 5% derate on cells and nets, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
