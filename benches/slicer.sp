* rx_slicer offset after trim: binary search of the trim code at zero input, then the residual threshold

.include benches/fixtures.spice

* supply and clock: 1 GHz, 50 ps 10-90 % edges, through 50 ohm; one decision a run at 0.13 ns
Vdd vdd 0 {vdd}
Vck ck 0 PULSE(0 {vdd} 0.1n 62.5p 62.5p 437.5p 1n)
Rck ck clk 50

* input: each half set by the control section, through the LA's 510 ohm loads at the LA's output common mode (a
* stage with its inputs on its own outputs), with the lane's wire
Xbias vdd 0 iref nb_tia nb_s2d nb_la nb_dcoc nb_clk nb_pi rx_bias
Xref iref 0 iref_source
Xcm vdd 0 cm cm cm cm nb_la rx_la_stage
Ecm cmx 0 cm 0 1
Vp sp cmx DC 0
Vn cmx sn DC 0
Rp sp inp 510
Rn sn inn 510
Cwp inp 0 20f $ wire load, LA to three slicers
Cwn inn 0 20f $ wire load

* trim code, set by the control section
Vc6 c6 0 0
Vc5 c5 0 0
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0

X1 vdd 0 inp inn clk c6 c5 c4 c3 c2 c1 c0 q qb rx_slicer lsb=1m
Cq q 0 5f $ flip-flop input, estimate
Cqb qb 0 5f $ flip-flop input, estimate

.control
set num_threads=1
op
let vdd_op = v(vdd)
setplot const
let vd = op1.vdd_op
let half = vd/2
let cd = 0
let trial = 0
let bit = 64
let i = 0
let lo = 0
let hi = 0
let m = 0
let step = 0
let thr = vector(2)*0
let edge = vector(2)*0
let unresolved = 0
let k = 0
let win = 0
let steps = 0

* trim search: keep a bit while the slicer still reads 1 at zero input. Steps of at most 2 ps: with 9 ps steps some
* mismatch samples at fast latched the wrong way tens of mV from the threshold.
while bit >= 1
  let trial = cd + bit
  let i = 6
  foreach src vc6 vc5 vc4 vc3 vc2 vc1 vc0
    let bitv = vd*(floor(trial/2^i) - 2*floor(trial/2^(i+1)))
    alter $src dc = $&bitv
    let i = i - 1
  end
  tran 2p 0.45n 0 2p
  let n = length(time) - 1
  if abs(v(q)[n] - v(qb)[n]) < half
    let unresolved = unresolved + 1
  end
  if v(q)[n] > half
    let cd = trial
  end
  destroy all
  let bit = floor(bit/2)
end
let trim_code = cd

* threshold at the trim code by bisection of the input, +-25 mV window. The raw threshold at code 64, before trim,
* is the slicerdac bench's data_code64_mv, whose mismatch runs (--samples) give its spread.
foreach code $&cd
  let trial = $code
  let i = 6
  foreach src vc6 vc5 vc4 vc3 vc2 vc1 vc0
    let bitv = vd*(floor(trial/2^i) - 2*floor(trial/2^(i+1)))
    alter $src dc = $&bitv
    let i = i - 1
  end
  let win = 0.025
  let steps = 10
  let lo = -win
  let hi = win
  let step = 0
  while step < steps
    let m = (lo+hi)/4
    alter vp dc = $&m
    alter vn dc = $&m
    tran 2p 0.45n 0 2p
    let n = length(time) - 1
    if abs(v(q)[n] - v(qb)[n]) < half
      let unresolved = unresolved + 1
    end
    if v(q)[n] > half
      let hi = 2*m
    else
      let lo = 2*m
    end
    destroy all
    let step = step + 1
  end
  let thr[k] = 500*(lo+hi)
  if lo <= -win or hi >= win
    let edge[k] = 1
  end
  let k = k + 1
end

* a threshold pinned at the search window reads as 999 mV, so the row fails
let offset_mv = abs(thr[0]) + 999*edge[0]
print offset_mv trim_code unresolved
.endc
.end
