# CI run and its wall times

## The CI runs of 1fa4185 and f0a292e, over the budget

`.ci/run` in a clean clone, with an empty HOME, on the 8-core machine with nothing else running but a process table
read every 20 s:

| commit | exit | whole run | spec stage | faults stage | `SIGNOFF` |
|---|---|---|---|---|---|
| 1fa4185 (the PI decks with the slicers as their clock-input charge) | 0 | 2864 s (47.7 min) | 1938 s, 40 of 40 rows | 810 s, 5 of 5 | PASS for rx and tia |
| f0a292e (the slicer bench without its raw search; eight trainings at once) | 0 | 2815 s (46.9 min) | 2161 s, 40 of 40 rows | 549 s, 5 of 5 | PASS for rx and tia |

Both are over the plan's 40 minutes, which `signoff/pending` lists as `ci_time_budget`; the attempts that led here
are in `doc/attempts/ci_time_budget.md`. The branch's first clean-clone run (cb47c23) took 4207 s, and the
project's CI of that commit failed after 3709 s on `logic_failures`, the logic bench having taken 19.6 of its 20
minutes in the run here.

Each bench's wall time in the run of f0a292e, from the first to the last file in its run folders, and its CPU
seconds from the process table (a process that ended between two readings loses up to 20 s):

| bench | runs | started at | ended at | wall time a run | CPU s |
|---|---|---|---|---|---|
| `flow` | 1 | 0.0 min | 32.4 min | 32.4 min | 3076 |
| `lane` | 3 | 0.0 min | 28.0 min | 23.7 to 28.0 min | 4484 (the transients 715 to 897 s each, and the block runs at the corners where it measured) |
| `model` | 3 | 0.0 min | 8.7 min | 8.3 to 8.7 min | 404 (trainings; the block runs counted with `lane`) |
| `logic` | 1 | 0.0 min | 11.2 min | 11.2 min | 1341 (five groups of 234 to 304 s) |
| `noise`, `tia` | 6 | 8.3 to 9.1 min | 9.5 min | 0.1 to 0.6 min | 65 |
| `slicer` | 30 | 9.2 min | 12.7 min | 0.2 to 0.6 min | 238 |
| `pi` | 3 | 12.5 min | 16.6 min | 3.5 to 4.0 min | 488 |
| `pi2` | 3 | 12.7 to 16.6 min | 26.1 min | 9.7 to 10.2 min | 1396 |
| `frontend` | 6 | 16.6 min | 31.7 min | 5.4 to 6.5 min | 1699 |
| `des` | 6 | 26.1 min | 31.8 min | 2.3 to 2.7 min | 692 |
| `slicerdac` | 6 | 30.6 min | 35.2 min | 2.2 to 3.5 min | 944 |
| `dcoc` | 6 | 31.8 min | 36.0 min | 2.0 to 2.3 min | 653 |

The spec stage used 15 902 CPU s in 2161 s (7.4 cores on average; 14 104 s in 1938 s in the run of 1fa4185, whose
lane transients took 656 to 817 CPU s against 715 to 897 s here for the same decks), so it is bound by the
machine's throughput. A corner's block runs took 5 minutes of wall time against 14 to 20 before (the PI decks
about 45 CPU s each instead of 250 to 366). In the faults stage `pi_q_polarity` measured and trained two corners
at a time (7.6 minutes) and `slicer_code_reversed` ran its 30 samples one after another (9 minutes; 13.2 at
1fa4185, whose slicer bench read the raw threshold too).

## The CI run of 73a0a81

`.ci/run` in a clean clone of 73a0a81 (branch `loop`: the loop of DR-49 to DR-60 with the relearning fix, the PI
walk in six decks, and the measurement shared by the `model` and `lane` benches), with an empty HOME, on the
8-core machine with nothing else running, exited 0 after 1709 s (28.5 minutes): `signoff run signoff/rx.toml`
gave `SIGNOFF PASS` (29 of 29 spec rows in 1251 s, faults 5 of 5 in 403 s) and `signoff run signoff/tia.toml`
gave `SIGNOFF PASS`. At each corner one bench made the measurement and the other took it (`measure.log` in the
run folders: the lane bench's at slow and fast, the model bench's at tt). The `logic` bench ran 35 tests with no
failure; `dither_in_lock`, `level_ramping_swing` and the two fill tests at ±300 ppm failed and are listed.

