* CML to CMOS: AC-coupled self-biased inverters on both inputs, cross-coupled midway
.subckt rx_c2c vdd vss inp inn out

* input coupling
XCP inp ap sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, 10x the inverter input
XCN inn an sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, 10x the inverter input
XRP ap xp vss sky130_fd_pr__res_xhigh_po_0p35 l=8.5 $ 50 kohm, biases the inverter at its trip point
XRN an xn vss sky130_fd_pr__res_xhigh_po_0p35 l=8.5 $ 50 kohm, biases the inverter at its trip point

* self-biased inverters
XM1N xp ap vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the second stage in about 50 ps; idles at its trip point
XM1P xp ap vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x NMOS, trip point near mid-supply
XM2N xn an vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the second stage in about 50 ps; idles at its trip point
XM2P xn an vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x NMOS, trip point near mid-supply

* second stage
XM3N yp xp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ squares the first stage, fan-out 4 ahead
XM3P yp xp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x NMOS, the first stage's trip point
XM4N yn xn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ squares the first stage, fan-out 4 ahead
XM4P yn xn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x NMOS, the first stage's trip point

* cross-coupled pair
XM5N yn yp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ half the second stage: pulls each edge toward the other chain's
XM5P yn yp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2x NMOS
XM6N yp yn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ half the second stage: pulls each edge toward the other chain's
XM6P yp yn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2x NMOS

* third stage and its twin
XM7N zp yp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fan-out 3 into the driver
XM7P zp yp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 2.25x NMOS: sets the duty with the driver's ratio
XM8N zn yn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twin: loads yn like yp
XM8P zn yn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 2.25x NMOS: sets the duty with the driver's ratio

* output driver
XM9N out zp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ 110 fF in under 60 ps at slow
XM9P out zp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=34 nf=1 ad=9.86 as=9.86 pd=68.58 ps=68.58 $ 3.1x NMOS: rise as fast as fall into the load
CW1 out vss 30f $ wire load
.ends rx_c2c

