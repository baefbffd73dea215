#!/usr/bin/env python3
# Writes benches/pi.sp and benches/pi2.sp: the code sweep as PWL control lines, decoded as in docs/interfaces.md
import sys
T0, D, EDGE = 10.0, 4.0, 0.05   # ns
ncode = 65                        # 0..63, then 0 again
codes = list(range(64)) + [0]
def decode(c):
    seg, k = divmod(c, 16)
    nq = k if seg in (0, 2) else 16 - k
    return nq, int(seg in (1, 2)), int(seg in (2, 3))
def pwl(levels):
    # levels[i] for code slot i; holds from T0 + i*D; slot 0 level also before T0
    pts = [(0.0, levels[0])]
    for i in range(1, len(levels)):
        if levels[i] != levels[i-1]:
            t = T0 + i*D
            pts.append((t, levels[i-1])); pts.append((t + EDGE, levels[i]))
    return "PWL(" + " ".join(f"{t:g}n {{vdd*{v}}}" for t, v in pts) + ")"
dec = [decode(c) for c in codes]
lines = []
for j in range(16):
    lines.append(f"Vth{j} th{j} 0 " + pwl([int(nq > j) for nq, _, _ in dec]))
lines.append("Vpoli pol_i 0 " + pwl([p for _, p, _ in dec]))
lines.append("Vpolq pol_q 0 " + pwl([q for _, _, q in dec]))
ctrl = "\n".join(lines)
th = " ".join(f"th{j}" for j in range(15, -1, -1))
tstop = T0 + ncode*D