Each bench's wall time, from the first to the last file in its run folder, with the minute of the spec stage at
which it started:

| bench | corner | started at | wall time |
|---|---|---|---|
| `flow` | (library slow and fast) | 0.0 min | 20.8 min |
| `lane` | tt / slow / fast | 0.0 min | 18.6 / 17.8 / 20.3 min |
| `model` | tt / slow / fast | 0.0 min | 9.1 / 8.9 / 9.6 min |
| `logic` | (typical, slow and fast model cases, 35 tests) | 0.0 min | 9.4 min |
| `noise`, `tia`, `slicer` (30 samples) | | 8.9 to 10.1 min | 0.1 to 0.3 min each |
| `pi` | tt / slow / fast | 10.1 min | 1.5 min each |
| `pi2` | tt / slow / fast | 10.1 to 11.6 min | 3.6 / 4.0 / 3.8 min |
| `des` | tt, slow, fast at −40 and 85 °C | 11.6 to 15.1 min | 1.0 to 1.5 min each |
| `frontend` | tt, slow, fast at −40 and 85 °C | 15.4 to 18.3 min | 2.3 to 3.2 min each |

The spec stage ended with the flow and the lane at fast, about 21 minutes in. The faults stage is
`pi_q_polarity`'s model runs at three corners, one after the other.

The CI run of commit 6879867: `.ci/run` in a clean clone (`git clone` of the project beside a copy of the shared
folder), with an empty HOME, on the 8-core machine with nothing else running. It exited 0 after 2267 s (37.8
minutes): `signoff run signoff/rx.toml` gave `SIGNOFF PASS` (29 of 29 spec rows, faults 4 of 4) and
`signoff run signoff/tia.toml` gave `SIGNOFF PASS`. The runs of 4ad123e and 8f29b7b took 1371 and 1369 s. The plan's
budget for the whole of CI is 40 minutes, so this run leaves 2.2 minutes. Two changes made it longer. The model's PI
decks now read each code settled (2.2 times their CPU time, six times a run), and the `frontend` bench also runs
15 µApp.

| stage | wall time |
|---|---|
| apt packages, `make setup` (virtual environment, packages from PyPI), unit tests (180 pass, 11 s), `rtl-check`, `make layout` | about 0.7 minutes |
| `signoff run signoff/rx.toml`, spec stage (every bench below, eight at a time) | 1668 s (27.8 minutes) |
| `signoff run signoff/rx.toml`, faults stage (four planted faults side by side) | 540 s (9.0 minutes) |
| `signoff run signoff/tia.toml` | about 30 s |

Each bench's wall time, from the first to the last file that signoff wrote into its run folder
(`build/signoff/rx/spec/BENCH/CORNER`), with the minute of the spec stage at which it started. The first eight
runs started together; each later one started as a slot came free.

| bench | corner | started at | wall time |
|---|---|---|---|
| `flow` | (library slow and fast) | 0.0 min | 22.2 min |
| `lane` | tt / slow / fast | 0.0 min | 25.5 / 24.6 / 27.8 min |
| `model` | tt / slow / fast | 0.0 min | 14.6 / 14.0 / 15.2 min |
| `logic` | (typical model case, 27 tests and the dither test) | 0.0 min | 11.6 min |
| `noise` | tt / slow / fast | 11.6 to 11.8 min | 0.1 to 0.3 min each |
| `tia` | tt / slow / fast | 12.1 to 12.8 min | 0.3 to 0.4 min each |
| `slicer` | tt, 30 mismatch samples | 13.2 to 14.9 min | 0.1 to 0.2 min each |
| `pi` | tt / slow / fast | 14.9 to 15.1 min | 2.3 / 2.4 / 2.3 min |
| `pi2` | tt / slow / fast | 15.2 to 17.3 min | 5.2 / 4.6 / 4.7 min |
| `des` | tt, slow, fast at −40 and 85 °C | 17.4 to 21.9 min | 1.2 to 1.9 min each |
| `frontend` | tt, slow, fast at −40 and 85 °C (100 and 15 µApp) | 22.0 to 24.4 min | 2.3 to 2.8 min each |

