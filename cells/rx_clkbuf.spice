* Quadrature clock buffer: two slow-edged CML stages for the interpolator inputs
.subckt rx_clkbuf vdd vss ck0 ck90 ck180 ck270 ip in qp qn nb

* I stage
XMI1 in ck0 ti vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, full-swing gate, low Vgs at the crossing
XMI2 ip ck180 ti vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, full-swing gate, low Vgs at the crossing
XMI0 ti nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=14 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 14 x 50 uA tail: 300 mVppd at slow with two interpolators and their wires
XRI1 vdd ip vss sky130_fd_pr__res_high_po_2p85 l=4.0 $ 600 ohm, 0.42 V step
XRI2 vdd in vss sky130_fd_pr__res_high_po_2p85 l=4.0 $ 600 ohm, 0.42 V step
XCI1 ip in sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ RC near 400 ps, triangle-like edges
XCI2 in ip sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ mirrored half, balanced plates
CWI1 ip vss 20f $ wire load
CWI2 in vss 20f $ wire load

* Q stage
XMQ1 qn ck90 tq vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, full-swing gate, low Vgs at the crossing
XMQ2 qp ck270 tq vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, full-swing gate, low Vgs at the crossing
XMQ0 tq nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=14 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 14 x 50 uA tail: 300 mVppd at slow with two interpolators and their wires
XRQ1 vdd qp vss sky130_fd_pr__res_high_po_2p85 l=4.0 $ 600 ohm, 0.42 V step
XRQ2 vdd qn vss sky130_fd_pr__res_high_po_2p85 l=4.0 $ 600 ohm, 0.42 V step
XCQ1 qp qn sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ RC near 400 ps, triangle-like edges
XCQ2 qn qp sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ mirrored half, balanced plates
CWQ1 qp vss 20f $ wire load
CWQ2 qn vss 20f $ wire load
.ends rx_clkbuf
