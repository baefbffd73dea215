# CI time against the plan's 40 minutes

The plan gives CI 40 minutes on the 8-core machine in a clean clone. With the trim DAC at the LA's common mode
(issue branch `dac`), `.ci/run` in a clean clone with an empty HOME took 4207 s at cb47c23, and the project's CI of
the same commit failed after 3709 s with `logic_failures` failing in the spec stage (the logic bench had taken
19.6 of its 20 minutes in the clean-clone run). Every attempt below is a clean clone of the branch run with
`.ci/run`, empty HOME, nothing else on the machine but a process table read every 20 s.

| attempt | commit | what changed | result |
|---|---|---|---|
| 1 | 83c1616 | the measurement's `slicerdac` deck queued first on eight workers instead of last on seven; the logic bench in five groups of about 230 CPU s instead of four (the longest 414 s); the project's rows longest runs first | stopped 38 minutes into the spec stage with `frontend`, `des`, `slicerdac` and `dcoc` still to run; the three measurements took 1037 to 1182 s of wall time, each PI deck 287 to 366 CPU s, the flow's detailed routing 2232 CPU s at 253 % |
| 2 | 87a55ce | the PI decks carry the d0 and d1 slicers as their measured clock-input charge (the error slicer stays a cell): 102 against about 240 CPU s a deck alone; the measurement runs `slicerdac` at codes 0 and 127 alone; the flow's OpenMP threads wait passively | stopped 24 minutes into the spec stage: the measurements took 484 to 542 s and the model benches ended at 10.3 to 11.1 minutes; global placement took 55 CPU s instead of 288 |
| 3 | 1fa4185 | the error slicer on clk_e as its measured charge too (about 45 CPU s a deck) | exit 0 after 2864 s (47.7 minutes), `SIGNOFF PASS` for rx and tia: spec stage 1938 s, faults 810 s; the `slicer_code_reversed` fault ran its 30 samples one after another for 13.2 minutes |
| 4 | f0a292e | the slicer bench reads the offset after trim alone (17 transients a sample instead of 28); the model and lane benches train the eight start phases at once | exit 0 after 2815 s (46.9 minutes), `SIGNOFF PASS` for rx and tia: spec stage 2161 s (the lane transients took 9 to 11 % more CPU time than at 1fa4185 for the same decks, and the flow ended at 32.4 minutes against 28.5), faults 549 s |

In attempt 3 the spec stage used 14 104 CPU s in 1938 s (7.3 cores on average): the `lane` bench 3938 (its three
transients 655 to 817 CPU s, and the block runs at the corners where it measured), the flow 2810 (detailed routing
1927 CPU s at 256 %), `frontend` 1545, `pi2` 1156, the logic 1110, `slicerdac` 766, `des` 682, `dcoc` 544, `pi`
420, `slicer` 408. The stage is bound by the machine's throughput, so what is left is the work itself: the three
transistor lanes, the routing, and the block benches at both ends of the temperature range. The faults stage used
2267 CPU s in 810 s: its planted faults run one job each, and the PI fault's model runs two corners at a time.

What was not tried: a lane transient split over two processes (its DES4 words and clk250 beats run through the
whole record), a coarser step in the `pi` and `pi2` decks (it moves the locked `pi_inl` row's figure), and moving a
row's bench out of CI, which would take a gate away.
