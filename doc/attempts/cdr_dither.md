# CDR dither in lock

The plan budgets the locked code's spread at 2 codes peak to peak. The `model` bench reads up to 4 / 4 / 5 codes
at tt / slow / fast (the worst of eight start phases over the 2048 beats after lock; 3 / 3 / 6 in CI at 1e9a39f,
after the clock buffer's tails were raised), and the `lock_from_reset`
cocotb test, which checks the same budget over 1000 beats from three start phases on the typical case, reads 3
codes (7 to 10) from start phase 24 on the case made on the TIA's extraction. The budget has no row of its own, but
the test counts in `logic_failures`.

All figures below are from `tests/logic/train.py` on `rx_core` in Icarus against the model of each corner (block
runs of the `model` bench on the TIA's extraction, with the 1.5/12 um error-clock inverter), from the eight start
phases, on a copy of the RTL changed as the row says. Each cell gives the worst peak-to-peak code over the eight
starts and the worst timing margin.

| RTL | tt | slow | fast |
|---|---|---|---|
| as built (2 fresh beats, dead zone 3, integral path on) | 4 codes, 0.320 UI | 4, 0.213 | 5, 0.183 |

### Attempt 1: window length and dead zone (register defaults)

| fresh beats, dead zone | tt | slow | fast |
|---|---|---|---|
| 2, 0 | 9, 0.223 | 8, 0.099 | 7, 0.108 |
| 2, 1 | 6, 0.292 | 5, 0.200 | 6, 0.139 |
| 2, 2 | 5, 0.318 | 4, 0.200 | 5, 0.157 |
| 3, 1 | 6, 0.291 | 6, 0.168 | 6, 0.135 |
| 3, 2 | 5, 0.300 | 4, 0.203 | 4, 0.182 |
| 3, 3 | 4, 0.321 | 4, 0.233 | 3, 0.185 |
| 2, 4 (a constant in the RTL; the field holds 3 at most) | 4, 0.314 | 5, 0.179 | 5, 0.163 |
| 2, 5 (the same) | 0, 0.312 | 0, 0.229 | 0, 0.154 |

### Attempt 2: the integral path

| change | tt | slow | fast |
|---|---|---|---|
| integral path's extra steps off | 3, 0.319 | 3, 0.233 | 5, 0.183 |
| drift register 11 bits instead of 9 (integral gain a quarter) | 4, 0.319 | 4, 0.215 | 5, 0.183 |
| dead zone 4, integral extra steps off | 2, 0.319 | 3, 0.231 | 4, 0.163 |

### Attempt 3: the window sum carried across windows until it passes a threshold

| threshold | tt | slow | fast |
|---|---|---|---|
| 6 | 4, 0.299 | 3, 0.217 | 5, 0.158 |
| 8 | 4, 0.323 | 3, 0.233 | 5, 0.158 |
| 12 | 4, 0.323 | 3, 0.234 | 6, 0.158 |

A dead zone of 5 votes freezes the code once it is locked (0 codes of spread, also under the 0.3 UIpp of 1 MHz
jitter of the `sj` rows, since that jitter stays inside the eye), but the code then stops wherever the loop first
entered the zone, and the worst margin at fast falls to 0.154 UI. A frozen loop would also not follow a slow phase
drift until it has used up most of the eye, so it was not kept. Carrying the sum across windows barely changed the
spread.

## What the attempts show

A smaller dead zone makes the spread wider, not narrower, and a longer filter barely changes it, so the spread is
not a sticky loop that moves by chance. It is the width of the S-curve with noise. The model's S-curve with the
slicer noise and 6 ps rms of jitter (`model.scurve`, mean vote per d0 sample, at most 0.5) rises over about four
codes about its zero at every corner: at tt -0.21, -0.17, -0.07, +0.12, +0.29 at codes 15 to 19, at slow -0.37,
-0.26, +0.05, +0.30 at codes 6 to 9, and at fast -0.30, -0.16, +0.01, +0.26 at codes 23 to 26, while without noise
it is a step of one code. The detector compares the postcursor with the precursor, whose difference changes slowly
with phase on a channel with little ISI, so 3 mV of slicer noise spreads its decision over tens of picoseconds.
With about one vote a beat, a window of two or three beats one code off the zero carries well under one net vote of
bias, and a proportional loop of one code a step wanders over the codes where the bias is that small. On the typical
case from start phase 24 (`train.py --trace`, RTL as built) the code wanders over 7 to 10 for the whole 8 us after
`locked`, a move every 0.1 to 2.5 us, which fits this.

A filter long enough for the bias to outweigh the vote noise one code off the zero needs by our estimate some 25 net votes
a step, about 2 us a move, and a dead zone of 5 already freezes the code where it first stops, which costs margin at fast.
So the 2-code budget is out of reach with this detector's vote rate and noise, unless the detector itself gets
steeper: more votes a beat (the d1 = 1 samples and the d0 samples without a d1 transition now give none) or less
noise at the error slicer.

None of these changes is kept, and the budget stays listed with the as-built figures.
