# clk250 word clock and the ports of rx_core
set period 4.0
create_clock -name clk250 -period $period [get_ports clk250]
set_clock_uncertainty 0.1 [get_clocks clk250]

# 5 % derate on every delay, both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Each DES4 changes q on the falling edge of clk250 and holds it for at least 3 ns of the 4, centred on the
# rising edge. The window is then open from 1.5 ns before to 1.5 ns after the rising edge the logic samples on,
# and the input register and the votes registered beside it must sample within it.
set des_inputs [get_ports {des_d0[*] des_d1[*] des_e[*]}]
set_input_delay -clock clk250 -max [expr {$period - 1.5}] $des_inputs
set_input_delay -clock clk250 -min 1.5 $des_inputs

# The register port comes from a clk250 register outside the block, next to it: it changes 0.2 ns after the
# edge at the earliest and is there 1.2 ns after it at slow. It is registered on entry, behind the hold buffers
# that the fast corner asks for.
set reg_inputs [get_ports {addr[*] wdata[*] we}]
set_input_delay -clock clk250 -max 1.2 $reg_inputs
set_input_delay -clock clk250 -min 0.2 $reg_inputs

# rst_n is asynchronous and only reaches rx_reset_sync, which releases it on clk250. Its assertion keeps a bound of
# one period and no hold check.
set_input_delay -clock clk250 0.0 [get_ports rst_n]
set_max_delay $period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Every output leaves a register, and each gets the budget of its receiver. The analog controls set DAC levels
# and the PI's current switches; the CDR and the calibration discard the beats around a change, so they need only
# arrive within the cycle. word changes on the edge where word_clk falls and the readout takes it when word_clk
# rises a cycle later, so the two need only arrive within the cycle. The status outputs and rdata are
# taken by clk250 logic outside, which gets 1 ns for its set-up and wiring.
set analog_outputs [get_ports {pi_th[*] pi_pol_i pi_pol_q trim_d0[*] trim_d1[*] lev_e[*] cal dcoc_fast}]
set word_outputs [get_ports {word[*] word_clk}]
set status_outputs [get_ports {locked status[*] err_count[*] rdata[*]}]
set_output_delay -clock clk250 -max 0.0 $analog_outputs
set_output_delay -clock clk250 -max 0.0 $word_outputs
set_output_delay -clock clk250 -max 1.0 $status_outputs
set_output_delay -clock clk250 -min 0.0 [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]
