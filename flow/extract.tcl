# Magic: extract the routed GDS for LVS
set gds $::env(LVS_GDS)
set out $::env(LVS_DIR)

gds read $gds
load rx_core
select top cell

extract do local
extract no all
extract all

ext2spice lvs
ext2spice -o $out/rx_core.spice
quit -noprompt
