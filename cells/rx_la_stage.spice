* Limiting post-amplifier stage: resistor-loaded NMOS pair, tail set by a replica of the load
.subckt rx_la_stage vdd vss inp inn outp outn nb

* loads
XRLP vdd outp vss sky130_fd_pr__res_high_po_2p85 L=3.2 mult=1 $ 510 ohm, limited swing 2 x tail x load near 480 mVppd
XRLN vdd outn vss sky130_fd_pr__res_high_po_2p85 L=3.2 mult=1 $ matches XRLP

* input pair
XM1 outn inp s vss sky130_fd_pr__nfet_01v8 L=0.15 W=9 nf=2 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 9 um: gain near 1.15 a stage, keeps the S2D output pole above 3 GHz
XM2 outp inn s vss sky130_fd_pr__nfet_01v8 L=0.15 W=9 nf=2 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ matches XM1

* tail
XMT s g vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 $ 8 x the replica current, about 0.47 mA at tt

* swing reference
XRD1 vdd vr vss sky130_fd_pr__res_xhigh_po_0p35 L=80 mult=1 $ 590 kohm, brings a vdd share of about 50 mV to vr
XRD2 vr vss vss sky130_fd_pr__res_xhigh_po_0p35 L=2.2 mult=1 $ 17 kohm, turns the fixed current of XMX into about 70 mV
XMX vr pbn vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA from the bias line: a share that follows the resistor corner

* load replica
XRR1 y y1 vss sky130_fd_pr__res_high_po_2p85 L=3.2 mult=1 $ copy of the load, four in series
XRR2 y1 y2 vss sky130_fd_pr__res_high_po_2p85 L=3.2 mult=1 $ copy of the load
XRR3 y2 y3 vss sky130_fd_pr__res_high_po_2p85 L=3.2 mult=1 $ copy of the load
XRR4 y3 vss vss sky130_fd_pr__res_high_po_2p85 L=3.2 mult=1 $ copy of the load
XMP1 y ob vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ forces vr across the replica, about 60 uA
XMP2 g ob vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same current into the tail diode
XMD g g vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one tail unit as a diode

* error amplifier
XMBN pbn nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 10 uA from nb
XMBP pbn pbn vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS diode for the 10 uA
XMET et pbn vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA tail
XME1 ob vr et vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS inputs for a 0.12 V input level; 16 um2 for about 1.5 mV offset
XME2 ed y et vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XME1
XME3 ob ed vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load, long for matching
XME4 ed ed vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XME3
XCC ob vdd sky130_fd_pr__cap_mim_m3_1 W=15 L=15 $ 0.45 pF, dominant pole of the replica loop

* outputs
CWP outp vss 5f $ wire load
CWN outn vss 5f $ wire load
.ends rx_la_stage
