# rx_tia layout: kit device generators, placed and wired by coordinates (um)

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# via centred at (x, y), with square pads on both metals wide enough for the one-sided enclosure rules
proc via {kind x y} {
    set contacts {via1 {0.26 metal1 0.32 metal2 0.32} via2 {0.28 metal2 0.4 metal3 0.5}
                  via3 {0.32 metal3 0.5 metal4 0.4}}
    lassign [dict get $contacts $kind] size lower lowerpad upper upperpad
    foreach {layer side} [list $lower $lowerpad $upper $upperpad $kind $size] {
        set h [expr {$side / 2.0}]
        rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# one device as its own cell, its origin at (x, y)
proc device {name kind params x y {orient 0}} {
    set cell rx_tia_[string tolower $name]
    load $cell -silent
    box values 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
    load rx_tia
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0
    identify $name
}

load rx_tia -silent

# devices, left to right: bias filter, sink, booster load, booster, input, feedback, load
# On M2 and M1 the generator's source side is our drain. viasrc -50 puts metal1 on the upper half of each drain
# only, which cuts its coupling to the full-length source straps; the lower half is carried by local interconnect.
device CF sky130_fd_pr__cap_mim_m3_1 {w 20 l 20} -31.0 8 h
device RF sky130_fd_pr__res_xhigh_po_0p35 {l 15} -18.6 8.5
device MS sky130_fd_pr__nfet_01v8 {w 3.7 l 1 nf 8 topc 1 botc 0 viagb 100} -11.15 -1.3
device R2 sky130_fd_pr__res_high_po_0p35 {l 3} -3.7 0
device M2 sky130_fd_pr__nfet_01v8 {w 10 l 0.15 nf 6 viagb 100 viasrc -50} 0 0
device M1 sky130_fd_pr__nfet_01v8 {w 8 l 0.15 nf 2 viagb 100 viasrc -50} 4 0
device M3 sky130_fd_pr__pfet_01v8 {w 1 l 0.15 nf 1 topc 1 botc 0 viagb 100} 7.2 -0.8
device R1 sky130_fd_pr__res_high_po_0p35 {l 1.5} 10.1 0

# tracks on metal2
rect metal2 -15.02 -1.15 7.55 -0.85   ;# in
rect metal2 4.0 0.85 10.25 1.15       ;# out
rect metal2 -3.85 1.85 3.2 2.15       ;# fb
rect metal2 -3.85 -2.35 10.25 -2.05   ;# vdd
rect metal2 -25.2 -3.15 1.59 -2.85    ;# vss

# sink: drains to in, sources to vss and its ring, gates to nbf
foreach k {-3 -1 1 3} { via via1 [expr {-11.15 + $k * 1.29}] -1.0 }
foreach k {-4 -2 0 2 4} {
    set x [expr {-11.15 + $k * 1.29}]
    via via1 $x -3.0
    rect metal1 [expr {$x - 0.115}] -3.865 [expr {$x + 0.115}] -3.2
}
rect metal1 -18.725 0.555 -6.155 0.785

# booster: drains to fb, sources to vss, gates top and bottom to in
foreach k {-2 0 2} { via via1 [expr {$k * 0.48}] 2.0 }
foreach k {-3 -1 1 3} { via via1 [expr {$k * 0.48}] -3.0 }
rect metal1 -0.865 5.16 2.33 5.39
rect metal1 -1.345 -5.39 2.33 -5.16
rect metal1 2.1 -5.39 2.33 5.39
via via1 2.215 -1.0

# input device: sources to in, drain to out, gates to fb
via via1 3.52 -1.0
via via1 4.48 -1.0
via via1 4.0 1.0
rect metal1 2.95 4.16 4.385 4.39
rect metal1 2.95 -4.39 3.905 -4.16
rect metal1 2.95 -4.39 3.18 4.39
via via1 3.065 2.0

# feedback device: drain to in, gate to out, source and well to vdd
via via1 7.42 -1.0
rect metal1 7.085 -0.275 7.315 1.15
via via1 7.2 1.0
rect metal1 6.865 -2.4 7.095 -1.48
via via1 6.98 -2.2

# guard rings of the booster and the input device strapped to vss
rect metal2 -1.6 -5.945 -1.3 -2.85
via via1 -1.45 -5.785
rect metal2 1.5 -3.15 4.55 -2.85
rect metal2 4.25 -4.945 4.55 -2.85
via via1 4.4 -4.785

# load resistors
via via1 10.1 1.0
via via1 10.1 -2.2
via via1 -3.7 2.0
via via1 -3.7 -2.2

# bias filter: RF to the sink gates, CF top plate up through a via stack, bottom plate to vss
via via1 -18.6 -0.5
via via2 -18.6 -0.5
via via3 -18.6 -0.5
rect metal4 -20.7 -0.7 -18.4 -0.3
rect metal3 -25.25 -3.25 -24.75 -2.1
via via2 -25.0 -3.0

# ports
set ports {vdd {metal2 9.0 -2.35 9.5 -2.05} vss {metal2 -5.0 -3.15 -4.5 -2.85}
           in {metal2 5.5 -1.15 6.0 -0.85} out {metal2 8.5 0.85 9.0 1.15}
           nb {metal1 -18.725 16.5 -18.475 17.5}}
set n 1
foreach {name where} $ports {
    lassign $where layer x1 y1 x2 y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $n
    incr n
}

# Write the GDS before the DRC check: once Magic has loaded its DRC CIF style, GDS output loses the resistor
# implants (RPM, URPM), and the resistors then extract as generic poly.
file mkdir build/layout
gds write build/layout/rx_tia.gds

select top cell
drc style drc(full)
drc check
drc catchup
puts "rx_tia: Magic DRC [drc list count total] errors"
foreach {why boxes} [drc listall why] { puts "  $why ([llength $boxes])" }

quit -noprompt
