# CDR dither in lock

The plan budgets the locked code's spread at 2 codes peak to peak. The `model` bench reads up to 4 / 4 / 5 codes
at tt / slow / fast (the worst of eight start phases over the 2048 beats after lock), and the `lock_from_reset`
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
| 3 fresh beats a window | 4, 0.321 | 4, 0.233 | 3, 0.185 |
| integral path's extra steps off | 3, 0.319 | 3, 0.233 | 5, 0.183 |
| drift register 11 bits instead of 9 (integral gain a quarter) | 4, 0.319 | 4, 0.215 | 5, 0.183 |
| dead zone 4 | 4, 0.314 | 5, 0.179 | 5, 0.163 |
| dead zone 4, integral extra steps off | 2, 0.319 | 3, 0.231 | 4, 0.163 |
| dead zone 5 | 0, 0.312 | 0, 0.229 | 0, 0.154 |
| window sum carried across windows until it passes 6 / 8 / 12 | 4 / 4 / 4 | 3 / 3 / 3 | 5 / 5 / 6 |

A dead zone of 5 votes freezes the code once it is locked (0 codes of spread, also under the 0.3 UIpp of 1 MHz
jitter of the `sj` rows, since that jitter stays inside the eye), but the code then stops wherever the loop first
entered the zone, and the worst margin at fast falls to 0.154 UI. A frozen loop would also not follow a slow phase
drift until it has used up most of the eye, so it was not kept. Carrying the sum across windows barely changed the
spread.

The histograms and a trace show where the spread comes from. At fast from start phase 56 (integral extras off)
the code sits on 17 to 19 for 1954 of the 2048 beats and visits 14 to 16 for the other 94. On the typical case from
start phase 24 (`train.py --trace`, RTL as built) the code wanders over 7 to 10 for the whole 8 us after `locked`,
one code at a time, a move every 0.1 to 2.5 us, while the level wanders over 90 to 94. So it is a slow random walk
about the zero, not the loop settling after lock. With about one vote a beat and two fresh beats a window, the
dead zone is passed only when every vote of a window agrees, which near the zero happens by chance every few
hundred beats. We read the wander as the S-curve's mean vote being nearly flat over two to three codes about the
zero: a filter that waits for more votes then moves about as often, which fits the carried sum changing little.
The S-curve's slope there has not been read out yet.

None of these changes is kept. The next step is to read the mean vote against the code near the zero at each
corner, then to steepen it (the votes that each beat throws away, and the level's own wander, which moves the
zero) before any change to the loop filter.
