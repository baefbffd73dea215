#!/usr/bin/env python3
"""Writes benches/frontend.sp with the lane bench's own PRBS7 stimulus, so both send the same bits at the same instants."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from lane import I_MEAN, T_START, UI, photocurrent_pwl, prbs7  # noqa: E402

BITS = 48           # PRBS7 bits sent
FIRST = 8           # first bit judged; the ones before it fill the channel's memory
CAL_BITS = 16       # length of the cal run in bits
PHASE_BITS = 14     # bits of the first run that finds the crossing phase
MAX_STEP = 10e-12
LOW_LIGHT = 0.15    # the 15 uApp run, as a fraction of the 100 uApp light


def pwl_lines(points, per_line=4):
    pairs = [f"{time * 1e9:.4f}n {{{value * 1e6:+.4f}u*light}}" for time, value in points]
    return "\n".join("+ " + " ".join(pairs[k:k + per_line]) for k in range(0, len(pairs), per_line))


def circuit(bits):
    """The front end from the photodiode to the loaded slicer inputs vsp, vsn."""
    return f"""\
.include benches/fixtures.spice
.param tck=0.2n calon=0 light=1

* supply, bias and reference
Vdd vdd 0 {{vdd}}
Xbias vdd 0 iref nb_tia nb_s2d nb_la nb_dcoc nb_clk nb_pi rx_bias
Xref iref 0 iref_source
Vcal cal 0 {{vdd*calon}}

* photocurrent: the PRBS7 mean, then {BITS} bits from {T_START * 1e9:g} ns, all scaled by light
Iph_mean 0 iph DC {{{I_MEAN * 1e6:.4f}u*light}} AC 1
Iph_pwl 0 iph PWL(
{pwl_lines(photocurrent_pwl(bits))})
Xpd iph in 0 pd_model

* front end as in rx_lane
Xtia vdd 0 in tia_out nb_tia rx_tia
Xs2d vdd 0 tia_out cal s2d_p s2d_n nb_s2d rx_s2d
Xla1 vdd 0 s2d_p s2d_n la1_p la1_n nb_la rx_la_stage
Xla2 vdd 0 la1_p la1_n la2_p la2_n nb_la rx_la_stage
Xla3 vdd 0 la2_p la2_n vsp vsn nb_la rx_la_stage
Xdcoc vdd 0 vsp vsn la1_p la1_n nb_dcoc 0 rx_dcoc
Cw_vsp vsp 0 20f $ wire load, LA to three slicers
Cw_vsn vsn 0 20f $ wire load, LA to three slicers

* slicers as the load, clocked as in the lane
* The clocks come through 50 ohm with 50 ps edges, and the run that is judged puts their rising edges at the
* eye centre, where the lane samples, so the kickback lands where it does in the lane.
Xclk clk_i ck90 clk_ib ck270 0 clk_quad tck0={{tck}}
Vhi hi 0 {{vdd}}
Xslc_d0 vdd 0 vsp vsn clk_i hi 0 0 0 0 0 0 q0 qb0 rx_slicer lsb=1m
Xslc_d1 vdd 0 vsp vsn clk_ib hi 0 0 0 0 0 0 q1 qb1 rx_slicer lsb=1m
Xslc_e vdd 0 vsp vsn clk_i hi hi 0 0 0 0 0 qe qbe rx_slicer lsb=5m

.options method=gear
"""


def eye_runs(light, tag, label):
    """The phase run, which places the clock edges at the eye centre, then the judged run, which prints the eye
    width, the opening and the spread of the samples at the eye centre, with `tag` in their names."""
    stop = T_START + (BITS + 5) * UI
    return f"""\
* first run{label}: the crossing phase, to place the clock edges
tran 1p {T_START + PHASE_BITS * UI:.4g} 0 {MAX_STEP:.3g}
let vd = v(vsp) - v(vsn)
let tfirst = -1
meas tran tfirst when vd=0 cross=1 from={T_START + 4 * UI:.4g}
if tfirst < 0
  echo "ERROR: the first run{label} has no crossing"
  set fails = 1
  quit 1
end
let phase = tfirst - {T_START:.4g} - {UI:.4g} * floor((tfirst - {T_START:.4g}) / {UI:.4g})
let tckv = phase + {UI / 2:.4g} - 31.25e-12
let tckv = tckv - {UI:.4g} * floor(tckv / {UI:.4g}) + 0.1e-9
set tcks = "$&tckv"
alterparam tck = $tcks
reset

* judged run{label}: crossings, eye width and opening at the eye centre
tran 1p {stop:.4g} 0 {MAX_STEP:.3g}
let light_now = -1
let light_now = v(light_check)[0]
if abs(light_now - {light:g}) > 1e-6
  echo "ERROR: the judged run{label} ran with light = $&light_now"
  set fails = 1
  quit 1
end
linearize v(vsp) v(vsn)
let vd = v(vsp) - v(vsn)
let first = floor({T_START + FIRST * UI:.4g} / 1e-12 + 0.5)
let last = floor({T_START + BITS * UI:.4g} / 1e-12 + 0.5)
let product = vd[first, last - 1] * vd[first + 1, last]
let changes = product lt 0
let count = mean(changes) * length(changes)
if count < 10 | count > 190
  echo "ERROR: $&count crossings in the judged bits{label}"
  set fails = 1
  quit 1
