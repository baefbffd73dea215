# Lock after the frequency is learnt, and holdover through fills

The review's seventh and eighth rounds ask for three things of the loop. `locked` may rise only once the integral
path has learnt the frequency offset, so that no checker error follows at ±300 ppm. In a fill or a period-4
pattern the loop must coast on the learnt rate, so that a 20 µs fill starting 300 beats after lock walks the sample
at most 0.25 UI (8 codes). And the count's spread at 0 ppm may not grow.

Every run below is `rx_core` in Icarus against the typical model case (`tests/cases/model_tt.json`) with the
project's cocotb harness, one thread a run, fixed seeds (the start phase plus one). The attempts were short runs
outside the logic bench: 8 trainings at ±300 ppm from starts 0 to 56, a 20 µs [0, 1] or [1, 0] fill 300 beats after
lock, and 20 000 beats at 0 ppm for the count's spread. Walks here are measured against the data's own phase in the
model, as the logic bench's fill tests do. The "before" figures are today's loop, from `benches/frequency_range.py
--count-spread` on ef9195f at tt: the count 2.95 rms pooled over eight starts (largest peak to peak 22), the code
1.04 rms (largest peak to peak 7).

## Attempt 1: gear by the vote sum's side, streak of balanced windows

As the plan gives it. While the loop lags (the last 16 decisions' proportional steps net two or more), every
decision moves the count a whole step by the side of the vote sum it fell on (no dead zone), 4 on the third and later
stepping decisions of a run. Otherwise a decision moves it by 1/8 the same way. `track` passes after 256 beats of
windows each netting at most 2 codes.

No checker error after lock in 8 of 8 runs at ±300 ppm, lock 5.0 to 7.0 µs. But one run (start 16, −300 ppm)
locked with the count at 40 where the rate needs about 140: a window can net 2 codes while a third of the rate is
missing, and four of them in a row pass the streak. At 0 ppm the count was 2.9 to 3.9 rms. A [0, 1] fill at 0 ppm
walked 15 codes and dropped `locked`: the count was 15 at lock, a false rate the streak let through.

## Attempt 2: the streak's own net, 512 beats

The streak passes only when the proportional steps over all of it net at most 2 codes, 512 beats. The count at
lock came within a few units of its final value, and 0 ppm fills walked 2 codes. But the full steps of 4 kept going
for the 16 decisions the lag test remembers, so the count overshot by up to 60 (185 where 140 was right) and the
streak then waited for the fine steps to bring it back: lock took up to 19.6 µs, and one run of eight did not lock
in 24 µs. Steps of 2 in tracking cut the overshoot but not the wait.

## Attempt 3: what moves the count below the lag

With the fine step only from the vote sum's side (1/8 or 1/32), the count settles where the decisions lean equally
both ways, which is not where the proportional steps net zero. At +300 ppm the count carried 95 to 97 % of the rate
and the proportional steps the rest, so a copy of the count coasted 3 % short: 0.0023 code a beat, 11 to 14 codes
over a 20 µs fill. At 0 ppm the count's mean sat at +1.2 to +2.5. With no fine step below the dead zone (only the
stepping decisions moving the count, by 1/2) the bias went, but the count learnt so slowly below the lag that it
locked 15 to 25 % short at ±300 ppm.

A pull-in after a fill netted its 10 codes within one set of 16 decisions, which the lag test took for a rate: the
count learnt −18 at 0 ppm and the track state timed out. The lag now needs two sets of 16 decisions in a row, each
netting two or more, which a pull-in does not give.

## Attempt 4: the margin at fast

With a stepping decision moving the count 1/2 and one inside the dead zone 1/32, the model bench at fast
(`signoff sim signoff/rx.toml model --corner fast` at a7a5cb3) gave 0.201 UI of timing margin against 0.223 before,
the worst of eight starts. In that start (48) the locked code wandered from 8 to 15 and back over the 2048 beats
of the histogram: the 1/32 steps inside the dead zone random-walk the count, and the dead zone lets the phase
follow it. The same eight trainings on the bench's own params.json at each corner, with `train.py` and
`model.report` as the bench runs them, gave these worst-of-eight margins (UI, tt / slow / fast; before: 0.258 /
0.257 / 0.223):

| below the lag: stepping decision, inside the dead zone | tt | slow | fast |
|---|---|---|---|
| 1/2, 1/32 | 0.318 | 0.257 | 0.201 |
| 1, 1/32 | | | 0.204 |
| 1, 0 (the loop as built, without its run step) | 0.287 | 0.230 | 0.224 |
| 1, and 4 from the third stepping decision of a run, 0 | 0.258 | 0.226 | 0.223 |
| 1/2, 0 | 0.319 | 0.256 | 0.224 |

A streak net of 2 or 1 instead of 3 changed none of them.

## Kept

