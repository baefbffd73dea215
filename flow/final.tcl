# OpenROAD: the routed block with one library corner loaded
read_liberty $::env(STA_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_design_area
report_power -digits 6

if {[info exists ::env(POWERED_NETLIST)]} {
    write_verilog -include_pwr_gnd $::env(POWERED_NETLIST)
}
