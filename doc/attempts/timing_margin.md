# Timing margin at the fast corner

The specification asks for at least 0.15 UI of timing margin at an estimated BER of 1e-12 with 6 ps rms of random
jitter, on the model, at every corner. Before attempt 5, with the loop's default settings, the model bench read 0.20 UI at tt and
0.29 UI at slow, but 0.143 UI at fast (the worst of the eight start phases, 0.149 from start phase 0). The margin
is lost to the lock point: the sign-sign Mueller-Muller loop settles 0.19 to 0.23 UI after the eye centre at fast
(0.09 to 0.15 UI at tt), which is the postcursor shift of DR-14.

All figures below are from `tests/logic/train.py` on `rx_core` in Icarus against the model, from the eight start
phases (0, 8 … 56 codes), each followed by `python3 -m model.report` on the histogram of the 2048 beats after lock.
The model parameters are those the `model` bench measured on the schematic netlists at each corner (with the S2D
that steers its tail). A row gives the worst margin over the eight start phases.

## Attempt 1: a vote bias in quarter votes, typical corner

The bias register adds a signed number of quarter votes to each window's sum, which moves the zero of the
S-curve earlier. On the typical case, 0.5 to 1.5 votes cut the lock offset by up to 0.08 UI, but the dither grew
by about as much and the margin stayed between 0.160 and 0.187 UI. At 2 votes the loop stopped 0.2 UI early and the
margin fell to 0.148 UI. The default bias stayed 0. Details are in the design notes under "Logic".

## Attempt 2: the bias at every corner

Two fresh beats a window, a dead zone of 3 (the defaults), bias from 0 to 2 votes.

| bias (votes) | fast | tt | slow |
|---|---|---|---|
| 0 | 0.143 | 0.200 | 0.285 |
| 0.25 | 0.126 | 0.201 | 0.233 |
| 0.5 | 0.124 | 0.202 | 0.301 |
| 0.75 | 0.146 | 0.201 | 0.233 |
| 1 | 0.147 | 0.204 | 0.204 |
| 1.25 | 0.150 | 0.241 | 0.163 |
| 1.5 | 0.018 | 0.105 | 0.064 |
| 2 | — | −0.039 | −0.012 |

## Attempt 3: a longer window and a smaller dead zone

Three fresh beats a window, or a dead zone of 2, with the bias that suited each.

| fresh beats, dead zone, bias (votes) | fast | tt | slow |
|---|---|---|---|
| 3, 3, 0 | 0.129 | 0.168 | 0.281 |
| 3, 3, 1.25 | 0.150 | 0.233 | 0.233 |
| 3, 3, 1.5 | 0.149 | 0.236 | 0.237 |
| 3, 3, 1.75 | 0.149 | 0.235 | 0.242 |
| 3, 3, 2 | 0.155 | 0.212 | 0.170 |
| 3, 2, 1.5 | 0.151 | 0.212 | 0.270 |
| 2, 2, 1 | 0.149 | 0.234 | 0.241 |
| 2, 2, 1.25 | 0.147 | 0.235 | 0.163 |

The settings that reach 0.15 UI at fast do so by at most 5 thousandths of a UI, with the locked code spread over
up to 11 codes at some start phases, so we kept the defaults.

## Attempt 4: a zero in the S2D against the photodiode's transit pole

The step response of the front end explains the late lock better than the LA's compression does. The fitted pulse
at the S2D output (model bench measurements, schematic, fast / tt / slow) has a postcursor h1 of 0.089 / 0.056 /
0.015 of its peak against a precursor of 0.007 / 0.007 / 0.015: at fast the TIA is damped (its input impedance is
flat near 50 ohm to 2 GHz, ngspice AC of the model's chain deck), so the photodiode's 813 MHz transit pole leaves a
tail, while at slow the TIA peaks and cancels it. The sign-sign detector's S-curve is a step: without noise the
mean vote is -0.5 up to code 58 and +0.5 from code 59 at fast, flat on either side, so the loop sits where h1 =
h-1, 0.2 UI after the eye centre. Scaling the model's LA limit by 1.5, 2, 3 and 10 at fast (the limiter made
nearly linear) left the zero at 0.208 UI, so the LA's compression does not set it; that reading of attempts 1 to 3,
first written below, was wrong.

