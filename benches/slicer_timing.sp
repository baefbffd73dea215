* rx_slicer decision time, supply current and threshold DAC range
.param cm=1.45

* supplies, one ammeter a slicer
Vdd vdd 0 {vdd}
Vdd2 vdd2 vdd 0
Vdd3 vdd3 vdd 0

* clocks: 1 GHz, 50 ps 10-90 % edges, through 50 ohm
Vck2 ck2 0 PULSE(0 {vdd} 0.2n 62.5p 62.5p 437.5p 1n)
Rck2 ck2 clk2 50
Vck3 ck3 0 PULSE(0 {vdd} 0.2n 62.5p 62.5p 437.5p 1n)
Rck3 ck3 clk3 50

* inputs through 1 kohm CML outputs; each half set by the control section
Vcm cmx 0 {cm}
Vp2 sp2 cmx PULSE(0 0 0.7n 20p 20p 980p 2n)
Vn2 cmx sn2 PULSE(0 0 0.7n 20p 20p 980p 2n)
Rp2 sp2 inp2 1k
Rn2 sn2 inn2 1k
Vp3 sp3 cmx PULSE(0 0 0.7n 20p 20p 980p 2n)
Vn3 cmx sn3 PULSE(0 0 0.7n 20p 20p 980p 2n)
Rp3 sp3 inp3 1k
Rn3 sn3 inn3 1k

* codes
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
op
let vdd_op = v(vdd)
setplot const
let vd = op1.vdd_op
let half = vd/2
let fails = 0
let tdec = vector(2)*0
let idd = vector(2)*0
let thr = vector(6)*0
let kick = vector(2)*0
let kc = -1
let kd = -1
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
let i2 = 1
let i3 = 1
let k = 0
let cd = 0
let i = 0
let lo2 = 0
let hi2 = 0
let lo3 = 0
let hi3 = 0
let m2 = 0
let m3 = 0
let step = 0

* decision time at 20 mV, both ends of the input CM range, q rising at 3.2 ns and falling at 4.2 ns
alter @vp2[pulse] = [ -10m 10m 0.7n 20p 20p 980p 2n ]
alter @vn2[pulse] = [ -10m 10m 0.7n 20p 20p 980p 2n ]
alter @vp3[pulse] = [ -10m 10m 0.7n 20p 20p 980p 2n ]
alter @vn3[pulse] = [ -10m 10m 0.7n 20p 20p 980p 2n ]
foreach cmv 1.25 1.65
  alter vcm dc = $cmv
  tran 5p 6.3n
  let t1 = -1
  let t2 = -1
  let t3 = -1
  let t4 = -1
  meas tran t1 trig v(clk2) val=$&half rise=1 td=3.1n targ v(q2) val=$&half rise=1 td=3.1n
  meas tran t2 trig v(clk2) val=$&half rise=1 td=4.1n targ v(q2) val=$&half fall=1 td=4.1n
  meas tran t3 trig v(clk3) val=$&half rise=1 td=3.1n targ v(q3) val=$&half rise=1 td=3.1n
  meas tran t4 trig v(clk3) val=$&half rise=1 td=4.1n targ v(q3) val=$&half fall=1 td=4.1n
  let kc = -1
  let kd = -1
  let kick_cm = v(inp2) - v(sp2)
  let kick_diff = v(inp2) - v(inn2) - v(sp2) + v(sn2)
  meas tran kc pp kick_cm from=3.1n to=4.1n
  meas tran kd pp kick_diff from=3.1n to=4.1n
  let i2 = 1
  let i3 = 1
  meas tran i2 avg i(vdd2) from=2.2n to=6.2n
  meas tran i3 avg i(vdd3) from=2.2n to=6.2n
  if t1 <= 0 or t2 <= 0 or t3 <= 0 or t4 <= 0 or i2 >= 0 or i3 >= 0 or kc < 0 or kd < 0
    let fails = fails + 1
  end
  let tdec[0] = max(tdec[0], max(t1, t2))
  let tdec[1] = max(tdec[1], max(t3, t4))
  let idd[0] = max(idd[0], -i2)
  let idd[1] = max(idd[1], -i3)
  let kick[0] = max(kick[0], kc)
  let kick[1] = max(kick[1], kd)
  destroy all
end
alter vcm dc = 1.45

* thresholds at codes 0, 64 and 127, by bisection of the DC input
foreach code 0 64 127
  let cd = $code
  let i = 6
  foreach src vc6 vc5 vc4 vc3 vc2 vc1 vc0
    let bitv = vd*(floor(cd/2^i) - 2*floor(cd/2^(i+1)))
    alter $src dc = $&bitv
    let i = i - 1
  end
  let lo2 = -0.15
  let hi2 = 0.15
  let lo3 = -0.6
  let hi3 = 0.6
  let step = 0
  while step < 12
    let m2 = (lo2+hi2)/4
    let m3 = (lo3+hi3)/4
    alter @vp2[pulse] = [ $&m2 $&m2 0.7n 20p 20p 980p 2n ]
    alter @vn2[pulse] = [ $&m2 $&m2 0.7n 20p 20p 980p 2n ]
    alter @vp3[pulse] = [ $&m3 $&m3 0.7n 20p 20p 980p 2n ]
    alter @vn3[pulse] = [ $&m3 $&m3 0.7n 20p 20p 980p 2n ]
    tran 10p 0.55n
    let n = length(time) - 1
    if v(q2)[n] > half
      let hi2 = 2*m2
    else
      let lo2 = 2*m2
    end
    if v(q3)[n] > half
      let hi3 = 2*m3
    else
      let lo3 = 2*m3
    end
    destroy all
    let step = step + 1
  end
  let thr[k] = 500*(lo2+hi2)
  let thr[k+3] = 500*(lo3+hi3)
  let k = k + 1
end

let tdec_ps = tdec[0]*1e12
let tdec_err_ps = tdec[1]*1e12
let idd_ua = idd[0]*1e6
let idd_err_ua = idd[1]*1e6
let thr0_1m_mv = thr[0]
let thr64_1m_mv = thr[1]
let thr127_1m_mv = thr[2]
let thr0_5m_mv = thr[3]
let thr64_5m_mv = thr[4]
let thr127_5m_mv = thr[5]
let kick_cm_mv = kick[0]*1000
let kick_diff_mv = kick[1]*1000
let meas_fails = fails
print tdec_ps tdec_err_ps kick_cm_mv kick_diff_mv idd_ua idd_err_ua thr0_1m_mv thr64_1m_mv thr127_1m_mv thr0_5m_mv thr64_5m_mv thr127_5m_mv meas_fails
.endc
.end
