* StrongARM slicer with resistor-ladder threshold DAC and NAND SR latch. The DAC's common mode sits at the input's
* (the LA's vdd - 0.12 V), so the trim pair works at the input pair's gate-source voltage and its step is a width ratio.
.subckt rx_slicer vdd vss inp inn clk code6 code5 code4 code3 code2 code1 code0 q qb lsb=1m

* StrongARM core
XMT tail clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tail switch: drains the common source within ~20 ps of the clock edge
XM1 xn inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ LVT for gm at 1.25 V CM and 1.71 V supply; W*L = 1.2 um2 puts the pair at 21 mV 3 sigma
XM2 xp inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XM1
XM1T xn dacn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W={lsb*2300} nf=1 ad={0.29*lsb*2300} as={0.29*lsb*2300} pd={2*(lsb*2300+0.29)} ps={2*(lsb*2300+0.29)} $ trim pair, gates at the input pair's common mode, so the step is the DAC's 3.5 mV a code times W / 8 um: 2.3 um and 11.5 um for 1 and 5 mV at slow, 85 C, the lowest
XM2T xp dacp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W={lsb*2300} nf=1 ad={0.29*lsb*2300} as={0.29*lsb*2300} pd={2*(lsb*2300+0.29)} ps={2*(lsb*2300+0.29)} $ matches XM1T
XM3 outn outp xn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ LVT latch NMOS: regeneration at the slow corner, decision 240 -> 221 ps
XM4 outp outn xp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XM3
XM5 outn outp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch PMOS: restores the losing side to vdd
XM6 outp outn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XM5
XMR1 outn clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ reset: out to vdd well within the 500 ps low phase at slow
XMR2 outp clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches XMR1
XMR3 xn clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets the pair drains against the tail charging through the pair
XMR4 xp clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMR3
XME1 xn clk xp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equaliser: without it the last decision left 11 mV on xn - xp at slow
XME2 outn clk outp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ equaliser for the out nodes

* output buffers
XMI1 an outn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ first buffer keeps the SR latch's state off out, which else gave 8 mV hysteresis
XMI2 an outn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ strong pull-up for a fast rising an
XMI3 ap outp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ matches XMI1
XMI4 ap outp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches XMI2
XMI5 bn an vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second buffer drives the 4 um set PMOS
XMI6 bn an vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS
XMI7 bp ap vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMI5
XMI8 bp ap vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMI6

* NAND SR latch
XMS1 q bn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ set: raises q into the flip-flop and wire (~15 fF) in ~25 ps at slow
XMS2 q qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ hold; small so XMA1 wins it quickly
XMS3 q qb sn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair, hold and slow reset of q
XMS4 sn bn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair
XMS5 qb bp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror of XMS1
XMS6 qb q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirror of XMS2
XMS7 qb q rn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mirror of XMS3
XMS8 rn bp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mirror of XMS4
XMA1 q ap vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast reset of q one buffer after outp falls, so q falls as fast as it rises
XMA2 qb an vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of XMA1

* code buffers
XMBN6 cb6 code6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size: ~2 kohm, ~1 % of a 170 kohm leg
XMBP6 cb6 code6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for a like on-resistance
XMAN6 ca6 cb6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMBN6, so both ladders see equal drivers
XMAP6 ca6 cb6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMBP6
XMBN5 cb5 code5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMBN6
XMBP5 cb5 code5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMBP6
XMAN5 ca5 cb5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMBN6
XMAP5 ca5 cb5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMBP6
XMBN4 cb4 code4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMBN6
XMBP4 cb4 code4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMBP6
XMAN4 ca4 cb4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMBN6
XMAP4 ca4 cb4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMBP6
XMBN3 cb3 code3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMBN6
XMBP3 cb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMBP6
XMAN3 ca3 cb3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMBN6
XMAP3 ca3 cb3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMBP6
XMBN2 cb2 code2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMBN6
XMBP2 cb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMBP6
XMAN2 ca2 cb2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMBN6
XMAP2 ca2 cb2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMBP6
XMBN1 cb1 code1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMBN6
XMBP1 cb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMBP6
XMAN1 ca1 cb1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMBN6
XMAP1 ca1 cb1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMBP6
XMBN0 cb0 code0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMBN6
XMBP0 cb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMBP6
XMAN0 ca0 cb0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMBN6
XMAP0 ca0 cb0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMBP6

* ladder p, code
XRPT p0 vss vss sky130_fd_pr__res_xhigh_po_0p69 l=54 $ 2R of ~170 kohm: the DAC draws 16 uA; 0.69 um wide for 0.8 % matching
XRPL0 ca0 p0 vss sky130_fd_pr__res_xhigh_po_0p69 l=54 $ 2R leg
XRPL1 ca1 p1 vss sky130_fd_pr__res_xhigh_po_0p69 l=54 $ 2R leg
XRPL2 ca2 p2 vss sky130_fd_pr__res_xhigh_po_0p69 l=54 $ 2R leg
XRPL3 ca3 p3 vss sky130_fd_pr__res_xhigh_po_0p69 l=54 $ 2R leg
XRPL4 ca4 p4 vss sky130_fd_pr__res_xhigh_po_0p69 l=54 $ 2R leg
XRPL5 ca5 p5 vss sky130_fd_pr__res_xhigh_po_0p69 l=54 $ 2R leg
XRPL6 ca6 dacp vss sky130_fd_pr__res_xhigh_po_0p69 l=54 $ 2R leg
XRPS0 p0 p1 vss sky130_fd_pr__res_xhigh_po_0p69 l=27 $ R, half the length of 2R
XRPS1 p1 p2 vss sky130_fd_pr__res_xhigh_po_0p69 l=27 $ R
XRPS2 p2 p3 vss sky130_fd_pr__res_xhigh_po_0p69 l=27 $ R
XRPS3 p3 p4 vss sky130_fd_pr__res_xhigh_po_0p69 l=27 $ R
XRPS4 p4 p5 vss sky130_fd_pr__res_xhigh_po_0p69 l=27 $ R
XRPS5 p5 dacp vss sky130_fd_pr__res_xhigh_po_0p69 l=27 $ R

* ladder n, complement
XRNT n0 vdd vss sky130_fd_pr__res_xhigh_po_0p69 l=54 $ 2R to vdd, so dacp - dacn is zero at code 64
XRNL0 cb0 n0 vss sky130_fd_pr__res_xhigh_po_0p69 l=54 $ 2R leg
XRNL1 cb1 n1 vss sky130_fd_pr__res_xhigh_po_0p69 l=54 $ 2R leg
XRNL2 cb2 n2 vss sky130_fd_pr__res_xhigh_po_0p69 l=54 $ 2R leg
XRNL3 cb3 n3 vss sky130_fd_pr__res_xhigh_po_0p69 l=54 $ 2R leg
XRNL4 cb4 n4 vss sky130_fd_pr__res_xhigh_po_0p69 l=54 $ 2R leg
XRNL5 cb5 n5 vss sky130_fd_pr__res_xhigh_po_0p69 l=54 $ 2R leg
XRNL6 cb6 dacn vss sky130_fd_pr__res_xhigh_po_0p69 l=54 $ 2R leg
XRNS0 n0 n1 vss sky130_fd_pr__res_xhigh_po_0p69 l=27 $ R, half the length of 2R
XRNS1 n1 n2 vss sky130_fd_pr__res_xhigh_po_0p69 l=27 $ R
XRNS2 n2 n3 vss sky130_fd_pr__res_xhigh_po_0p69 l=27 $ R
XRNS3 n3 n4 vss sky130_fd_pr__res_xhigh_po_0p69 l=27 $ R
XRNS4 n4 n5 vss sky130_fd_pr__res_xhigh_po_0p69 l=27 $ R
XRNS5 n5 dacn vss sky130_fd_pr__res_xhigh_po_0p69 l=27 $ R

* common-mode lift and hold
XRUP dacp vdd vss sky130_fd_pr__res_xhigh_po_0p69 l=4.1 $ about R/7 with its heads: an eighth of the ladder's swing, CM at vdd - 0.12 V, the LA's output CM
XRUN dacn vdd vss sky130_fd_pr__res_xhigh_po_0p69 l=4.1 $ as XRUP
XCP dacp vss sky130_fd_pr__cap_mim_m3_1 W=6 L=6 mult=1 $ ~75 fF holds dacp against kickback; tau ~0.8 ns with the ladder R and pull-up in parallel
XCN dacn vss sky130_fd_pr__cap_mim_m3_1 W=6 L=6 mult=1 $ as XCP

* wire loads
CWIP inp vss 5f $ wire load
CWIN inn vss 5f $ wire load
CWCK clk vss 10f $ wire load
CWQ q vss 5f $ wire load
CWQB qb vss 5f $ wire load
CWC6 code6 vss 2f $ wire load
CWC5 code5 vss 2f $ wire load
CWC4 code4 vss 2f $ wire load
CWC3 code3 vss 2f $ wire load
CWC2 code2 vss 2f $ wire load
CWC1 code1 vss 2f $ wire load
CWC0 code0 vss 2f $ wire load
.ends rx_slicer
