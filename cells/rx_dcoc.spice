* Offset correction loop: low-pass of the LA output, two-stage preamplifier, pair sinking from stage 1
.subckt rx_dcoc vdd vss senp senn fbp fbn nb fast

* sense low-pass
XRFP senp fp vss sky130_fd_pr__res_xhigh_po_0p35 L=297 mult=1 $ 2.2 Mohm with 9.9 pF, pole near 7 kHz; loop gain near 14 puts the high-pass near 110 kHz
XRFN senn fn vss sky130_fd_pr__res_xhigh_po_0p35 L=297 mult=1 $ matches XRFP
XCFP vss cp vss vss sky130_fd_pr__nfet_01v8 L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=3 $ 9.9 pF MOS capacitor, gate near 1.6 V
XCFN vss cn vss vss sky130_fd_pr__nfet_01v8 L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=3 $ matches XCFP

* fast settle
* With fast = 1 a shunt brings the sense pole from 7 kHz to about 60 kHz, and a resistor in series with the
* capacitor puts a zero near 0.7 MHz that takes back the phase of the two preamplifier poles near 1.1 MHz.
* The series resistor carries no current once the loop has settled, so releasing fast shares no charge.
XINVN fastb fast vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter for fastb
XINVP fastb fast vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 $ twice the NMOS for a balanced edge
XRHP senp hp vss sky130_fd_pr__res_xhigh_po_0p35 L=37 mult=1 $ 275 kohm, the same poly as XRFP: with it, 245 kohm and a pole near 60 kHz
XRHN senn hn vss sky130_fd_pr__res_xhigh_po_0p35 L=37 mult=1 $ matches XRHP
XSHP hp fastb fp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS, since the sense nodes sit near 1.6 V; on the fp side, so its gate edge never reaches the slicer input
XSHN hn fastb fn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XSHP
XRZP fp cp vss sky130_fd_pr__res_high_po_0p35 L=23 mult=1 $ 23 kohm with 9.9 pF: zero near 0.7 MHz, the same poly as the preamplifier loads
XRZN fn cn vss sky130_fd_pr__res_high_po_0p35 L=23 mult=1 $ matches XRZP
XSZP fp fast cp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shorts XRZP in normal mode; 4 um keeps its zero above 20 MHz
XSZN fn fast cn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XSZP

* preamplifier, first stage
XMA1 pa fp ps vss sky130_fd_pr__nfet_01v8 L=2 W=40 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 80 um2 keeps flicker noise out of the loop band; weak inversion at 10 uA
XMA2 pb fn ps vss sky130_fd_pr__nfet_01v8 L=2 W=40 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XMA1
XMAT ps nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 20 uA at the nb density
XRA1 vdd pa vss sky130_fd_pr__res_high_po_0p35 L=60 mult=1 $ 60 kohm, gain near 10 and output CM near 1.2 V
XRA2 vdd pb vss sky130_fd_pr__res_high_po_0p35 L=60 mult=1 $ matches XRA1
XCA1 vss pa vss vss sky130_fd_pr__nfet_01v8 L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.3 pF, pole near 0.8 MHz
XCA2 vss pb vss vss sky130_fd_pr__nfet_01v8 L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XCA1

* preamplifier, second stage
XMB1 qa pa qs vss sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA near weak inversion
XMB2 qb pb qs vss sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMB1
XMBT qs nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 20 uA at the nb density
XRB1 vdd qa vss sky130_fd_pr__res_high_po_0p35 L=45 mult=1 $ 45 kohm, gain near 7 and output CM near 1.35 V for headroom at slow
XRB2 vdd qb vss sky130_fd_pr__res_high_po_0p35 L=45 mult=1 $ matches XRB1
XCB1 vss qa vss vss sky130_fd_pr__nfet_01v8 L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.3 pF, pole near 1 MHz
XCB2 vss qb vss vss sky130_fd_pr__nfet_01v8 L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XCB1

* correction pair
XMO1 fbp qa os vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long and narrow: gm near 0.3 mS for little wideband noise on stage 1
XMO2 fbn qb os vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMO1
XMOT os nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 150 uA: corrects up to +-75 mV at stage 1

* feedback wires to stage 1
CWP fbp vss 5f $ wire load
CWN fbn vss 5f $ wire load
.ends rx_dcoc
