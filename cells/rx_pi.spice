* Current-mode phase interpolator: 16 steered units between the I and Q pairs, then a limiting CML buffer
.subckt rx_pi vdd vss ip in qp qn th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 pol_i pol_q op on nb

* polarity inverters
XPIN1 poli_b pol_i vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
XPIP1 poli_b pol_i vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS, static control
XPIN2 polq_b pol_q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
XPIP2 polq_b pol_q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS, static control

* I polarity swap
XSI1 ip pol_i gip vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS pass at the 1.5 V input level, 20 ps with the 16 gates
XSI2 in pol_i gin vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS pass at the 1.5 V input level, 20 ps with the 16 gates
XSI3 ip poli_b gin vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS pass at the 1.5 V input level, 20 ps with the 16 gates
XSI4 in poli_b gip vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS pass at the 1.5 V input level, 20 ps with the 16 gates
CWI1 gip vss 10f $ wire load
CWI2 gin vss 10f $ wire load

* Q polarity swap
XSQ1 qp pol_q gqp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS pass at the 1.5 V input level, 20 ps with the 16 gates
XSQ2 qn pol_q gqn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS pass at the 1.5 V input level, 20 ps with the 16 gates
XSQ3 qp polq_b gqn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS pass at the 1.5 V input level, 20 ps with the 16 gates
XSQ4 qn polq_b gqp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS pass at the 1.5 V input level, 20 ps with the 16 gates
CWQ1 gqp vss 10f $ wire load
CWQ2 gqn vss 10f $ wire load

* interpolator loads
XRL1 vdd sp vss sky130_fd_pr__res_high_po_2p85 l=4.2 $ 600 ohm, 0.8 mA mean sets 1.3 V CM
XRL2 vdd sn vss sky130_fd_pr__res_high_po_2p85 l=4.2 $ 600 ohm, 0.8 mA mean sets 1.3 V CM
CWS1 sp vss 5f $ wire load
CWS2 sn vss 5f $ wire load

* limiting buffer
XLP on sp sl vss sky130_fd_pr__nfet_01v8 L=0.15 W=28 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ near weak inversion: steers at mid-code swing, so the C2C sees one amplitude at every code
XLN op sn sl vss sky130_fd_pr__nfet_01v8 L=0.15 W=28 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ near weak inversion: steers at mid-code swing, so the C2C sees one amplitude at every code
XLT sl nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 6 x 50 uA limiter tail, inside the 2 mA budget
XRO1 vdd op vss sky130_fd_pr__res_high_po_2p85 l=9.9 $ 1.3 kohm, 0.75 Vppd at slow into the two C2C inputs
XRO2 vdd on vss sky130_fd_pr__res_high_po_2p85 l=9.9 $ 1.3 kohm, 0.75 Vppd at slow into the two C2C inputs
CWO1 op vss 10f $ wire load
CWO2 on vss 10f $ wire load

* unit 0
XN0A thb0 th0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
XP0A thb0 th0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS, static control
XI0P sn gip si0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XI0N sp gin si0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XQ0P sn gqp sq0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XQ0N sp gqn sq0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XI0S si0 thb0 t0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering switch, 50 mV drop at slow
XQ0S sq0 th0 t0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering switch, 50 mV drop at slow
XT0 t0 nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 x 50 uA unit tail

* unit 1
XN1A thb1 th1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
XP1A thb1 th1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS, static control
XI1P sn gip si1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XI1N sp gin si1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XQ1P sn gqp sq1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XQ1N sp gqn sq1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XI1S si1 thb1 t1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering switch, 50 mV drop at slow
XQ1S sq1 th1 t1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering switch, 50 mV drop at slow
XT1 t1 nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 x 50 uA unit tail

* unit 2
XN2A thb2 th2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
XP2A thb2 th2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS, static control
XI2P sn gip si2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XI2N sp gin si2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XQ2P sn gqp sq2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XQ2N sp gqn sq2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XI2S si2 thb2 t2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering switch, 50 mV drop at slow
XQ2S sq2 th2 t2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering switch, 50 mV drop at slow
XT2 t2 nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 x 50 uA unit tail

* unit 3
XN3A thb3 th3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
XP3A thb3 th3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS, static control
XI3P sn gip si3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XI3N sp gin si3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XQ3P sn gqp sq3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XQ3N sp gqn sq3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XI3S si3 thb3 t3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering switch, 50 mV drop at slow
XQ3S sq3 th3 t3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering switch, 50 mV drop at slow
XT3 t3 nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 x 50 uA unit tail

* unit 4
XN4A thb4 th4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
XP4A thb4 th4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS, static control
XI4P sn gip si4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XI4N sp gin si4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XQ4P sn gqp sq4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XQ4N sp gqn sq4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XI4S si4 thb4 t4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering switch, 50 mV drop at slow
XQ4S sq4 th4 t4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering switch, 50 mV drop at slow
XT4 t4 nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 x 50 uA unit tail

