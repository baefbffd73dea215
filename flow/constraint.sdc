# clk250 word clock and the ports of rx_core
set period 4.0
create_clock -name clk250 -period $period [get_ports clk250]
set_clock_uncertainty 0.1 [get_clocks clk250]

# 5 % derate on every delay, both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Each DES4 changes q on the falling edge of clk250 and holds it for at least 3 ns of the 4, centred on the
# rising edge. The window is then open from 1.5 ns before to 1.5 ns after the rising edge the logic samples on.
set des_inputs [get_ports {des_d0[*] des_d1[*] des_e[*]}]
set_input_delay -clock clk250 -max [expr {$period - 1.5}] $des_inputs
set_input_delay -clock clk250 -min 1.5 $des_inputs

# register port, driven from clk250 logic outside the block
set reg_inputs [get_ports {addr[*] wdata[*] we}]
set_input_delay -clock clk250 -max 2.0 $reg_inputs
set_input_delay -clock clk250 -min 0.2 $reg_inputs

# rst_n is asynchronous and only reaches rx_reset_sync, which releases it on clk250. Its assertion keeps a bound of
# one period and no hold check.
set_input_delay -clock clk250 0.0 [get_ports rst_n]
set_max_delay $period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Every output leaves a register. The analog and the readout get the last quarter of the cycle, and no hold
# requirement.
set_output_delay -clock clk250 -max 1.0 [all_outputs]
set_output_delay -clock clk250 -min 0.0 [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]