While the loop lags over two sets of 16 decisions, every decision moves the count a whole step by the side its
vote sum leans (compares of the window without the dead zone). Otherwise a stepping decision moves it by 1/2 and one
inside the dead zone leaves it. Two ways to do without the second set of compares were tried for the floorplan's
sake (design notes, "The larger logic moved the worst paths"): neither kept DR-49's lock. The streak spans 200 beats of windows with evidence, each netting at most 2
codes, and at most 3 codes over the streak. Results are in the datasheet and in the review table (logic bench,
model bench, CI). What stays short is listed in `signoff/pending`. The coast copy comes from the count, which
carries the rate to a few per cent at lock, while a 20 µs fill needs it to about 1.6 % (DR-50's own figure), so
the fill tests walk more than 0.25 UI.

## The rate copy for fills at ±300 ppm

The copy of the count coasts 10 to 20 % off at ±300 ppm, because the count carries only 80 to 90 % of the rate at
lock and settles near 86 % long after it (start 24 at +300 ppm on tt: about −113 at lock and −123 over the next
10 000 beats, where −143 is right). The proportional steps carry the rest. These attempts took the copy from the
rate the code walked instead, with every step of the loop in it. They were run on the typical case and the
slow and fast model cases in Icarus (logic bench fill tests at start 24, `train.py` at eight starts), on the RTL
of 51958a8 with the change named. The last one is branch `fills` (3a9a423).

| attempt | copy | fills at +300 ppm (codes) | fills at −300 ppm (codes) | lock at ±300 ppm, worst of eight |
|---|---|---|---|---|
| as built | the count's 128-beat block sum, seeded at the track pass | 247.6, 374.7, `locked` falls | 172.8, 384.4, `locked` falls | 15.5 / 11.0 / 8.6 µs (tt / slow / fast) |
| 5 | net codes over 1024 evident beats, opened at the first balanced window | 245, 387 (copy 8 % high) | 115, 372 | |
| 6 | the same over 2048 beats | | | no lock: the track state's time-out (2048 evident beats) ends first |
| 7 | 2048 beats opened at the first streak with a small net, never restarted but by a loss of evidence, track time-out raised | 6.5, 6.3 | 6.0, 7.6 | start 16 at −300 ppm on tt: no lock in 21 µs |
| 8 | 7, with track passing once the window is measured and the window opened after 1536 beats at the latest | 6.5, 6.3 | 7.0, 7.1 | 18.3 / 19.3 / 16.9 µs |
| 9 | 8 less 1/128 of the walked rate, for the phase that still settles in the first window | 3.5, 4.3 | 4.0, 3.6 | as 8 |

Attempt 9 passes the three fill tests (1.2 and 1.5 codes at 0 ppm) with no checker error after lock. Its copy at
lock is within ±1.6 % at tt and slow and ±2.2 % at fast, except two starts (tt −300 ppm start 16, +4.7 %, whose
window opened at the deadline; fast +300 ppm start 16, −3.5 %), which would walk more than 8 codes in a fill the
bench does not try. It is not kept on this branch for four reasons. Lock from reset takes 12.3 to 14.1 µs at
0 ppm (4.3 to 5.0 µs before) and up to 19.3 µs at ±300 ppm against the 20 µs limit. The track time-out's
register default must rise from 32 to 64 units, which the register test and table still give as 32. Two flow runs of
attempt 9 with the filter of 3a40a07 (`flow/run.py`, routed netlist) missed setup at slow by 0.175 ns, and by
0.152 ns with a placement density of 0.65, in the integral path and in the window's own net. And the timing margin at tt reads 0.288 UI against 0.319 with the
count's copy, the same trajectory measured 8 µs later. The full logic bench, the frequency-range bench with
traffic and the margins of attempt 9 itself were not run. The fills at ±300 ppm stay listed in `signoff/pending`.

The step from +300 to −300 ppm in service (`service_fill_after_frequency_step`) failed with every attempt and as
built, before the fill: in the runs of these attempts the code kept walking down at about 0.066 code a beat after
the step and the integral stayed negative. On 3a40a07, 39 230 of 79 904 bits differed from the traffic over the
10 000 beats after the step, and the last words aligned with it nowhere. A step of 600 ppm outruns the
proportional steps, the loop slips, and its votes then average out and no longer teach the count. This is in the
filter's relearning, not the copy, and is listed in `signoff/pending`.

## Relearning after a frequency step

`service_fill_after_frequency_step` locks at +300 ppm, steps the data to −300 ppm in service, and 40 µs later
holds a fill. As built it failed before the fill (above). Each attempt was traced through the step with a scratch
cocotb probe on the project's harness (typical case, seed 17, start 40, the count, lag and decisions every 100 or
200 beats), then run through the test itself, on the RTL of 32a17f1 with the change named.

| attempt | change | after the step (typical case) | the test | cost |
|---|---|---|---|---|
| as built | | 15 codes behind after 100 beats with one proportional step; the sample slips a bit every 200 beats or so; count −125 → +38 in 10 000 beats | fails before the fill: the last words align nowhere | |
| 1 | while the loop lags, decide and step by the gear's side (the running vote sum against the bias) in place of the window's dead-zone compares | 3 bits slipped in the first 800 beats, then the lag held: count −124 → +126 by 6 000 beats | not run | puts the running sum's compares into the step's own path, which the routed filter had no slack for; replaced by 2, which gives the same decisions through the registered thresholds |
| 2 | the dead zone off while the loop lags | 3 bits slipped, count −124 → +117 by 4 800 beats, `locked` held | passes: the fill walks 4.8 codes, no error, no slip | the logic bench failed `loop_flags_in_service`: no lock in 5000 cycles at +300 ppm, track timed out once, as its streak needs the quiet windows |
| 3 | 2, only while `locked` is high | as 2 | passes, as 2 | none found: the logic bench (`--all`) gave 0 failures; eight starts at 0 ppm on each corner's model bench params.json (CI run of b0f2389) gave the same lock times, spreads and margins, and at ±300 ppm the same trainings with no checker error after lock; flow/run.py +0.0125 ns setup, +0.108 ns hold |

Attempt 3 is kept. The three bits slipped after the step are not judged: the proportional steps cannot follow
0.154 code a beat (at most one code per seven beats), so the sample falls half a UI behind before the lag holds.
Holding the bits through such a step would take a faster lag test or double steps, and was not tried.
