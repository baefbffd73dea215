# Netgen: extracted layout against the flow's powered netlist and the standard cells
set dir $::env(LVS_DIR)
set cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set setup $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

set layout [readnet spice $dir/rx_core.spice]
set source [readnet spice $cells]
readnet verilog $dir/rx_core_powered.v $source

lvs "$layout rx_core" "$source rx_core" $setup $dir/lvs.rpt -json