A capacitor across the S2D's 670 ohm degeneration (both pairs, an ideal capacitor in a copy of the netlist) puts a
zero near the transit pole. The chain transient of the model's measurement was rerun with it, the pulse refitted,
and the rest of each corner's parameters kept; margins below are from `model.report` at the S-curve zero without
dither, then from the eight start phases of `tests/logic/train.py` with the loop's defaults.

| capacitor | fast: zero, margin | tt: zero, margin | slow: zero, margin |
|---|---|---|---|
| none | 0.210 UI, 0.195 | 0.138, 0.266 | 0.034, 0.357 |
| 0.15 pF | | 0.097, 0.301 | -0.075, 0.288 |
| 0.2 pF | 0.229, 0.190 | -0.050, 0.336 | -0.117, 0.257 |
| 0.25 pF | 0.203, 0.186 | -0.114, 0.282 | -0.138, 0.221 |
| 0.3 pF | 0.127, 0.294 | -0.153, 0.247 | -0.155, 0.227 |
| 0.35 pF | -0.047, 0.347 | | |
| 0.45 pF | -0.153, 0.244 | | |

The zero opens the eye (0.95 to 0.98 UI at fast) and cuts the postcursor to under 0.01 of the peak at fast, but it
also takes away the ISI the detector reads: the zero jumps by 0.1 to 0.3 UI between neighbouring capacitor values,
and in training with 0.3 pF the locked code wandered over 9 to 13 codes at fast. Worst of eight start phases with
0.3 pF: 0.129 UI at fast, 0.154 at tt and 0.135 at slow, below the 0.143 / 0.200 / 0.285 without it. The capacitor
was not kept.

## Attempt 5: the error slicer's clock delayed

The loop settles the error samples at the S-curve's step, so the step can't be moved, but the data slicers can be
moved away from it. `rx_edly` clocks the error slicer from clk_ib through one inverter: clk_ib falls where clk_i
rises, so clk_e rises one inverter delay after clk_i. The loop then holds the error samples where it did before,
and d0 and d1 sample that delay earlier.

First a model emulation (the error samples taken a fixed time after d0 in `model/lane.py`, on a copy, with the
block runs of attempt 4's baseline): a 40 ps delay gave 0.202 / 0.268 / 0.234 UI at fast / tt / slow, 70 ps gave
0.265 / 0.332 / 0.194. The delay wanted is the S-curve zero's offset, about 104 / 69 / 17 ps at fast / tt / slow,
while a CMOS delay grows the other way; the margin holds while the lock offset stays within about 0.12 UI, so the
delay must be at least about 45 ps at fast and at most about 75 ps at slow.

Two inverters on clk_i (3/6 um then 10/20 um) measured 61 / 77 / 98 ps in the lane's clock path (model bench's
PI decks, schematic): 0.245 / 0.303 UI at fast / tt but 0.098 UI at slow, where the data slicers locked 0.16 to
0.20 UI early. One inverter on clk_ib (2.5/5 um), whose delay spreads less over the corners, measured 45 to 47 /
61 to 64 / 75 to 78 ps:

| corner | delay clk_e - clk_i | lock offset (start 0) | lock time, worst of 8 | margin, worst of 8 |
|---|---|---|---|---|
| tt | 61 to 64 ps | +0.010 UI | 4.41 us | 0.305 UI |
| slow | 75 to 78 ps | -0.138 UI | 3.84 us | 0.185 UI |
| fast | 45 to 47 ps | +0.102 UI | 4.68 us | 0.189 UI |