* unit 5
XN5A thb5 th5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
XP5A thb5 th5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS, static control
XI5P sn gip si5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XI5N sp gin si5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XQ5P sn gqp sq5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XQ5N sp gqn sq5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XI5S si5 thb5 t5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering switch, 50 mV drop at slow
XQ5S sq5 th5 t5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering switch, 50 mV drop at slow
XT5 t5 nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 x 50 uA unit tail

* unit 6
XN6A thb6 th6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
XP6A thb6 th6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS, static control
XI6P sn gip si6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XI6N sp gin si6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XQ6P sn gqp sq6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XQ6N sp gqn sq6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XI6S si6 thb6 t6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering switch, 50 mV drop at slow
XQ6S sq6 th6 t6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering switch, 50 mV drop at slow
XT6 t6 nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 x 50 uA unit tail

* unit 7
XN7A thb7 th7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
XP7A thb7 th7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS, static control
XI7P sn gip si7 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XI7N sp gin si7 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XQ7P sn gqp sq7 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XQ7N sp gqn sq7 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XI7S si7 thb7 t7 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering switch, 50 mV drop at slow
XQ7S sq7 th7 t7 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering switch, 50 mV drop at slow
XT7 t7 nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 x 50 uA unit tail

* unit 8
XN8A thb8 th8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
XP8A thb8 th8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS, static control
XI8P sn gip si8 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XI8N sp gin si8 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XQ8P sn gqp sq8 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XQ8N sp gqn sq8 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XI8S si8 thb8 t8 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering switch, 50 mV drop at slow
XQ8S sq8 th8 t8 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering switch, 50 mV drop at slow
XT8 t8 nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 x 50 uA unit tail

* unit 9
XN9A thb9 th9 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
XP9A thb9 th9 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS, static control
XI9P sn gip si9 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XI9N sp gin si9 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XQ9P sn gqp sq9 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XQ9N sp gqn sq9 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XI9S si9 thb9 t9 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering switch, 50 mV drop at slow
XQ9S sq9 th9 t9 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering switch, 50 mV drop at slow
XT9 t9 nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 x 50 uA unit tail

* unit 10
XN10A thb10 th10 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
XP10A thb10 th10 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS, static control
XI10P sn gip si10 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XI10N sp gin si10 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XQ10P sn gqp sq10 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XQ10N sp gqn sq10 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XI10S si10 thb10 t10 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering switch, 50 mV drop at slow
XQ10S sq10 th10 t10 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering switch, 50 mV drop at slow
XT10 t10 nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 x 50 uA unit tail

* unit 11
XN11A thb11 th11 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
XP11A thb11 th11 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS, static control
XI11P sn gip si11 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XI11N sp gin si11 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XQ11P sn gqp sq11 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XQ11N sp gqn sq11 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XI11S si11 thb11 t11 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering switch, 50 mV drop at slow
XQ11S sq11 th11 t11 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering switch, 50 mV drop at slow
XT11 t11 nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 x 50 uA unit tail

* unit 12
XN12A thb12 th12 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
XP12A thb12 th12 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS, static control
XI12P sn gip si12 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XI12N sp gin si12 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XQ12P sn gqp sq12 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XQ12N sp gqn sq12 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XI12S si12 thb12 t12 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering switch, 50 mV drop at slow
XQ12S sq12 th12 t12 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering switch, 50 mV drop at slow
XT12 t12 nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 x 50 uA unit tail

* unit 13
XN13A thb13 th13 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
XP13A thb13 th13 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS, static control
XI13P sn gip si13 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XI13N sp gin si13 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XQ13P sn gqp sq13 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XQ13N sp gqn sq13 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XI13S si13 thb13 t13 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering switch, 50 mV drop at slow
XQ13S sq13 th13 t13 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering switch, 50 mV drop at slow
XT13 t13 nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 x 50 uA unit tail

* unit 14
XN14A thb14 th14 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
XP14A thb14 th14 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS, static control
XI14P sn gip si14 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XI14N sp gin si14 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XQ14P sn gqp sq14 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XQ14N sp gqn sq14 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XI14S si14 thb14 t14 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering switch, 50 mV drop at slow
XQ14S sq14 th14 t14 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering switch, 50 mV drop at slow
XT14 t14 nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 x 50 uA unit tail

* unit 15
XN15A thb15 th15 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
XP15A thb15 th15 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS, static control
XI15P sn gip si15 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XI15N sp gin si15 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XQ15P sn gqp sq15 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XQ15N sp gqn sq15 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ linear within 3 % over 0.4 V differential, headroom for the tail at slow
XI15S si15 thb15 t15 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering switch, 50 mV drop at slow
XQ15S sq15 th15 t15 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering switch, 50 mV drop at slow
XT15 t15 nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 x 50 uA unit tail

.ends rx_pi
