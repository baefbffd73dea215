* Limiting post-amplifier stage: resistor-loaded NMOS pair
.subckt rx_la_stage vdd vss inp inn outp outn nb

* loads
XRLP vdd outp vss sky130_fd_pr__res_high_po_2p85 L=3.2 mult=1 $ 510 ohm, 0.4 mA keeps the limited swing under 500 mVppd at slow
XRLN vdd outn vss sky130_fd_pr__res_high_po_2p85 L=3.2 mult=1 $ matches XRLP

* input pair
XM1 outn inp s vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9 $ 10 um for a gain near 1.15 with little input load
XM2 outp inn s vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9 $ matches XM1

* tail
XMT s nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 $ 8 x 50 uA from nb

* outputs
CWP outp vss 5f $ wire load
CWN outn vss 5f $ wire load
.ends rx_la_stage
