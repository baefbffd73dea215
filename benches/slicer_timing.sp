* rx_slicer decision time, supply current and kickback at the LA's output common mode (the trim DACs: slicerdac)

.include benches/fixtures.spice

* supplies, one ammeter a slicer
Vdd vdd 0 {vdd}
Vdd2 vdd2 vdd 0
Vdd3 vdd3 vdd 0

* bias, reference and the LA's output common mode: a stage with its inputs on its own outputs
Xbias vdd 0 iref nb_tia nb_s2d nb_la nb_dcoc nb_clk nb_pi rx_bias
Xref iref 0 iref_source
Xcm vdd 0 cm cm cm cm nb_la rx_la_stage
Ecm cmx 0 cm 0 1

* clocks: 1 GHz, 50 ps 10-90 % edges, through 50 ohm
Vck2 ck2 0 PULSE(0 {vdd} 0.2n 62.5p 62.5p 437.5p 1n)
Rck2 ck2 clk2 50
Vck3 ck3 0 PULSE(0 {vdd} 0.2n 62.5p 62.5p 437.5p 1n)
Rck3 ck3 clk3 50

* inputs through the LA's 510 ohm loads at its common mode, +-10 mV a side, one polarity a bit of 2 ns
Vp2 sp2 cmx PULSE(-10m 10m 0.7n 20p 20p 980p 2n)
Vn2 cmx sn2 PULSE(-10m 10m 0.7n 20p 20p 980p 2n)
Rp2 sp2 inp2 510
Rn2 sn2 inn2 510
Vp3 sp3 cmx PULSE(-10m 10m 0.7n 20p 20p 980p 2n)
Vn3 cmx sn3 PULSE(-10m 10m 0.7n 20p 20p 980p 2n)
Rp3 sp3 inp3 510
Rn3 sn3 inn3 510
Cwp2 inp2 0 20f $ wire load, LA to three slicers
Cwn2 inn2 0 20f $ wire load
Cwp3 inp3 0 20f $ wire load
Cwn3 inn3 0 20f $ wire load

* codes: 64, the middle
Vc6 c6 0 {vdd}
Vc5 c5 0 0
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0

* data slicer (1 mV) and error slicer (5 mV)
X2 vdd2 0 inp2 inn2 clk2 c6 c5 c4 c3 c2 c1 c0 q2 qb2 rx_slicer lsb=1m
X3 vdd3 0 inp3 inn3 clk3 c6 c5 c4 c3 c2 c1 c0 q3 qb3 rx_slicer lsb=5m
Cq2 q2 0 5f $ flip-flop input, estimate
Cqb2 qb2 0 5f $ flip-flop input, estimate
Cq3 q3 0 5f $ flip-flop input, estimate
Cqb3 qb3 0 5f $ flip-flop input, estimate

.control
set num_threads=1
let fails = 0
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
let kc = -1
let kd = -1
let i2 = 1
let i3 = 1

* decision time at 20 mV, q rising at 3.2 ns and falling at 4.2 ns
tran 1p 6.3n 0 2p
let half = v(vdd)[0]/2
meas tran t1 trig v(clk2) val=$&half rise=1 td=3.1n targ v(q2) val=$&half rise=1 td=3.1n
meas tran t2 trig v(clk2) val=$&half rise=1 td=4.1n targ v(q2) val=$&half fall=1 td=4.1n
meas tran t3 trig v(clk3) val=$&half rise=1 td=3.1n targ v(q3) val=$&half rise=1 td=3.1n
meas tran t4 trig v(clk3) val=$&half rise=1 td=4.1n targ v(q3) val=$&half fall=1 td=4.1n
let kick_cm = v(inp2) - v(sp2)
let kick_diff = v(inp2) - v(inn2) - v(sp2) + v(sn2)
meas tran kc pp kick_cm from=3.1n to=4.1n
meas tran kd pp kick_diff from=3.1n to=4.1n
meas tran i2 avg i(vdd2) from=2.2n to=6.2n
meas tran i3 avg i(vdd3) from=2.2n to=6.2n
meas tran cm_v avg v(cm) from=2.2n to=6.2n
if t1 <= 0 or t2 <= 0 or t3 <= 0 or t4 <= 0 or i2 >= 0 or i3 >= 0 or kc < 0 or kd < 0
  let fails = fails + 1
end
let tdec_ps = max(t1, t2)*1e12
let tdec_err_ps = max(t3, t4)*1e12
let idd_ua = -i2*1e6
let idd_err_ua = -i3*1e6
let kick_cm_mv = kc*1000
let kick_diff_mv = kd*1000
let la_cm_v = cm_v
let meas_fails = fails
print la_cm_v tdec_ps tdec_err_ps kick_cm_mv kick_diff_mv idd_ua idd_err_ua meas_fails
.endc
.end