(`signoff sim signoff/rx.toml model --corner C` on the schematic netlists, with the loop's defaults.) The row is
met at every corner, and kept.

## On the TIA's extraction

With the lane on the drawn TIA's capacitance-only extraction (CI's `signoff run`, the `model` bench), the row fails
again at slow: 0.108 UI, worst of eight start phases (0.124 to 0.175 for the others), with the data slicers locked
0.15 to 0.19 UI early. tt reads 0.274 and fast 0.195 UI. The extracted TIA peaks more at slow (1.72 dB) and the
S-curve's zero there moves to about 8 ps before the eye centre, so the 77 ps of `rx_edly` at slow is too much,
while fast still wants about 105 ps.

## Attempt 6: a shorter error-clock delay, chosen on the extraction's block runs

We first scanned the delay in the model alone: the block runs of the three corners on the extraction
(`signoff sim signoff/rx.toml modelparams --corner C`), with clk_e set to clk_i plus a fixed delay on a copy of the
parameters, trained from the eight start phases.

| delay | fast | tt | slow |
|---|---|---|---|
| 20 ps | 0.161 UI | 0.295 UI | 0.236 UI |
| 30 ps | 0.186 | 0.321 | 0.248 |
| 40 ps | 0.191 | 0.290 | 0.238 |
| 50 ps | 0.192 | 0.272 | 0.176 |
| 60 ps | 0.243 | 0.291 | 0.176 |
| 70 ps | | 0.228 | 0.137 |

Fast holds its margin from 25 ps up, so only slow bounds the delay, and the scan asks for under about 50 ps there.
A delay that holds near 50 ps over the corners would suit both ends, so we tried a current-starved stage fed from
the PI's bias line, whose current doesn't follow the process. Measured from clk_i to clk_e in the model's PI deck
(two codes, schematic), an NMOS-starved inverter followed by a driver gave 191 / 217 / 257 ps at fast / tt / slow,
because its slow ramp also slows the driver into the slicer's 35 fF clock input. A PMOS-starved pull-up driving the
slicer directly gave 103 / 120 / 129 ps with 16 um devices and 54 / 69 / 80 ps with 24 um devices and twice the
reference current. The spread falls as the stage gets stronger, because the switch in series takes a growing share
of the delay, and at the size that reaches 50 ps it spreads about as much as a plain inverter.

A plain inverter made faster does the job. Inverters of 4/8 um and 6/12 um measured 33 / 45 / 58 ps and
27 / 39 / 50 ps. A weak NMOS with a strong PMOS (1.5/12 um) has a high trip point, so it starts on clk_ib's falling
edge sooner, and measured 24 / 35 / 46 ps; its slow falling edge (100 ps at slow) only resets the slicer. In the
model bench (`signoff sim signoff/rx.toml model --corner C`, TIA extracted, every other block schematic):

| corner | delay clk_e - clk_i | lock offset (start 0) | lock time, worst of 8 | margin, worst of 8 |
|---|---|---|---|---|
| tt | 37 to 40 ps | +0.005 UI | 3.82 us | 0.320 UI |
| slow | 46 to 49 ps | -0.110 UI | 4.10 us | 0.213 UI |
| fast | 25 to 28 ps | +0.149 UI | 4.44 us | 0.183 UI |

The row is met at every corner, and the 1.5/12 um inverter is kept.

## What the attempts show

The sign-sign detector's S-curve is a step at the point where the pulse's postcursor equals its precursor, and at
fast the photodiode's transit pole, left uncancelled by a damped TIA, puts that point 0.2 UI after the eye centre.
A vote bias can't move a step by less than a whole vote a window, so attempts 1 to 3 traded lock offset for
dither; a zero that cancels the tail (attempt 4) centres the eye but leaves the detector too little ISI to hold
the code. After attempts 1 to 3 we wrote that the LA's compression flattened the S-curve; scaling the model's
limit showed that it does not move the zero. Delaying the error slicer's clock (attempt 5) leaves the loop's
lock point where the detector puts it and moves the data slicers toward the eye centre, which met the row. Once
the TIA was drawn, the zero at slow moved to the eye centre, and the delay was cut to what slow allows (attempt 6).