end
let times = vector(count)
let k = 0
while k < count
  let kk = k + 1
  set ks = "$&kk"
  let tx = -1
  meas tran tx when vd=0 cross=$ks from={T_START + FIRST * UI:.4g} to={T_START + BITS * UI:.4g}
  if tx < 0
    echo "ERROR: crossing $ks{label} was not found"
    set fails = 1
    quit 1
  end
  let times[k] = tx
  let k = k + 1
end

* fold about the first crossing, then about the mean
let reference = times[0]
let total = 0
let j = 0
while j < count
  let offset = times[j] - reference
  let offset = offset - {UI:.4g} * floor(offset / {UI:.4g} + 0.5)
  let total = total + offset
  let j = j + 1
end
let centre = reference + total / count
let lowest = 1
let highest = -1
let j = 0
while j < count
  let offset = times[j] - centre
  let offset = offset - {UI:.4g} * floor(offset / {UI:.4g} + 0.5)
  if offset < lowest
    let lowest = offset
  end
  if offset > highest
    let highest = offset
  end
  let j = j + 1
end
let width = 1 - (highest - lowest) / {UI:.4g}
let phase = centre - {T_START:.4g} - {UI:.4g} * floor((centre - {T_START:.4g}) / {UI:.4g})

* samples at the eye centre, one a bit, at the whole-UI latency that opens the eye most
let samples = vector({BITS + 4}) * 0
let j = {FIRST}
while j < {BITS + 4}
  let at = {T_START:.4g} + j * {UI:.4g} + phase + {UI / 2:.4g}
  set ats = "$&at"
  let sample = 1e3
  meas tran sample find vd at=$ats
  if sample > 100
    echo "ERROR: no sample at $ats{label}"
    set fails = 1
  end
  let samples[j] = sample
  let j = j + 1
end
let opening = -1e3
let latency = 0
while latency < 4
  let low1 = 10
  let high0 = -10
  let j = {FIRST} + latency
  while j < {BITS} + latency
    if sent[j - latency] > 0.5
      if samples[j] < low1
        let low1 = samples[j]
      end
    else
      if samples[j] > high0
        let high0 = samples[j]
      end
    end
    let j = j + 1
  end
  if low1 - high0 > opening
    let opening = low1 - high0
    let best = latency
  end
  let latency = latency + 1
end
let opening_mv = opening * 1e3
let judged = samples[{FIRST}, {BITS + 3}]
let swing = vecmax(judged) - vecmin(judged)
let swing_mv = swing * 1e3
echo "eye_width{tag}_ui = $&width"
echo "eye_open{tag}_mv = $&opening_mv"
echo "sample_swing{tag}_mv = $&swing_mv\""""


def deck(body=None):
    """The bench: the front end (or another circuit that drives vsp, vsn from the same parameters), then the
    measurements."""
    bits = prbs7(BITS)
    return f"""\
Front-end bench: photodiode, TIA, S2D, LA and DCOC into the three slicers, PRBS7 at 100 and 15 uApp
* Generated by benches/frontend_deck.py; edit the script and rerun it, not this deck

{circuit(bits) if body is None else body}
* light as the runs set it
* An alterparam on a parameter that isn't there only prints a message, and 15 uApp would then run at 100 uApp,
* so each judged run reads light back here and stops on a mismatch.
Vlight light_check 0 {{light}}

.control
set fails = 0
compose sent values {" ".join(str(bit) for bit in bits)}

* transimpedance, photocurrent to vsp - vsn
op
ac dec 20 1e7 1e10
let zt = mag(v(vsp) - v(vsn))
let zt100 = -1
let zt1g = -1
meas ac zt100 find zt at=1e8
meas ac zt1g find zt at=1e9
if zt100 <= 0 | zt1g <= 0
  echo "ERROR: the transimpedance measures failed"
  set fails = 1
else
  echo "zt_ohm = $&zt100"
  echo "zt_1g_ohm = $&zt1g"
end

{eye_runs(1, "", "")}
let bits_judged = {BITS - FIRST}
echo "crossings = $&count"
echo "bits = $&bits_judged"
echo "latency_ui = $&best"
set phase_s = "$&phase"

* cal run: the signal input sees only the copy, so the slicers must see no data
alterparam calon = 1
reset
tran 1p {T_START + CAL_BITS * UI + UI:.4g} 0 {MAX_STEP:.3g}
let vd = v(vsp) - v(vsn)
let low = 10
let high = -10
let j = {FIRST}
while j < {CAL_BITS}
  let at = {T_START:.4g} + j * {UI:.4g} + $phase_s + {UI / 2:.4g}
  set ats = "$&at"
  let sample = 1e3
  meas tran sample find vd at=$ats
  if sample > 100
    echo "ERROR: no sample at $ats in the cal run"
    set fails = 1
  end
  if sample < low
    let low = sample
  end
  if sample > high
    let high = sample
  end
  let j = j + 1
end
let cal_swing_mv = (high - low) * 1e3
echo "cal_swing_mv = $&cal_swing_mv"

* the same bits at 15 uApp
* Each run starts from the operating point at its own mean, so the mean source scales with the bits. The crossing
* phase is found again, as the stages need not delay a small signal as much as a limited one.
alterparam calon = 0
alterparam light = {LOW_LIGHT:g}
alterparam tck = 0.2n
reset

{eye_runs(LOW_LIGHT, "_15", " at 15 uApp")}

if $fails = 1
  echo "ERROR: the bench has failed measures"
  quit 1
end
.endc
.end
"""


if __name__ == "__main__":
    (HERE / "frontend.sp").write_text(deck())
