* Regulated-cascode TIA with active feedback (RGCAF)
.subckt rx_tia vdd vss in out nb

* common-gate input and load
XM1 out fb in vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ gm1 3.3 mS at 290 uA; two fingers halve the drain area on out; stays saturated at slow, 10 uA
XR1 vdd out vss sky130_fd_pr__res_high_po_0p35 l=1.5 $ 2.46 kohm: Z_T = R1 || 1/gm3 = 2.25 kohm, out near 1.1 V at 290 uA

* booster
XM2 fb in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ weak inversion at 1.3 uA/um: holds in near 0.6 V so that R2 keeps 0.3 V
XR2 vdd fb vss sky130_fd_pr__res_high_po_0p35 l=3 $ 3.9 kohm: booster gain gm2 R2 near 6 at 80 uA

* active feedback
XM3 in out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ subthreshold at vsg 0.7 V: gm3 R1 near 0.1, kept small so that Z_T moves under 10 % from 10 to 110 uA

* input sink and its bias filter
XMS in nbf vss vss sky130_fd_pr__nfet_01v8 L=1 W=29.6 nf=8 ad=4.29 as=5.37 pd=31.92 ps=39.9 $ 7.4 units of 50 uA (355 uA from the bias line), over 3 x the 110 uA peak; sets out near 1.1 V
XRF nb nbf vss sky130_fd_pr__res_xhigh_po_0p35 l=15 $ 110 kohm: with CF and the sink gate a 1.5 MHz pole on bias line noise
XCF nbf vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF

.ends rx_tia
