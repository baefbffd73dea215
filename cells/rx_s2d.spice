* Single-to-differential converter: TIA output against its own low-pass copy
.subckt rx_s2d vdd vss in cal outp outn nb

* low-pass copy of in
XRC in copy vss sky130_fd_pr__res_xhigh_po_0p35 L=54 mult=1 $ 400 kohm with 6.6 pF gives tau near 2.6 us
XCC vss copy vss vss sky130_fd_pr__nfet_01v8 L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 $ 6.6 pF MOS capacitor, inverted from 0.8 V up

* cal select
XINVN calb cal vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter for calb
XINVP calb cal vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 $ twice the NMOS for a balanced edge

* local low-saturation bias
XMBN pb nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 uA from nb
XMBP pb pb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS diode for the 50 uA
XMBQ nl pb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirrors 50 uA into XMBD
XMBD nl nl vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 $ 3 uA/um, tails saturate near 0.17 V so a 0.8 V input still fits

* tail steering
* Only bias passes these switches. Each pair's tail gates see either nl or vss, so one pair runs at a time.
XGAN nl calb na vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes nl to the signal pair's tails when cal = 0
XGAP nl cal na vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the gate conducting where the NMOS body effect bites at ss
XGAD na cal vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the signal pair's tails off in cal
XGBN nl cal nc vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes nl to the copy pair's tails when cal = 1
XGBP nl calb nc vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XGAP
XGBD nc calb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the copy pair's tails off in operation

* signal pair, in against copy
XM1 outn in sp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=4 ad=1.16 as=1.16 pd=18.32 ps=18.32 $ the only gate on in, LVT for headroom at a 0.8 V input over the tail, 16 um for gain at 0.25 mA
XM2 outp copy sn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=4 ad=1.16 as=1.16 pd=18.32 ps=18.32 $ matches XM1
XRS sp sn vss sky130_fd_pr__res_high_po_1p41 L=1.7 mult=1 $ 670 ohm, linear over +-125 mV with gain near 1.2
XMT1 sp na vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=10 $ 250 uA, 5 x XMBD
XMT2 sn na vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=10 $ matches XMT1

* copy pair, copy against copy
XM3 outn copy cp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=4 ad=1.16 as=1.16 pd=18.32 ps=18.32 $ same size and current as XM1, so the outputs keep their level in cal
XM4 outp copy cn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=4 ad=1.16 as=1.16 pd=18.32 ps=18.32 $ matches XM3
XRSC cp cn vss sky130_fd_pr__res_high_po_1p41 L=1.7 mult=1 $ matches XRS
XMT3 cp nc vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=10 $ matches XMT1
XMT4 cn nc vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=10 $ matches XMT1

* loads
XRLP vdd outp vss sky130_fd_pr__res_high_po_2p85 L=5.8 mult=1 $ 800 ohm, 0.2 V drop puts the output CM near 1.6 V for the LA pair
XRLN vdd outn vss sky130_fd_pr__res_high_po_2p85 L=5.8 mult=1 $ matches XRLP

* outputs
CWP outp vss 5f $ wire load
CWN outn vss 5f $ wire load
.ends rx_s2d
