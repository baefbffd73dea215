# Bit-by-bit model

The model gives the slicer-input waveform of the PRBS7, the decisions the logic sees at each clk250 edge, and the
figures that a short transistor run can't give: the Mueller–Muller S-curve, the bathtub of both data slicers, the
timing margin at BER 1e-12 and the sensitivity. It is numpy only (`model/`), and every parameter comes from short
ngspice runs of the blocks at the corner being judged (`python3 -m model.measure`). A figure from it is an
estimate, with the noise and jitter that it states.

## Waveform

The photocurrent of bit k is the 60.39 µA mean plus or minus 50 µA, starting at 5 ns + k UI at the source, as in
the lane bench. The front end (photodiode network, TIA and S2D, loaded by the first LA stage) is linear: its
output is the sum of one measured pulse response per bit,

    y(t) = Σk ak p(t − k UI) + c,   ak = (Ik − 60.39 µA) / 50 µA.

The fit gives c too (`frontend.offset_v`, 3.7 mV at tt), but that is the offset of a transient that starts from
the operating point: under the PRBS the S2D's copy follows the mean and the DCOC takes out the rest. The settled
model therefore takes c = 0 (DR-23), and only the comparison with the lane bench's short transistor run
(`model.waveform.transient`, and the fit's own check) carries the fitted c. The offsets that the settled lane keeps
are the drawn ones of the beat model below.

Each of the three LA stages is then a limiter followed by one pole,

    f(x) = G x / (1 + |G x / L|^n)^(1/n),   y = h ∗ f(x),   h the impulse response of a pole at fp,

with G the stage's gain at 100 MHz and fp its −3 dB frequency, both taken in the chain with its real loads, L the
limit from a DC sweep of one stage into another, and n the knee. Finally the waveform is moved in time so that its
mean zero crossing lies the measured delay after the bit edges. The chain and the transistor lane thus share one
time axis, and a code found on the model samples the transistor lane at the same instant (DR-7).

The knee is the only parameter chosen to match the chain's output rather than taken from a block: it makes the
model's slicer input match the chain's own PRBS transient (golden section between 1.5 and 16 on the rms
difference). A knee near 2.5 is close to a tanh,
and a large one close to a clip at L.

## Beat model

`LaneModel.beat(pi_code, trim_d0, trim_d1, lev_e, cal, dcoc_fast=0)` advances one clk250 cycle. It samples four clk_i edges
(d0), four clk_e edges (e) and four clk_ib edges (d1) at the phase of the code it is given and returns the decisions of the beat
taken two calls earlier (`des_latency_beats`, the DES4's latency). The PI phase is carried unwrapped: stepping
from one code to the next adds the measured step between them, so 64 steps up move the sampling instant by
exactly 1 ns and a beat lasts 4 ns plus the phase moved in it (DR-15). A slicer decides 1 when
v + offset > (code − 64) · lsb. With `cal` set the slicers see no signal, only the path's offset, their own
offsets and the noise.

The path offset at the S2D output is o = `path.offset_signal_v` with `cal` = 0 and `path.offset_cal_v` with
`cal` = 1, since `cal` swaps the S2D's pair. The DCOC is first order. Its low-passed copy y of the path offset
follows

    dy/dt = (o − y) / τ,   τ = `dcoc.tau_fast_s` while `dcoc_fast` is high, `dcoc.tau_s` otherwise,

and every slicer input carries the path's offset k o + (G − k)(o − y), with k the DCOC's settled residual and G
the gain from the S2D output to the slicer. y starts settled at `cal` = 0 and moves once a beat by the exact
exponential over 4 ns. Right after a change of `cal` the slicers see G times the pair step, and once the DCOC has
settled k times the new offset, so a calibration that waits for the DCOC leaves a residual of k times the step in
service, and one that does not leaves more.

Noise and jitter are drawn from a seeded generator. The noise is the corner's rms at the slicer input, drawn afresh
for each slicer (the error slicer samples a clock delay after d0, so sharing d0's draw would be optimistic). The
random jitter (6 ps rms by default) moves each clk_i and clk_ib edge, clk_e carries clk_i's, and sinusoidal jitter
moves the data. `noise=False` turns both off.

## Parameters

`model.measure` writes `params.json` in the run folder. `tests/cases/model_tt.json` is the tt file, committed by
`make case`.

| key | meaning | from |
|---|---|---|
| `frontend.pulse_v` | pulse response at the S2D output per 50 µA, on a 2 ps grid from −1 UI | least squares on the chain's PRBS transient, over the units of the 100 bits |
| `limiter.gain`, `limiter.pole_hz` | each LA stage's gain at 100 MHz and −3 dB frequency | `.ac` of the chain |
| `limiter.limit_v`, `limiter.knee` | limit (half the limited swing) and knee | DC sweep of one stage, fit to the chain's transient |
| `delay_s` | mean zero crossing of the slicer input after the photocurrent's bit edges | chain's PRBS transient |
| `pi.clk_i_s`, `pi.clk_ib_s`, `pi.clk_e_s`, `pi.turn_s` | rising edge of clk_i, clk_ib and clk_e after ck0 for codes 0 to 63, unwrapped, and the phase moved by a walk of 64 codes | clock path with the lane's clock load |
| `noise.slicer_rms_v` | rms noise at the slicer input, 10 Hz to 40 GHz | `.noise` of the chain |
| `noise.input_rms_a`, `noise.zt_ohm` | input-referred noise, DC to 1.5 GHz, and the transimpedance at 100 MHz | `.noise` and `.ac` of the chain |
| `offsets_v` | offsets of the d0, d1 and error slicers | drawn per corner (`model/mismatch.py`) from the spread at code 64 with the inputs at the LA's common mode: the data slicers from the `slicer` bench's 30 mismatch samples (14.8 / 14.7 / 14.6 mV sigma at tt / slow / fast), the error slicer from the `slicerdac` bench's 30 at tt (21.9 mV, taken at every corner); `slicerdac` reads one decision from rest, so the model's error-slicer spread is the single-decision one |
| `lsb_v` | each slicer's trim step, from code 0 to code 127 with the inputs at the LA's output common mode | the `slicerdac` bench's own deck at the corner's temperature; it reads one decision from rest, so the model's error-slicer step is the single-decision one (the datasheet's Results give the larger step with the clock running) |
| `des_latency_beats` | DES4 latency | the interface rules |
| `path.offset_signal_v`, `path.offset_cal_v` | path offset at the S2D output with the signal pair and with the copy pair | drawn per corner (`model/mismatch.py`) from the `s2dpair` bench's 20 mismatch samples: 6.04 / 6.21 / 5.80 mV sigma with `cal` = 0 and 7.46 / 7.69 / 7.13 mV with `cal` = 1 |
| `dcoc.tau_s`, `dcoc.tau_fast_s` | the DCOC's time constant in its normal and its fast-settle mode | the `dcoc` bench, after a change of `cal` |
| `dcoc.residual`, `dcoc.gain` | settled residual at the slicer per volt of path offset (k), and the jump at the slicer per volt of step (G) | the `dcoc` bench |

Each draw's seed is its own readable name, such as "tt slicer d0 offset" or "slow s2d copy pair offset" (its SHA-256),
so that every corner's training calibrates the same real offsets on every run. The draws at tt give the slicers
+26.1, −17.2 and +18.6 mV and a pair step of +12.8 mV; at slow +12.2, −12.9, −31.4 and −6.7 mV; at fast −1.2, +5.9,
−9.2 and +9.2 mV.

The sampling instant is the clk_i (or clk_ib) rising edge at vdd/2 at the slicer's clock pin. The StrongARM's own
delay from that edge to its decision point is not measured, so it is left out of the instant.

## Block runs

Every run includes `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and `benches/fixtures.spice`, and wires the blocks
as `rx_lane` and `rx_top` do. They run at once, one thread each.

| run | what it simulates | gives |
|---|---|---|
| `chain_tran` | photodiode network, bias, TIA, S2D, three LA stages, DCOC, 20 fF wires and the three slicers (clock low), 100 PRBS7 bits from 1 ns (KLU, 10 ps step ceiling) | pulse response, delay, the chain's eye and swing for the check |
| `chain_ac` | the same chain at the 60.39 µA operating point, `.ac` and two `.noise` runs (default solver) | stage gains and poles, noise |
| `la` | one LA stage into another, driven about its own common mode | limit |
| `dcoc` | the front end after a change of `cal`, normal and fast-settle mode | the DCOC's time constants, jump and residual |
| `slicerdac` | the `slicerdac` bench's deck with its list of codes cut to the ends: a data and the error slicer fed at the LA's output common mode through 510 Ω and the 20 fF wire, thresholds at codes 0 and 127 by bisection (2 ps steps) | each slicer's step |
| `pi0` to `pi5` | `rx_clkbuf` with rx_top's 40 fF wires, `rx_pi`, two `rx_c2c` and `rx_edly`, with the three slicers, DIV4 and the three DES4 as their measured clock-input charge (the `clockloads` bench, 34.5, 3.2 and 6.6 fF, as in the `pi` bench); 10 or 11 codes each at 6 ns a code, after a 22 ns lead-in at the code before, so every step of the walk, 63 to 0 included, is taken within one deck (KLU) | clk_i, clk_ib and clk_e after ck0 per code, and how far each code's clk_i edge still moved over the period before it was read |

A run that fails, a measure that is missing, a clock edge read after the end of its code's slot or a walk of 64
codes that does not come back to its start (within 3 ps) stops the command with a non-zero exit.

### Reading the PI table

Each PI deck holds a code for 6 ns, six clock periods, so that every change falls at the same phase of the clock.
A change kicks the C2C's input coupling, and clk_i and the lag of clk_ib behind it settle from the kick with a time
constant of about 1.7 ns at tt. We read a code at the first clk_i edge from 1.7 ns before the end of its slot,
4.3 to 5.3 ns after its change, and take the clk_ib and clk_e edges that follow it. The clk_ib edge, about 505 ps
after clk_i, then comes at least 0.2 ns before the next change, which reaches clk_ib about 250 ps after it starts.
The 5 ns slots read in their last period had taken clk_ib after the next change at 19 codes at tt and 18 at fast,
and read codes 40 and 41 at fast 1.7 and 2.9 ps long. `pi_settle_max_ps` is the most that a code's clk_i edge
moved over the period before the one read.

`make pi-slots CORNER=C` walks the PI of a fresh `modelparams` run again in slots twice as long, each code read 10.3
to 11.3 ns after its change, and prints the largest difference of each table from the run's own. At tt the clk_i,
clk_ib and clk_e tables lie within 0.31, 0.32 and 0.38 ps of the 12 ns reading (`benches/pi_slots.py` on the run of
`signoff sim signoff/rx.toml modelparams --corner tt` at commit 3bc0504, schematic netlists), where the 5 ns tables
of the same bench at 0986c7d lay within 0.40, 0.56 and 0.40 ps of it. At fast the tables lie within 0.51, 0.54 and
0.35 ps, all at code 0 (the 5 ns tables 0.49, 2.56 at code 41 and 0.38 ps), and the clk_i table sits a common −0.18
to −0.51 ps off (within 0.16 ps of its median). That common part does not come from the settling. Before either deck
changes a code, the first deck's lead-in code already reads 0.49 ps apart in the 6 ns and the 12 ns decks at fast
(0.01 ps at tt), and the table takes its place from that deck's first step. At tt most of the clk_i difference is
the kick left in each deck's first code, which the steps carry on to the codes after it (up to 0.23 ps a deck at
tt). The 6 ns slots give the walk 14 % more simulated time than the 5 ns ones.

## Figures

`python3 -m model.report params.json --code C [--histogram 20:3,21:90,22:7] [--offsets D0,D1,E]` prints `name = value`
lines. `--no-stationary` leaves out the margin with the loop's stationary dither and `--no-sensitivity` the two
sensitivities; `--offsets` gives the data and error slicers' residual offsets after calibration, in volts, to the
sensitivity at the lock point.

| name | meaning |
|---|---|
| `eye_width_ui`, `eye_centre_ps` | eye width and centre after ck0 at the slicer input, over the lane bench's 160-bit run and window, with the lane bench's definition |
| `scurve_zero_code`, `scurve_zero_noisy_code` | stable zero of the S-curve nearest the eye centre, noise off and on (fractional code) |
| `scurve_zero_offset_ui` | that zero's sampling instant after the eye centre |
| `margin_d0_ui`, `margin_d1_ui`, `margin_ui` | distance from the mean sampling phase to the nearer wall at BER 1e-12 with the loop's stationary dither, at the worse of the two lock points, and the smaller of the two slicers |
| `lock_points`, `lock_code`, `lock_rms_codes`, `lock_count_rms` | the lock points found (one a UI), and at the worse one the mean code, the code's rms and the integral count's rms |
| `lock_edge_share`, `lock_count_edge_share` | the worse lock point's share of time at the ends of its basin and at the ends of the chain's count range |
| `lock0_code`, `lock1_code`, `margin_lock0_ui`, `margin_lock1_ui` | each lock point's mean code and margin |
| `margin_histogram_ui`, `margin_histogram_d0_ui`, `margin_histogram_d1_ui`, `dither_histogram_pp_codes` | the margin with the codes of `--histogram` (a training run's locked codes) or the one code of `--code` |
| `det_left_*`, `det_right_*` | distance to the latest left and earliest right crossing, no jitter |
| `rj_term_ui`, `noise_term_ui` | 7.03 σ of the random jitter, and of the noise turned into jitter by the slope at the flattest crossing |
| `dither_term_*`, `dither_pp_codes` | half the spread of the phases of the codes whose share reaches 1e-12, and their peak-to-peak in codes |
| `lock_offset_*`, `skew_d1_ps` | mean sampling phase after the eye centre, and clk_ib − clk_i − 500 ps |
| `sensitivity_uapp` | smallest photocurrent swing at which the lane reaches BER 1e-12 at the loop's lock point, with the stationary dither at that swing (see below) |
| `sensitivity_best_phase_uapp` | smallest photocurrent swing whose best sampling phase reaches BER 1e-12 with no dither |

The bathtub adds, for every crossing of one PRBS period, the Gaussian tails of its jitter on both walls:

    BER(x) = (1/127) Σj [Q((x − oj + UI)/σj) + Q((oj − x)/σj)],   σj² = σRJ² + (σv / slopej)²,

with oj the crossing after the eye centre, and then averages it over the locked codes' phases. The error level in
the S-curve is the median of the d0 = 1 samples at each code, which is where the logic's sign-sign search settles.

## Stationary dither

The margin at BER 1e-12 depends on codes that the loop visits a trillionth of the time, which no training run
can count, so the model takes the code's share of time from the loop's stationary distribution (`model/loop.py`).
The loop in lock is a Markov chain that steps at each decision of the loop filter. Its state is the code, the
integral path's count in its fraction units and its drift register, and the direction of the last walk at a
quadrant boundary of the PI. Its rules are those of the RTL with the reset values of the registers.

| rule | value | from |
|---|---|---|
| decision window | votes of 2 fresh beats (8 clock periods), summed with the vote bias against the dead zone | `fresh_beats`, `vote_bias`, `dead_zone` |
| dead zone | 3 votes once tracking (it is off while a locked loop lags) | `rx_cdr_filter` |
| vote bias | 0 quarter votes; its quarters add one more vote to that share of the decisions | `vote_bias` |
| proportional step | one code down when the window's sum with the bias exceeds the dead zone, up when it falls below minus it | `rx_cdr_filter` |
| integral path | the count moves one fraction unit (half a count) with each proportional step and adds to the drift register each decision; an extra code step each time the drift passes 512 | `rx_cdr_filter` |
| time between decisions | 2 beats without a step; with one, a walker cycle a code (one more for a polarity flip when a walk goes on through a quadrant boundary), then 4 more stale beats and 2 fresh | `stale_beats`, `rx_pi_walker` |
| error level | steps once in 8 beats by the sign of its d0 = 1 samples' votes, which were taken before its last step | `rx_level` |

A window's vote sum is the convolution of each clock period's chance of a late, an early or no vote, from the
noisy S-curve at that code (the corner's noise on each slicer, 6 ps rms random jitter shared by d0 and e, its own
on each d1 edge), averaged over the window's 127 alignments on the PRBS7. The error level moves faster than the
code (a step at most every 8 beats, against a code step about every 250), so at each code we take the level's own
stationary spread over its 5 mV codes and average the window's sum over it. Because each level step follows the
level before the last, that spread is wider than a plain sign-sign search would give, as in the RTL.

The chain's stationary distribution over decisions comes from state reduction without subtraction (Grassmann,
Taksar and Heyman), which keeps shares of 1e-30 to their relative precision, and each code's share of time from
the beats spent at it after each decision. The loop's drift at a code is its chance of a step down less that of a
step up. The chain runs over the basin of one stable zero of the drift, bounded by the unstable zeros either side,
and the report takes the lock point in each UI that is nearest the eye centre. The
chain holds up to 10 codes either side and counts of ±3. On the committed cases the basin's ends hold below 1e-18
of the time and the count's ends up to 1.4e-9 (fast), and counts of ±4 leave fast's margin as it is to 1e-4 UI. The
margin weights each code's bathtub by its share, down to shares of 1e-15.

The chain leaves out what it can't hold as a state of a few hundred values: the gear's whole steps of the count
and the dead zone's release while the loop lags (they depend on the last 32 decisions, and at 0 ppm in lock the
RTL never lagged in 917 504 beats from four starts at tt, nor in 262 144 at slow and at fast), the pattern's memory from
one window to the next, the sharing of a d1 sample between two votes, holdover (PRBS7 always carries phase
evidence) and a frequency offset. The drift register is held in 8 bins of 128: each decision moves it a bin the
count's way with the chance count / 128, which puts the tt margin 0.004 UI under that with 16 bins and 0.005 under
32 bins'. The bias's carried quarters are taken with the chance they have at each decision, where the RTL's quarter
count spaces them.

The integral path widens the far tails. Once a run of proportional steps has left the count at −1 or −2, the
drift register takes an extra step outward every 512 or 256 decisions, with no vote against it, until proportional
steps bring the count back. In the long runs below the count sat at −1 or −2 through all 946 beats that tt spent
three or more codes below its centre and at +1 through all 208 above, and likewise at slow and fast. How
regularly the extra steps come matters: taken at random with the chance count / 512 at every decision, they bunch,
and the margin reads 0.220 / 0.138 / 0.138 UI at tt / slow / fast instead of 0.266 / 0.211 / 0.198. With no extra
step at all it would read 0.289 / 0.233 / 0.215 UI.

### Check against the RTL

`tests/logic/train.py --params tests/cases/model_C.json --start 0 --track 16384` gives the locked code's histogram
over 16 384 beats after lock. The code steps about once in 250 beats, so such a window holds some 65 steps, and
its shares below a few per cent are a handful of visits. We ran the same training run from start 0 for 524 288
beats at tt and 262 144 at slow and fast as well (the harness's Loop in a scratch cocotb module, which also
recorded the lag, the count, the level, the decisions and the extra steps; the first 131 072 beats gave the step
rates below). The table gives each code's share of time about the chain's centre code (53, 46 and 60).

| corner | source | −4 | −3 | −2 | −1 | 0 | +1 | +2 | +3 | +4 | mean code | rms (codes) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | chain | 6.2e-06 | 5.5e-04 | 0.018 | 0.19 | 0.55 | 0.23 | 0.016 | 2.0e-04 | 5.6e-07 | 53.03 | 0.75 |
| tt | RTL, 524 288 beats | 6.3e-05 | 0.0017 | 0.020 | 0.21 | 0.53 | 0.23 | 0.017 | 4.0e-04 | 0 | 53.01 | 0.78 |
| tt | RTL, 16 384 beats | 0 | 0.014 | 0.047 | 0.30 | 0.48 | 0.15 | 0.0059 | 0 | 0 | 52.72 | 0.85 |
| slow | chain | 2.1e-06 | 6.8e-04 | 0.037 | 0.43 | 0.47 | 0.064 | 0.0033 | 3.4e-05 | 8.4e-08 | 45.57 | 0.69 |
| slow | RTL, 262 144 beats | 0 | 2.6e-04 | 0.034 | 0.40 | 0.51 | 0.060 | 0.0031 | 0 | 0 | 45.60 | 0.67 |
| slow | RTL, 16 384 beats | 0 | 0 | 0.016 | 0.39 | 0.47 | 0.10 | 0.014 | 0 | 0 | 45.71 | 0.73 |
| fast | chain | 6.1e-05 | 0.0020 | 0.035 | 0.24 | 0.50 | 0.20 | 0.017 | 3.0e-04 | 1.4e-06 | 59.91 | 0.81 |
| fast | RTL, 262 144 beats | 3.4e-05 | 0.0014 | 0.035 | 0.25 | 0.49 | 0.20 | 0.014 | 3.9e-04 | 0 | 59.91 | 0.81 |
| fast | RTL, 16 384 beats | 0 | 0 | 0.072 | 0.21 | 0.57 | 0.15 | 0.0023 | 0 | 0 | 59.80 | 0.79 |

The chain's mean code lies within 0.03 code of the long runs' and its rms within 4 %, and the count's rms is 0.47
/ 0.37 / 0.50 against the long runs' 0.48 / 0.35 / 0.51 at tt / slow / fast. A decision steps the code with a
proportional step 8.6e-3 / 8.2e-3 / 9.1e-3 of the time in the chain and 9.0e-3 / 8.2e-3 / 7.8e-3 in the RTL, and
adds an extra step 2.7e-4 / 1.3e-4 / 2.9e-4 of the time against the RTL's 3.6e-4 / 0.9e-4 / 3.4e-4; both take
2.04 to 2.05 beats a decision. The shares at three and four codes out, one to eight visits in the long runs, agree
within a factor of three, except on tt's early side, where the long run spent 3 times the chain's share three codes
out (seven visits) and 10 times four codes out (one visit). There it took 4 down steps in 5070 decisions at code 51,
where the chain expects 1.4, and 6 up steps in 439 decisions at code 50, where it expects 12.5, so the RTL's early
tail at tt is heavier than the vote chances give, by chance or by what the chain leaves out. Were that side's
shares 3 times the chain's for each code beyond two, the tt margin would read 0.250 UI instead of 0.266. The error level's spread agrees as well: at tt the chain puts 15 / 32 / 33 / 19 % of the time at level
codes 95 to 98 and the long run 13 / 33 / 36 / 18 %. No run lagged, nor entered holdover, in any of these beats,
nor in 131 072 beats from each of starts 8, 24 and 40 at tt. Those three starts lock 0.5 code from start 0
in the model's codes, since a start phase delays the data by whole steps of 15.625 ps where the PI's steps are
uneven, so only start 0 is compared with the chain.

## Sensitivity

The sensitivity is the smallest photocurrent swing at which the lane reaches BER 1e-12 where the loop samples. At
each trial swing the model builds the slicer input at that swing, finds its lock points and their stationary
distributions as above, and averages each code's BER over the distribution. A code's BER is the mean of d0's and
d1's, since each carries half the bits, and each slicer's is every PRBS7 bit's sample against the slicer's Gaussian
noise, averaged over the random jitter, with the residual offset after calibration added at the slicer input
(`--offsets`, zero by default). The worse of the two lock points counts, and a swing whose noisy S-curve has no
stable zero counts as a BER of one half. A bisection from 1 to 100 µApp finds the swing to 0.1 µApp.

`model.sensitivity.lock_ber(params, scale)` gives the estimate at one swing (a fraction of the full 100 µApp), and
`sensitivity(params, target=1e-4)` the swing for another rate, such as one that a logic run can count. The
best-phase figure (`sensitivity_best_phase_uapp`) keeps the earlier definition: the best sampling phase over a UI,
with no dither and no offset.

On the typical case of 0986c7d (zero offsets, the start-up offset), a scratch run of the same harness at 8.73 µApp
(the swing where the estimate with no offset was 1e-4) from start 0 counted
146 checker errors in 524 288 bits, 2.8e-4, and one at 9.0 µApp 74 in 524 288, 1.4e-4. Both data trims calibrate
to code 63 on the model's zero offsets, a threshold 1 mV under zero, and with that residual at both data slicers
the estimate is 2.2e-4 and 1.25e-4. At 8.73 µApp from start 24 the code walked 310 codes in the first 4 700
beats after `locked` rose before it settled, so a logic test at that swing is best run from start 0.

### On the remade cases

The `model` bench (`signoff sim signoff/rx.toml model --corner tt,slow,fast`, commit 0e6725a) trains from eight
starts on each corner's parameters, with the drawn offsets, the pair step and the DCOC, and reports these.

| figure | tt | slow | fast |
|---|---|---|---|
| margin with the stationary dither and the residual offsets (`margin_ui`) | 0.276 UI | 0.228 UI | 0.203 UI |
| margin with the worst training run's 2048-beat histogram (`margin_histogram_ui`) | 0.294 UI | 0.270 UI | 0.212 UI |
| codes whose share reaches 1e-12 | 11 | 10 | 12 |
| lock point after the eye centre, d0 | −0.003 UI | −0.088 UI | +0.113 UI |
| residual offset at d0 / d1 after training (first start) | −1.96 / −0.70 mV | +2.42 / +1.07 mV | +0.39 / −0.98 mV |
| sensitivity at the lock point (`sensitivity_uapp`) | 12.4 µApp | 14.5 µApp | 12.4 µApp |
| sensitivity at the best phase (`sensitivity_best_phase_uapp`) | 11.3 µApp | 11.6 µApp | 11.6 µApp |

The logic bench's `ber_at_lock_point` runs `rx_core` on the typical case at the swing where the estimate is 2e-4
(5.64 µApp) from start 0: it counted 23 errors in 65 536 bits after lock (3.5e-4) against the estimate of 2.6e-4
at the lock point it took, with the residual offsets of −0.96 and −0.70 mV that its calibration left.

Every corner holds the specification's 0.15 UI with the stationary dither, and the plan's 0.25 UI only at tt. At
slow and fast the lock point sits 0.09 and 0.11 UI off the eye centre, which costs those corners more than the
dither does.

## Figures by corner

Each corner's parameters come from `signoff sim signoff/rx.toml model --corner C` on the schematic netlists (the
tt file is `tests/cases/model_tt.json`, written by `make case`), and the figures from `python3 -m model.report`.
The margin is given with no dither at two codes, the one nearest the eye centre and the one nearest the plain
S-curve zero. The lock point and dither of the real loop come from the logic's run against the model, which is
not part of these runs. The transistor figures in brackets are the lane bench's from the README.

| figure | tt | slow | fast |
|---|---|---|---|
| eye width at the slicer input, model (lane) | 0.945 (0.969) UI | 0.956 (0.983) UI | 0.950 (0.974) UI |
| eye width of the transistor chain run | 0.968 UI | 0.984 UI | 0.974 UI |
| eye centre after ck0, model (lane) | 372.1 (380.2) ps | 422.7 (431.5) ps | 323.2 (330.1) ps |
| code nearest the eye centre | 49 | 10 | 21 |
| slicer-input swing, model (chain run) | 293 (288) mVppd | 306 (305) mVppd | 352 (351) mVppd |
| rms of the model against the chain run | 4.2 mV | 4.8 mV | 4.8 mV |
| fitted knee (rms with a tanh knee of 2.5) | 2.95 (9.1 mV) | 2.88 (9.2 mV) | 3.27 (16.6 mV) |
| error slicer's clock after clk_i (`rx_edly`), over 64 codes | 60.5 to 63.7 ps | 75.0 to 78.2 ps | 44.9 to 47.5 ps |
| S-curve zero, noise off / on | 49.27 / 49.28 | 7.03 / 7.22 | 23.82 / 23.68 |
| S-curve zero after the eye centre (data slicer's phase) | 0.019 UI | −0.122 UI | 0.111 UI |
| margin at the eye-centre code / at the zero's code | 0.375 / 0.375 UI (49 / 49) | 0.379 / 0.265 UI (10 / 7) | 0.375 / 0.268 UI (21 / 24) |
| noise over slope, at the zero's code | 0.046 UI | 0.050 UI | 0.043 UI |
| d1 skew, clk_ib − clk_i − 500 ps, over 64 codes | −1.3 to 6.6 ps | −2.7 to 8.7 ps | −0.7 to 6.6 ps |
| sensitivity at BER 1e-12 | 16.9 µApp | 17.6 µApp | 15.6 µApp |
| noise at the slicer, 10 Hz to 40 GHz | 3.11 mV | 3.49 mV | 4.05 mV |
| input-referred noise to 1.5 GHz, transimpedance at 100 MHz | 0.556 µA, 3.57 kΩ | 0.643 µA, 3.89 kΩ | 0.490 µA, 4.90 kΩ |
| PI code 0 after ck0, step range, closure of the 64 steps | 615.0 ps, 10.5 to 18.4 ps, −1.6 ps | 745.0 ps, 8.6 to 19.9 ps, −2.5 ps | 493.3 ps, 11.8 to 19.8 ps, −0.7 ps |
| 7.03 σ of 6 ps rms RJ | 0.084 UI | 0.084 UI | 0.084 UI |

The d1 skew and PI rows come from the earlier 2 ns PI decks. With the 6 ns decks, `signoff sim signoff/rx.toml
modelparams` puts code 0 at 610.1 / 740.4 / 489.4 ps after ck0, the steps at 11.5 to 17.5 / 9.9 to 19.3 /
11.7 to 19.5 ps, the closure at −0.53 / −1.53 / +0.32 ps and the d1 skew at 3.5 to 4.2 / 3.8 to 5.1 / 2.7 to
3.4 ps at tt / slow / fast (commit 3bc0504, schematic clock path). The model's other figures have not been run
again on the new tables.

The sensitivity assumes the corner's noise at the slicer and 6 ps rms random jitter, and no dither. The model's
eye centre sits 7 to 9 ps before the lane's at every corner; note that the chain run holds the slicers' clock
low, so its slicer input carries no kickback.

The block runs cost 8 to 9 CPU minutes and about 3.3 minutes of wall time a corner on eight workers, with the three
corners side by side (`signoff sim signoff/rx.toml model` at tt, slow and fast at once, the code of commit 1fa4185):
`chain_tran` 85 to 87 CPU s, `slicerdac` (the ends alone) 71 to 79 s, the six PI decks 44 to 52 s each, `la` 10 to
42 s, `dcoc` 24 to 27 s and `chain_ac` 8 to 21 s. A code change kicks the C2C input coupling, from which clk_i
settles over about 5 ns at ss, 1.71 V, −40 °C, so the PI decks give each code 6 ns and read it in the slot's last
period, and lead in for 22 ns (design notes, Model). The slicers load clk_i, clk_ib and clk_e as their measured
clock-input charge: as cells, which regenerate every cycle, they made a deck about 240 CPU s instead of 40 s at tt,
and against them the charges read clk_e 2.1 to 2.6 ps later after clk_i and moved no step between codes by more than
0.14 ps (design notes, Model). The report takes about 20 s at tt with both sensitivities (the one at the lock point is
most of it), 1.7 s without them, and 0.6 s without the stationary margin either, as the model bench runs it for
its later start phases.

## Planted fault: the PI's Q polarity wired backwards

`tests/faults/pi_q_polarity.patch` swaps the gates of the Q polarity switches in `rx_pi`. Applied to a copy and
measured at tt, the PI table falls instead of rising: code 0 at 619.1 ps, code 16 at 368.5 ps, code 32 at
118.7 ps, code 48 at −131.0 ps, steps −18.7 to −9.5 ps, 64 steps = −1000 ps. The rest of the parameters are those
of the good circuit. The logic's training run from start phase 0 against these parameters stops after three
retries with the PRBS sync failed, while against the good tt parameters it locks in 3.48 µs at codes 57 to 59
with no checker error over 16384 bits. The fault therefore fails the lock time: in signoff's fault run at commit
bdbda65 the `model` bench failed `lock_time` at every corner. The fault stays aimed at the model's row, since the
specification asks that one circuit fault move a row of the model. The `pi` bench shows it too, and sooner: its
sweep at slow counts 0 codes a cycle instead of 64 with the Q side inverted (`pi_codes`, 2.5 minutes against about
20 for the model at three corners).
