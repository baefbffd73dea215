* Limiting post-amplifier stage: a narrow and a wide pair on one load. A replica loop holds the total tail
* current times R (the limited swing); a gain loop holds a half-size replica's gain by moving current into the wide pair.
.subckt rx_la_stage vdd vss inp inn outp outn nb

* loads
XRLP vdd outp vss sky130_fd_pr__res_high_po_2p85 L=3.2 mult=1 $ 510 ohm, limited swing 2 x tail x load near 480 mVppd
XRLN vdd outn vss sky130_fd_pr__res_high_po_2p85 L=3.2 mult=1 $ matches XRLP

* narrow pair
XMA1 outn inp sa vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74 $ 1.5 um fingers at up to 80 uA/um: low gm/Id, so this pair alone stays under the gain target when cold
XMA2 outp inn sa vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74 $ matches XMA1
XMTA sa ga vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 $ 8 units: the total set by the swing loop less the wide pair's share

* wide pair
XMB1 outn inp sb vss sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 $ near weak inversion: each uA moved here adds gain; 24 um keeps the stage near 6 GHz
XMB2 outp inn sb vss sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 $ matches XMB1
XMTB sb gb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 $ 8 units from the gain loop's diode XMDB

* swing reference
XRD1 vdd vr vss sky130_fd_pr__res_xhigh_po_0p35 L=80 mult=1 $ 590 kohm, brings a vdd share of about 50 mV to vr
XRD2 vr vss vss sky130_fd_pr__res_xhigh_po_0p35 L=2.2 mult=1 $ 17 kohm, turns the fixed current of XMX into about 70 mV
XMX vr pbn vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA from the bias line: a share that follows the resistor corner

* load replica, total tail current
XRR1 yr yr1 vss sky130_fd_pr__res_high_po_2p85 L=3.2 mult=1 $ copy of the load, four in series
XRR2 yr1 yr2 vss sky130_fd_pr__res_high_po_2p85 L=3.2 mult=1 $ copy of the load
XRR3 yr2 yr3 vss sky130_fd_pr__res_high_po_2p85 L=3.2 mult=1 $ copy of the load
XRR4 yr3 vss vss sky130_fd_pr__res_high_po_2p85 L=3.2 mult=1 $ copy of the load
XMP1 yr ob vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ forces vr across the replica, an eighth of the total tail
XMP2 ga ob vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ same eighth into node ga
XMSB ga gb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one wide-pair tail unit: takes its eighth out of ga
XMDA ga ga vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one narrow-pair tail unit as a diode, so the two tails add up to the replica's current

* swing error amplifier
XMBN pbn nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 10 uA from nb
XMBP pbn pbn vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS diode for the 10 uA
XMET et pbn vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA tail
XME1 ob vr et vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS inputs for a 0.12 V input level; 16 um2 for about 1.5 mV offset
XME2 ed yr et vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XME1
XME3 ob ed vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load, long for matching
XME4 ed ed vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XME3
XCC ob vdd sky130_fd_pr__cap_mim_m3_1 W=15 L=15 $ 0.45 pF, dominant pole of the swing loop

* gain replica, half size
XRA1 vdd ra vss sky130_fd_pr__res_high_po_2p85 L=3.2 mult=1 $ two loads in series for half the current
XRA2 ra rp vss sky130_fd_pr__res_high_po_2p85 L=3.2 mult=1 $ copy of the load
XRB1 vdd rb vss sky130_fd_pr__res_high_po_2p85 L=3.2 mult=1 $ copy of the load
XRB2 rb rn vss sky130_fd_pr__res_high_po_2p85 L=3.2 mult=1 $ copy of the load
XMRA1 rn ip ta vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ half of XMA1, same finger
XMRA2 rp in ta vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ matches XMRA1
XMRTA ta ga vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ half of XMTA
XMRB1 rn ip tb vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ half of XMB1; a half-size replica halves the offset that sets the gain error
XMRB2 rp in tb vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ matches XMRB1
XMRTB tb gb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ half of XMTB

* replica input: dv below the stage's input level
XRCM vdd ip vss sky130_fd_pr__res_high_po_0p35 L=12 mult=1 $ 12 kohm: ip near the stage's own input level
XR1_1 ip i1 vss sky130_fd_pr__res_high_po_0p35 L=0.5 mult=1 $ dv: 18 units at 6.5 uA, about 170 mV at tt
XR1_2 i1 i2 vss sky130_fd_pr__res_high_po_0p35 L=0.5 mult=1
XR1_3 i2 i3 vss sky130_fd_pr__res_high_po_0p35 L=0.5 mult=1
XR1_4 i3 i4 vss sky130_fd_pr__res_high_po_0p35 L=0.5 mult=1
XR1_5 i4 i5 vss sky130_fd_pr__res_high_po_0p35 L=0.5 mult=1
XR1_6 i5 i6 vss sky130_fd_pr__res_high_po_0p35 L=0.5 mult=1
XR1_7 i6 i7 vss sky130_fd_pr__res_high_po_0p35 L=0.5 mult=1
XR1_8 i7 i8 vss sky130_fd_pr__res_high_po_0p35 L=0.5 mult=1
XR1_9 i8 i9 vss sky130_fd_pr__res_high_po_0p35 L=0.5 mult=1
XR1_10 i9 i10 vss sky130_fd_pr__res_high_po_0p35 L=0.5 mult=1
XR1_11 i10 i11 vss sky130_fd_pr__res_high_po_0p35 L=0.5 mult=1
XR1_12 i11 i12 vss sky130_fd_pr__res_high_po_0p35 L=0.5 mult=1
XR1_13 i12 i13 vss sky130_fd_pr__res_high_po_0p35 L=0.5 mult=1
XR1_14 i13 i14 vss sky130_fd_pr__res_high_po_0p35 L=0.5 mult=1
XR1_15 i14 i15 vss sky130_fd_pr__res_high_po_0p35 L=0.5 mult=1
XR1_16 i15 i16 vss sky130_fd_pr__res_high_po_0p35 L=0.5 mult=1
XR1_17 i16 i17 vss sky130_fd_pr__res_high_po_0p35 L=0.5 mult=1
XR1_18 i17 in vss sky130_fd_pr__res_high_po_0p35 L=0.5 mult=1
XMI0 in nb vss vss sky130_fd_pr__nfet_01v8 L=8 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 6.5 uA; 27 um2 so the three sinks match to about 1 %

