# Magic: full DRC of the routed GDS
gds read $::env(DRC_GDS)
load rx_core
select top cell

drc style drc(full)
drc euclidean on
drc check
drc catchup
drc count total

foreach {rule boxes} [drc listall why] {
    puts "rule [llength $boxes] $rule"
}
quit -noprompt
