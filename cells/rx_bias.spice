* Bias: 50 uA reference mirrored to one NMOS gate line per block
.subckt rx_bias vdd vss iref nb_tia nb_s2d nb_la nb_dcoc nb_clk nb_pi

* reference diode and PMOS turn-around
XMref iref iref vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L=2 halves the copy error from the drain voltage difference
XMcopy pg iref vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 copy of iref into the PMOS diode
XMpd pg pg vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=2 m=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ two units of 25 uA; wide for headroom, L=2 for output resistance
Cpg pg vss 20f $ wire load

* PMOS copies, 25 uA each
XMp1 nb_tia pg vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ one unit: 25 uA
XMp2 nb_s2d pg vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ one unit: 25 uA
XMp3 nb_la pg vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ one unit: 25 uA
XMp4 nb_dcoc pg vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ one unit: 25 uA
XMp5 nb_clk pg vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ one unit: 25 uA
XMp6 nb_pi pg vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ one unit: 25 uA

* line diodes
XMn1 nb_tia nb_tia vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 uA in W=2: 12.5 uA/um
XMn2 nb_s2d nb_s2d vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 uA in W=2: 12.5 uA/um
XMn3 nb_la nb_la vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 uA in W=2: 12.5 uA/um
XMn4 nb_dcoc nb_dcoc vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 uA in W=2: 12.5 uA/um
XMn5 nb_clk nb_clk vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 uA in W=2: 12.5 uA/um
XMn6 nb_pi nb_pi vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 uA in W=2: 12.5 uA/um

* line wire loads
Ciref iref vss 20f $ wire load
Cnb1 nb_tia vss 30f $ wire load
Cnb2 nb_s2d vss 50f $ wire load
Cnb3 nb_la vss 50f $ wire load
Cnb4 nb_dcoc vss 50f $ wire load
Cnb5 nb_clk vss 50f $ wire load
Cnb6 nb_pi vss 50f $ wire load
.ends rx_bias