| planted fault | wall time |
|---|---|
| `mm_sign` | 3.7 min |
| `old_order` | 3.6 min |
| `pi_q_polarity` (reruns the model's block runs at three corners) | 9.0 min |
| `slicer_code_reversed` | 1.1 min |

The critical path is the `lane` bench at fast (27.8 minutes). At the start the six `model` and `lane` runs each
start three PI decks at once, beside the flow's threads and the logic, so every one of them runs slower than it
does alone (the `lane` at tt took 15.2 minutes in the CI run of 4ad123e, with the same start). The CPU time per bench was not
recorded in this run. Bringing the lane's and the PI decks' cost down is the next CI work (DR-55).

## Earlier runs

In the run of 4ad123e the critical path was the `lane` bench at fast (16.6 minutes). The `flow` bench took 15.7 minutes beside the
other seven runs, detailed routing 4.5 of them, with 2222, 662, 580, 49 and 0 violations in five passes and 9, 2,
0 after the antenna repair, and no stubborn-tiles pass (its log, `build/flow/logs/sky130hd/rx_core/base/5_2_route.log`).
The `logic` bench grew from 5.9 to 7.9 minutes with the eight tests of DR-32 and DR-34 to DR-38. In the review's CI run of
e5d6c54 the same bench took 32 minutes, 19 of them in detailed routing.

Not run in CI: the benches that no locked row reads (`modelparams`, `pd`, `tianoise`, `la`, `post`, `pistep`,
`clockloads`, `slicertime` and one more, as signoff's note lists them), the release bars (`--release`), and the
make targets whose results are recorded in their own documents: `make crossed-corners` (`doc/corners.md`),
`make sensitivity-sweep` and `make jtol` (`doc/sweeps.md`), `make bathtub`, `make training-trace` and the
other plot targets.

## Costs cut before this run

Part of the wall time came from the benches' own transients, which were cut before the flow was changed. Each
cut was run side by side before and after at tt, with the figures compared:

| bench | change | CPU at tt, before / after | figures at tt, before → after |
|---|---|---|---|
| `pi`, `pi2` | KLU; only the clocks that are measured saved; code 0 held to 14 ns, then 3 ns a code instead of 4 (2 ns slots were tried and moved the delays by up to 3.5 ps, design notes) | about a third less at each corner | INL 2.435° → 2.470° (`pi`), `pi2` INL moved 0.009°; no delay by more than 0.2 ps; swing 363.8 / 327.2 / 390.4 mVppd unchanged |
| `model`, `lane` (the model's block runs) | KLU, only the needed vectors saved, 10 ps step ceiling instead of 5, the chain's bits from 1 ns | 860 → 663 s for the decks | PI tables ≤ 0.042 ps, delay +0.40 ps, taps ≤ 0.134 mV; lock 5.276 → 5.100 µs, margin 0.2936 → 0.3127 UI |
| `lane` | only the 21 probes that it writes saved; ends 0.5 ns after the last bit | 810 → 761 s | every one of its 113 figures unchanged, 144 bits |
| `des` | KLU; the stimulus starts 12 ns into its pattern, 60 ns instead of 72 ns | 227–242 → 134–140 s a run | the same, but for `pq_hold` +2 ps (one step of its grid) |
| unit tests | one OpenBLAS thread a process | about 2 minutes → 25 s | 170 pass |

The lock time and the margin are not smooth in the block runs' figures: nudging the PI table by 0.05 ps moved
them between the same neighbouring values (the locked code dithers between two states, and the worst of eight
start phases picks one), so the change at tt is within that spread; at slow the margin read 0.221 UI against
0.191 and the lock 4.41 µs as before, and at fast 0.1635 against 0.1639 UI with the lock 4.79 against 4.43 µs.

## The logic bench since the seventh review

The `logic` bench runs its 36 tests as three Icarus simulations side by side on one build, one thread each
(`tests/logic/run.py`). At d1b7556, beside a flow run, they took 194, 205 and 231 CPU seconds. A failing test
that `signoff/pending` lists under its own name runs and prints as failed, and counts in `listed_failures` instead
of `failures`. Once any other test has failed the bench's verdict is known, and the tests after it, in every group,
fail at once without running (`--all` runs them anyway). A planted fault's run is therefore short: at d1b7556
`mm_sign`, `old_order` and `integral_lag_step` each failed the bench (26, 27 and 25 failures) in 27, 25 and 92 s of
wall time, against 3.7 and 3.6 minutes for the first two in the run of 6879867.

## The CI run of 925f84e, over the budget

`.ci/run` in a clean clone of 925f84e (branch `loop`), with an empty HOME, on the 8-core machine with nothing
else running, exited 0 after 2839 s (47.3 minutes). `signoff run signoff/rx.toml` gave `SIGNOFF PASS` (29 of 29
spec rows in 1750 s, faults 5 of 5 in 1029 s) and `signoff run signoff/tia.toml` gave `SIGNOFF PASS`. That is
7.3 minutes over the plan's 40, so this commit is not on `main`.

The faults stage grew from 368 s in the run of ef9195f to 1029 s. With the fifth planted fault
(`integral_lag_step`) signoff runs each fault with one job instead of two, and `pi_q_polarity`, whose `lock_time`
row needs the `model` bench at all three corners, ran its corners one after the other (5.3, 5.6 and 6.6 minutes)
instead of two at a time. Its PI decks also took 1.5 to 2.2 times the CPU seconds of the same decks in the run of
ef9195f (306 against 142 s for the slowest at fast), on the same netlists, so part of the growth is the
machine's. The logic faults took 8 to 81 s. The spec stage took 29.2 minutes against 19.0 for ef9195f, whose `logic`
bench held 27 tests against 35 now; the other benches' wall times in this run were not read. The budget is listed in `signoff/pending` (`ci_time_budget`). The model bench's PI decks, three runs of about 21 codes
each at a corner, are the stage's long pole. Splitting them into more runs would shorten it, and that was not
done here.

## The CI run of b0f2389, and the measurement shared by two benches

`.ci/run` in a clean clone of b0f2389 (the PI walk in six decks of 10 or 11 codes on six workers instead of three
of 21 or 22 on three), with an empty HOME, alone on the 8-core machine but for one single-threaded probe of the
loop, exited 0 after 2715 s (45.3 minutes): `SIGNOFF PASS` for rx (spec 29 of 29 in 2042 s, faults 5 of 5 in
617 s) and for tia. The faults stage fell from 1029 to 617 s, since `pi_q_polarity`'s model runs, one corner after
another, now walk the PI in six decks side by side (about 175 s of measurement a corner). The spec stage grew from
1750 to 2042 s.

A process table read every 20 s through that run's spec stage adds up to about 14 400 CPU seconds, 30 minutes of
the whole machine, so the stage was bound by the machine's throughput and not by one bench:

| what | CPU s | share |
|---|---|---|
| the 36 PI decks of the six model measurements (three `model`, three `lane`) | 6 578 | 46 % |
| the lane transients (three corners; the fast one cut off by the sampling window) | about 2 400 | 17 % |
| OpenROAD in the `flow` bench | 1 725 | 12 % |
| the `frontend` runs (six) | 955 | 7 % |
| Icarus: the `logic` bench, the trainings and a probe of about 200 s | 914 | 6 % |
| `pi2` (three), `des` (six), `pi` (three) | 1 433 | 10 % |
| the chain's transient and small decks of the measurements, Magic, KLayout and the rest | 860 | 6 % |

Each PI deck took about 183 CPU s there against 95 to 104 s alone at fast: under full load a process gets much
less done per CPU second on this machine, so the stage's length follows its total work. The `model` and `lane`
benches measured the same blocks at the same corner, from netlists that differ only in their first comment line.
So the lane bench now shares the measurement (`benches/lane.py`, `shared_measure`): it is kept in
`build/model-cache` under a key made from the header, the netlist less its comment lines, the corner's settings
and the model's code, and the second bench at a corner waits on a lock for the first one's result instead of
simulating it again. A changed netlist, as in a planted fault, makes a new key (`tests/test_lane.py`). At tt, run
as `signoff sim signoff/rx.toml model lane --corner tt`, the model bench took the lane bench's measurement and its
rows read the same lock time and margin as the CI run of b0f2389. The lane bench also trains from start phase 0
alone, whose codes it runs at, and from the others only when that start does not lock; the model bench's rows
still read all eight. The measurement's decks now start together on seven workers, so that the last PI deck no
longer waits for the chain's transient.