def deck(two):
    title = ("PI bench, two interpolator loads on the clock buffer: buffer, interpolator and two CML-to-CMOS converters over 64 codes"
             if two else "PI bench: clock buffer, interpolator and two CML-to-CMOS converters over 64 codes")
    second = """
* second lane's interpolator on the same buffer, held at code 0
Vpi2 vdd vdd_pi2 0
Xpi2 vdd_pi2 0 ip in qp qn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 op2 on2 nb rx_pi
Xci2 vdd_pi2 0 op2 on2 clk2_i rx_c2c
Xcib2 vdd_pi2 0 on2 op2 clk2_ib rx_c2c
Cl2_i clk2_i 0 50f $ estimate: second lane's clk_i loads
Cl2_ib clk2_ib 0 35f $ estimate: second lane's clk_ib loads
""" if two else ""
    return f"""{title}
.include fixtures.spice

* supplies, one ammeter a block
Vdd vdd 0 {{vdd}}
Vbuf vdd vdd_buf 0
Vpi vdd vdd_pi 0
Vc2ci vdd vdd_ci 0
Vc2cib vdd vdd_cib 0

* bias: 50 uA into a diode-connected tail device
Ibias vdd nb 50u
XMB nb nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* quarter phases through 50 ohm; ck0 starts high so the operating point is a switched one
Xck ck0 ck90 ck180 ck270 0 clk_quad tck0=-0.4n

* codes 0 to 63, then 0 again, {D:g} ns each from {T0:g} ns, decoded as the logic does
{ctrl}

* clock path
Xbuf vdd_buf 0 ck0 ck90 ck180 ck270 ip in qp qn nb rx_clkbuf
Xpi vdd_pi 0 ip in qp qn {th} pol_i pol_q op on nb rx_pi
Xci vdd_ci 0 op on clk_i rx_c2c
Xcib vdd_cib 0 on op clk_ib rx_c2c
{second}
* lane clock loads, estimates until the loads are drawn
Cslicer_d0 clk_i 0 15f $ estimate: StrongARM clock input
Cslicer_e clk_i 0 15f $ estimate: StrongARM clock input
Cdes_d1 clk_i 0 10f $ estimate: rx_des4 clk1g
Cdiv clk_i 0 10f $ estimate: first rx_div2 clk
Cslicer_d1 clk_ib 0 15f $ estimate: StrongARM clock input
Cdes_d0 clk_ib 0 10f $ estimate: rx_des4 clk1g
Cdes_e clk_ib 0 10f $ estimate: rx_des4 clk1g

.control
set num_threads=1
save v(ck0) v(clk_i) v(clk_ib) v(ip) v(in) v(qp) v(qn) v(vdd) i(vbuf) i(vpi) i(vc2ci) i(vc2cib)
tran 2p {tstop:g}n 0 4p

let vh = v(vdd)[0]/2
let step = 1n/64
let delays = vector(65)
let duty = vector(65)
let skew = vector(65)
let failed = 0

* each code: first ck0 rise 1.2 ns into its slot, then clk_i and clk_ib;
* the delay is a phase, folded into one 1 ns period
let c = 0
while c < {ncode}
  let ts = {T0:g}n + c*{D:g}n + 1.2n
  let t0 = -1
  let t1 = -1
  let t2 = -1
  let t3 = -1
  meas tran t0 when v(ck0)=$&vh rise=1 td=$&ts
  if t0 > 0
    meas tran t1 when v(clk_i)=$&vh rise=1 td=$&t0
  end
  if t1 > 0
    meas tran t2 when v(clk_i)=$&vh fall=1 td=$&t1
    meas tran t3 when v(clk_ib)=$&vh rise=1 td=$&t1
  end
  if t1 > 0
    if t2 > 0
      if t3 > 0
        let d = t1 - t0
        while d >= 1n
          let d = d - 1n
        end
        let delays[c] = d
        let duty[c] = 100*(t2 - t1)/1n
        let skew[c] = t3 - t1
      else
        let failed = failed + 1
      end
    else
      let failed = failed + 1
    end
  else
    let failed = failed + 1
    echo code $&c: a measure failed
  end
  let c = c + 1
end

* steps, wrapped into half a cycle either way
let steps = vector(64)
let c = 0
while c < 64
  let s = delays[c+1] - delays[c]
  if c = 63
    let s = delays[0] - delays[63]
  end
  if s < -0.5n
    let s = s + 1n
  end
  if s > 0.5n
    let s = s - 1n
  end
  let steps[c] = s
  let c = c + 1
end
let turns = 64*mean(steps)/1n

* delay unwrapped, best straight line, deviation in degrees
let u = vector(64)
let x = vector(64)
let u[0] = delays[0]
let c = 1
while c < 64
  let u[c] = u[c-1] + steps[c-1]
  let c = c + 1
end
let xm = mean(x)
let um = mean(u)
let slope = mean((x - xm)*(u - um))/mean((x - xm)*(x - xm))
let dev = u - um - slope*(x - xm)
let inl = 360*vecmax(abs(dev))/1n
let dnl = vecmax(abs(steps - step))/step
let codes = 64
if failed > 0
  let codes = 64 - failed
end
if abs(turns - 1) > 0.01
  let codes = 0
  echo the 64 steps do not add up to one cycle: turns = $&turns
end
let repeat = abs(delays[64] - delays[0])
if repeat > 0.5n
  let repeat = 1n - repeat
end

* buffer output and interpolator input, code 0 slot
let ta = {T0:g}n + 1.6n
let tb = {T0:g}n + 3.6n
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
meas tran imax max vi from=$&ta to=$&tb
meas tran imin min vi from=$&ta to=$&tb
meas tran qmax max vq from=$&ta to=$&tb
meas tran qmin min vq from=$&ta to=$&tb
let lo = imin + 0.1*(imax - imin)
let hi = imin + 0.9*(imax - imin)
meas tran ir10 when vi=$&lo rise=1 td=$&ta
meas tran ir90 when vi=$&hi rise=1 td=$&ir10
let lo = qmin + 0.1*(qmax - qmin)
let hi = qmin + 0.9*(qmax - qmin)
meas tran qr10 when vq=$&lo rise=1 td=$&ta
meas tran qr90 when vq=$&hi rise=1 td=$&qr10
let edge = ir90 - ir10
if qr90 - qr10 < edge
  let edge = qr90 - qr10
end
let swing = imax - imin
if qmax - qmin < swing
  let swing = qmax - qmin
end

* clk_i edge at its load, code 0 slot
let lo = 0.1*2*vh
let hi = 0.9*2*vh
meas tran cr10 when v(clk_i)=$&lo rise=1 td=$&ta
meas tran cr90 when v(clk_i)=$&hi rise=1 td=$&cr10
meas tran cf90 when v(clk_i)=$&hi fall=1 td=$&ta
meas tran cf10 when v(clk_i)=$&lo fall=1 td=$&cf90
meas tran br10 when v(clk_ib)=$&lo rise=1 td=$&ta
meas tran br90 when v(clk_ib)=$&hi rise=1 td=$&br10
meas tran bf90 when v(clk_ib)=$&hi fall=1 td=$&ta
meas tran bf10 when v(clk_ib)=$&lo fall=1 td=$&bf90
let tedges = vector(4)
let tedges[0] = cr90 - cr10
let tedges[1] = cf10 - cf90
let tedges[2] = br90 - br10
let tedges[3] = bf10 - bf90

* supply currents over two whole cycles, code 0 slot
meas tran ibuf avg i(vbuf) from=$&ta to=$&tb
meas tran ipi avg i(vpi) from=$&ta to=$&tb
meas tran ici avg i(vc2ci) from=$&ta to=$&tb
meas tran icib avg i(vc2cib) from=$&ta to=$&tb

let inl_deg = inl
let dnl_steps = dnl
let edge_ps = edge/1p
let swing_mvppd = swing/1m
let duty_min_pct = vecmin(duty[0,63])
let duty_max_pct = vecmax(duty[0,63])
let skew_min_ps = vecmin(skew[0,63])/1p
let skew_max_ps = vecmax(skew[0,63])/1p
let clk_edge_ps = vecmax(tedges)/1p
let repeat_ps = repeat/1p
let buffer_ma = ibuf/1m
let pi_ma = ipi/1m
let c2c_i_ma = ici/1m
let c2c_ib_ma = icib/1m
echo inl_deg = $&inl_deg
echo dnl_steps = $&dnl_steps
echo codes = $&codes
echo edge_ps = $&edge_ps
echo swing_mvppd = $&swing_mvppd
echo duty_min_pct = $&duty_min_pct
echo duty_max_pct = $&duty_max_pct
echo skew_min_ps = $&skew_min_ps
echo skew_max_ps = $&skew_max_ps
echo clk_edge_ps = $&clk_edge_ps
echo repeat_ps = $&repeat_ps
echo buffer_ma = $&buffer_ma
echo pi_ma = $&pi_ma
echo c2c_i_ma = $&c2c_i_ma
echo c2c_ib_ma = $&c2c_ib_ma
let c = 0
while c < 64
  let dc = delays[c]
  if c < 10
    echo delay_c0$&c = $&dc
  else
    echo delay_c$&c = $&dc
  end
  let c = c + 1
end
.endc
.end
"""
out = sys.argv[1] if len(sys.argv) > 1 else "benches"
open(out + "/pi.sp", "w").write(deck(False))
open(out + "/pi2.sp", "w").write(deck(True))
