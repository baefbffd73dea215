rx_slicer trim DACs at the LA's output common mode: thresholds at codes 0, 127, 64 and 96

.include benches/fixtures.spice

* supply, bias and reference
Vdd vdd 0 {vdd}
Xbias vdd 0 iref nb_tia nb_s2d nb_la nb_dcoc nb_clk nb_pi rx_bias
Xref iref 0 iref_source

* the LA's output common mode: a stage with its inputs on its own outputs, as each stage sits on the one before
Xcm vdd 0 cm cm cm cm nb_la rx_la_stage

* clocks: 1 GHz, 50 ps 10-90 % edges, through 50 ohm; one decision a run, rising at 0.13 ns and read at 0.58 ns,
* before the clock falls: 450 ps for a decision on the last bisection steps at slow. Steps of at most 2 ps: with
* the 10 ps default some mismatch samples at fast latched the wrong way 40 mV from the threshold (1 ps moves it 0.4 mV).
Vckd ckd 0 PULSE(0 {vdd} 0.1n 62.5p 62.5p 437.5p 1n)
Rckd ckd clkd 50
Vcke cke 0 PULSE(0 {vdd} 0.1n 62.5p 62.5p 437.5p 1n)
Rcke cke clke 50

* inputs: the LA's common mode plus and minus half of vd, through the LA's 510 ohm loads, with the lane's wire
Vdd_ vdd_ 0 DC 0
Vde de 0 DC 0
Bpd spd 0 V=v(cm)+v(vdd_)/2
Bnd snd 0 V=v(cm)-v(vdd_)/2
Rpd spd inpd 510
Rnd snd innd 510
Cwpd inpd 0 20f $ wire load, LA to three slicers
Cwnd innd 0 20f $ wire load
Bpe spe 0 V=v(cm)+v(de)/2
Bne sne 0 V=v(cm)-v(de)/2
Rpe spe inpe 510
Rne sne inne 510
Cwpe inpe 0 20f $ wire load
Cwne inne 0 20f $ wire load

* codes, one set for both slicers
Vc6 c6 0 0
Vc5 c5 0 0
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0

* a data slicer and the error slicer as rx_lane instantiates them
Xd vdd 0 inpd innd clkd c6 c5 c4 c3 c2 c1 c0 qd qbd rx_slicer lsb=1m
Xe vdd 0 inpe inne clke c6 c5 c4 c3 c2 c1 c0 qe qbe rx_slicer lsb=5m
Cqd qd 0 5f $ flip-flop input, estimate
Cqbd qbd 0 5f $ flip-flop input, estimate
Cqe qe 0 5f $ flip-flop input, estimate
Cqbe qbe 0 5f $ flip-flop input, estimate

.control
set num_threads=1
op
let vdd_op = v(vdd)
let cm_op = v(cm)
setplot const
let vd = op1.vdd_op
let half = vd/2
let la_cm_v = op1.cm_op
let thr = vector(8)*0
let edge = vector(8)*0
let unresolved = 0
let metastable = 0
let k = 0
let cd = 0
let i = 0
let lo_d = 0
let hi_d = 0
let lo_e = 0
let hi_e = 0
let m_d = 0
let m_e = 0
let step = 0
let win_d = 0.2
let win_e = 0.8

* thresholds by bisection of the differential input, 13 steps: 49 uV (data) and 195 uV (error). From step 8 on the
* input lies within one bracket, 1.6 mV (data) or 6.3 mV (error), of the threshold, where the latch may still be
* metastable at the read: such a decision counts as metastable and is taken as read; one before counts as unresolved.
* The ends come first: the model's measurement (model/measure.py) takes only the step a code from code 0 to 127, and
* runs this deck with the list below cut to its first two codes.
foreach code 0 127 64 96
  let cd = $code
  let i = 6
  foreach src vc6 vc5 vc4 vc3 vc2 vc1 vc0
    let bitv = vd*(floor(cd/2^i) - 2*floor(cd/2^(i+1)))
    alter $src dc = $&bitv
    let i = i - 1
  end
  let lo_d = -win_d
  let hi_d = win_d
  let lo_e = -win_e
  let hi_e = win_e
  let step = 0
  while step < 13
    let m_d = (lo_d+hi_d)/2
    let m_e = (lo_e+hi_e)/2
    alter vdd_ dc = $&m_d
    alter vde dc = $&m_e
    tran 2p 0.58n 0 2p
    let n = length(time) - 1
    if abs(v(qd)[n] - v(qbd)[n]) < half
      if step < 8
        let unresolved = unresolved + 1
      else
        let metastable = metastable + 1
      end
    end
    if abs(v(qe)[n] - v(qbe)[n]) < half
      if step < 8
        let unresolved = unresolved + 1
      else
        let metastable = metastable + 1
      end
    end
    if v(qd)[n] > half
      let hi_d = m_d
    else
      let lo_d = m_d
    end
    if v(qe)[n] > half
      let hi_e = m_e
    else
      let lo_e = m_e
    end
    destroy all
    let step = step + 1
  end
  let thr[k] = 500*(lo_d+hi_d)
  let thr[k+4] = 500*(lo_e+hi_e)
  if lo_d <= -win_d or hi_d >= win_d
    let edge[k] = 1
  end
  if lo_e <= -win_e or hi_e >= win_e
    let edge[k+4] = 1
  end
  let k = k + 1
end

* a threshold pinned at the search window, or any decision left unresolved, reads as no span and no step, so
* every row on them fails
let ok = 1
let codes = k
let k = 0
while k < codes
  if edge[k] > 0 or edge[k+4] > 0
    let ok = 0
  end
  let k = k + 1
end
if unresolved > 0
  let ok = 0
end
let data_lsb_mv = ok*(thr[1] - thr[0])/127
let level_lsb_mv = ok*(thr[5] - thr[4])/127
if codes < 4
  print la_cm_v data_lsb_mv level_lsb_mv unresolved metastable
else
  let data_span_low_mv = -thr[0]*ok
  let data_span_high_mv = thr[1]*ok
  let data_code64_mv = thr[2]
  let data_step_mv = ok*(thr[3] - thr[2])/32
  let level_span_low_mv = -thr[4]*ok
  let level_span_high_mv = thr[5]*ok
  let level_code64_mv = thr[6]
  let level_step_mv = ok*(thr[7] - thr[6])/32
  print la_cm_v data_span_low_mv data_span_high_mv data_code64_mv data_step_mv data_lsb_mv level_span_low_mv level_span_high_mv level_code64_mv level_step_mv level_lsb_mv unresolved metastable
end
.endc
.end