* gain reference: x equals y when rp - rn = (I1 + Ic) x R2
* The constant share comes from Ic, a current (vdd - Vgs)/XRR whose drop across R2 does not follow the resistor
* corner. It lowers the gain at the high resistor corner and low supply, where the TIA's transimpedance is high.
XR2_1 rp x1 vss sky130_fd_pr__res_high_po_0p35 L=0.5 mult=1 $ 12 units: the gain reference is 2/3 of dv plus the share from XRR
XR2_2 x1 x2 vss sky130_fd_pr__res_high_po_0p35 L=0.5 mult=1
XR2_3 x2 x3 vss sky130_fd_pr__res_high_po_0p35 L=0.5 mult=1
XR2_4 x3 x4 vss sky130_fd_pr__res_high_po_0p35 L=0.5 mult=1
XR2_5 x4 x5 vss sky130_fd_pr__res_high_po_0p35 L=0.5 mult=1
XR2_6 x5 x6 vss sky130_fd_pr__res_high_po_0p35 L=0.5 mult=1
XR2_7 x6 x7 vss sky130_fd_pr__res_high_po_0p35 L=0.5 mult=1
XR2_8 x7 x8 vss sky130_fd_pr__res_high_po_0p35 L=0.5 mult=1
XR2_9 x8 x9 vss sky130_fd_pr__res_high_po_0p35 L=0.5 mult=1
XR2_10 x9 x10 vss sky130_fd_pr__res_high_po_0p35 L=0.5 mult=1
XR2_11 x10 x11 vss sky130_fd_pr__res_high_po_0p35 L=0.5 mult=1
XR2_12 x11 xa vss sky130_fd_pr__res_high_po_0p35 L=0.5 mult=1
XRSX xa x vss sky130_fd_pr__res_high_po_0p35 L=40 mult=1 $ 40 kohm with I1: shifts x by about 0.26 V for the error amplifier's headroom
XRSY rn y vss sky130_fd_pr__res_high_po_0p35 L=40 mult=1 $ matches XRSX
XRSD rn xd vss sky130_fd_pr__res_high_po_0p35 L=40 mult=1 $ loads rn with Ic as XMCS loads rp
XMI1 x nb vss vss sky130_fd_pr__nfet_01v8 L=8 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ I1, matches XMI0
XMI2 y nb vss vss sky130_fd_pr__nfet_01v8 L=8 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ matches XMI1
XRR vdd cd vss sky130_fd_pr__res_high_po_0p35 L=62 mult=1 $ 62 kohm of the same poly as R2, so Ic x R2 holds over the resistor corner
XMCD cd cd vss vss sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ its Vgs falls when hot, so Ic and the gain rise with temperature
XMCS xa cd vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Ic, a quarter of XMCD
XMCT xd cd vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMCS

* gain error amplifier
XMGA o1 x eg vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ NMOS inputs at about 1.3 V; 64 um2 for about 1 mV offset
XMGB vdd y eg vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XMGA
XMGT eg nb vss vss sky130_fd_pr__nfet_01v8 L=8 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 m=2 $ 13 uA tail
XMPN pd nb vss vss sky130_fd_pr__nfet_01v8 L=8 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ half the tail, for the pull-up
XMPD pd pd vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS diode
XMPS o1 pd vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pull-up equal to half the tail: o1 rises when x is below y
XCG o1 vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 0.2 pF, dominant pole of the gain loop

* wide-pair tail bias
* PMOS gates sit near 0.4 V when cold, too low for an NMOS amplifier's output, so o1 drives the PMOS mirror
* through XM2. XRS2 bounds the wide pair's current, so the loop can't lock up with the replica starved of headroom.
XM2 p2 o1 s2 vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ transconductor, about 0.12 mS with XRS2
XRS2 s2 vss vss sky130_fd_pr__res_high_po_0p35 L=6 mult=1 $ 6.7 kohm
XMQD p2 p2 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS diode
XMQS gb p2 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 into XMDB
XMDB gb gb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one wide-pair tail unit as a diode

* outputs
CWP outp vss 5f $ wire load
CWN outn vss 5f $ wire load
.ends rx_la_stage
