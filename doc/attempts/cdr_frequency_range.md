# CDR frequency range

A 2 GBd optical link carries up to ±100 ppm at each end, so the plan asks the loop to track ±300 ppm between the
data and the bench clock on every corner's model, with no checker error after lock, in training and in service
(DR-32). At 300 ppm the data moves 1.2 ps a beat, about 0.077 PI code a clk250 cycle. With the loop latency of 6
beats a decision comes every 2 to 7 beats (about 3.3 on average at tt), so the integral path has to carry about a
quarter of a code a decision. As built before this work, its count saturated at 31 and one extra step came each
time the drift passed 512, so it carried at most 31/512 ≈ 0.06 code a decision and the proportional steps had to
make up the rest from a phase pushed toward the edge of the eye.

All runs below are `tests/logic/train.py` on `rx_core` in Icarus with the lane model's new `ppm` option. A run
locks from reset, tracks 2048 beats of PRBS7 and then carries 5000 beats of random traffic in service (`--traffic
5000`). The ±300 ppm runs and the code spreads of attempts 1 and 2 are on the typical case
(`tests/cases/model_tt.json`); "errors" are checker errors after lock, and a word error count near half the bits
means the stream slipped a bit and every later word is misaligned. The lock times and margins at 0 ppm are from the
eight start phases of the `model` bench (0, 8, ..., 56, the worst one given) on the tt parameters that the `model`
bench measured in the CI run at 32c74f9, with the margin from `model.report` on each start's 2048-beat histogram.

| RTL | +300 ppm | −300 ppm | 0 ppm |
|---|---|---|---|
| as built (3a7e8e3) | start 8: locks in 3.44 µs, 16 errors in 15 512 bits, the traffic slips | start 40: one retry, lock 7.82 µs, 18 errors in 15 152 bits, the traffic slips | tt: lock 5.10 µs, 5 codes pp, margin 0.313 UI |

## Attempt 1: a drift of 64 instead of 512

The integral gain eight times larger, the count unchanged (±31, at most 0.48 code a decision).

| +300 ppm | −300 ppm | 0 ppm |
|---|---|---|
| start 8: lock 3.44 µs, no error; start 40: three retries, lock 17.5 µs, no error after | start 8 and 40: one retry each, lock 7.8 µs, no error after lock | start 0 and 24: 2 and 4 codes pp |

Once locked the loop tracks, but acquisition fails: the integral path is off in acquisition, and a window of 16
decisions at 300 ppm lasts long enough for the code to move 3 to 8 codes, against the acquire test's 2. The
acquire and track tests passed only where the loop fell behind for a window.

## Attempt 2: the integral path from acquisition, the window tests on the proportional steps

The integral path runs whenever the loop does, and the acquire and track tests count only the proportional steps,
since the extra steps are the frequency and not a moving lock point (the loss-of-lock test still counts every
step). Drift 64 as in attempt 1.

| +300 ppm | −300 ppm | 0 ppm |
|---|---|---|
| start 8 and 40: lock 3.44 and 4.48 µs, no error, no slip | start 8 and 40: lock 4.34 and 4.61 µs, no error | start 0: 18 codes pp, the locked code wanders over 36 to 53 |

The range is there, but with the large gain in lock the locked code wanders: not kept.

## Attempt 3: a large gain in acquisition and a small one in lock

The count widened to ±248 over a drift of 512 (at most 0.48 code a decision), moving by 8 a decision while
acquiring and by 1 once tracking. A decision's extra step now comes from the count before its own direction, which
takes three compares of `twice` a side instead of seven.

| change | ±300 ppm (starts 8, 24, 40) | 0 ppm |
|---|---|---|
| as described | +300 from start 8: 8 errors and a slip | start 0: the code runs 64 codes, 15 errors |
| the count starts at the first decision against the one before | no error from four starts | `logic`: `walk_128_codes`, `prbs_test_lock_falls_with_sync` and `service_random_traffic` fail, `dither_in_lock` 5 codes |
| and a step of 2 or 4 in lock | no error | tests pass; tt margin 0.219 or 0.222 UI against 0.313 |

The pull-in of up to 16 codes wound the count up by 8 a code, so at 0 ppm acquisition left the count 40 to 100
from zero, and steps of 1 took thousands of decisions to undo it while the phase sat at the dead zone's edge.

## Attempt 4: keep the count out of the pull-in

| change | ±300 ppm | 0 ppm, tt |
|---|---|---|
| large steps (8) only on the third and later decisions of a run the same way | not run | margin 0.167 UI (start 24) |
| and the first decision once tracking drops a count within 64 of zero | not run | 0.167 UI |
| and a count within 64 of zero moves no code while acquiring | not run | 0.205 UI |
| and a window that ends where it began drops the count while acquiring | errors from 2 of 6 starts (+300 from 8, −300 from 24) | lock 5.10 µs, 5 codes pp, margin 0.314 UI |
| and large steps of 4 on runs once tracking | no error from 6 starts | the same |

The two starts that still erred locked early, in a window where the loop fell behind with the count still idle,
so the small steps had to learn the whole offset after lock. Large steps on runs in lock learn it within a few
windows, and at 0 ppm runs of three decisions the same way are rare in lock. This version is kept (DR-32 in the
review table). The logic then missed setup after routing, first by 1.09 ns (the idle select in front of the drift's
add) and then by 0.33 ns (the count's nine-bit add in the update): the count after each direction and its flags
are now registered a cycle behind the count, and the flow reads +0.0185 ns at slow (`doc/design-notes.md`).

Its figures, from `doc/sweeps.md` (Frequency range) and the `model` bench's training on the three corners:

| corner | range (ppm) | lock (µs) | locked code pp | margin (UI) |
|---|---|---|---|---|
| tt | +300 / −300 | 5.10 (5.10 before) | 5 (5) | 0.3144 (0.3127) |
| slow | +300 / −400 | 4.41 (4.41) | 4 (4) | 0.2209 (0.2211) |
| fast | +400 / −400 | 4.79 (4.79) | 4 (4) | 0.1631 (0.1635) |

Every one of the 24 lock times at 0 ppm is the same as before. The margins of single starts moved by up to 0.034 UI
either way, since the locked code's histogram changes with the small steps' new order, and the worst start's
margin by −0.0004 to +0.0017 UI. `dither_in_lock` reads 4 codes against 3 before (start 44: 58 to 62 against 59 to
62). At ±300 ppm a lock takes up to 7.3 µs at tt (`doc/sweeps.md`).
