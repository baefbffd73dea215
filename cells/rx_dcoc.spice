* Offset correction loop: low-pass of the LA output, preamplifier, pair sinking from stage 1
.subckt rx_dcoc vdd vss senp senn fbp fbn nb

* sense low-pass
XRFP senp fp vss sky130_fd_pr__res_xhigh_po_0p35 L=54 mult=1 $ 400 kohm with 3.3 pF, corner near 120 kHz
XRFN senn fn vss sky130_fd_pr__res_xhigh_po_0p35 L=54 mult=1 $ matches XRFP
XCFP vss fp vss vss sky130_fd_pr__nfet_01v8 L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.3 pF MOS capacitor, gate near 1.6 V
XCFN vss fn vss vss sky130_fd_pr__nfet_01v8 L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XCFP

* preamplifier
XMA1 pa fp ps vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA at 2.5 uA/um for gm/Id near 20
XMA2 pb fn ps vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMA1
XMAT ps nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 20 uA at the nb density
XRA1 vdd pa vss sky130_fd_pr__res_xhigh_po_0p35 L=6.8 mult=1 $ 50 kohm, gain near 10 and output CM near 1.3 V
XRA2 vdd pb vss sky130_fd_pr__res_xhigh_po_0p35 L=6.8 mult=1 $ matches XRA1
XCA1 vss pa vss vss sky130_fd_pr__nfet_01v8 L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.8 pF, pole near 4 MHz keeps preamp noise out of the band
XCA2 vss pb vss vss sky130_fd_pr__nfet_01v8 L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches XCA1

* correction pair
XMO1 fbp pb os vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9 $ 75 uA, gm near 1.1 mS for a loop gain near 8
XMO2 fbn pa os vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9 $ matches XMO1
XMOT os nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 $ 3 x 50 uA from nb

* feedback wires to stage 1
CWP fbp vss 5f $ wire load
CWN fbn vss 5f $ wire load
.ends rx_dcoc
