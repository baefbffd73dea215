* Bench fixtures: photodiode network, quarter-phase clocks, reference current

* Photodiode: the photocurrent pushed into iph comes out at in.
* A 1 ohm sense turns it into a volt per ampere, a one-pole RC gives the transit-time roll-off
* (fp = 0.8133 GHz, -4.0 dB at 1 GHz), and a unit transconductor drives the junction node.
* Both 1 ohm resistors are modelling aids, so they carry no thermal noise.
.subckt pd_model iph in vss
Rsense iph vss 1 noisy=0
Gtransit vss tt iph vss 1
Rtransit tt vss 1 noisy=0
Ctransit tt vss {1/(2*3.141592653589793*0.8133e9)}
Gjunction vss junction tt vss 1
Cjunction junction vss 0.25p
Rseries junction wire 10
Lbond wire in 1n
Cpad in vss 0.15p
.ends pd_model

* Quarter phases of 1 GHz: 0 to vdd trapezoids, 50 ps 10-90 % edges (62.5 ps ramps), each through 50 ohm.
* ck0 rises at t = tck0.
.subckt clk_quad ck0 ck90 ck180 ck270 vss tck0=0.2n
Vck0 s0 vss PULSE(0 {vdd} {tck0} 62.5p 62.5p 437.5p 1n)
Vck90 s90 vss PULSE(0 {vdd} {tck0+250p} 62.5p 62.5p 437.5p 1n)
Vck180 s180 vss PULSE(0 {vdd} {tck0+500p} 62.5p 62.5p 437.5p 1n)
Vck270 s270 vss PULSE(0 {vdd} {tck0+750p} 62.5p 62.5p 437.5p 1n)
Rck0 s0 ck0 50
Rck90 s90 ck90 50
Rck180 s180 ck180 50
Rck270 s270 ck270 50
.ends clk_quad

* Reference: 50 uA into iref from a source with 1 Mohm in parallel
.subckt iref_source iref vss
Iref vss iref 50u
Rpar iref vss 1Meg
.ends iref_source
