# CI run and its wall times

The CI run of commit 58b4295: `.ci/run` in a clean clone (`git clone` of the project beside the shared folder),
with an empty HOME, on the 8-core machine with nothing else running. It exited 0 after 1389 s (23.2 minutes):
`signoff run signoff/rx.toml` gave `SIGNOFF OPEN` (26 of 28 spec rows met, the two open rows `frontend_swing` and
`frontend_transimpedance` standing in `signoff/pending`; faults 4 of 4) and `signoff run signoff/tia.toml` gave
`SIGNOFF PASS`. A second clean-clone run, of 32c74f9 (docs only after 58b4295), exited 0 after 1374 s (22.9
minutes) with every figure of `build/signoff/rx/spec/values.csv` the same, spec stage 1058 s, faults 262 s.

| stage | wall time |
|---|---|
| apt packages, `make setup` (virtual environment, packages from PyPI), unit tests (170 pass, 13 s), `rtl-check`, `make layout` | about 0.7 minutes |
| `signoff run signoff/rx.toml`, spec stage (every bench below, eight at a time) | 1055 s (17.6 minutes) |
| `signoff run signoff/rx.toml`, faults stage (four planted faults side by side) | 279 s (4.7 minutes) |
| `signoff run signoff/tia.toml` | about 20 s |

Each bench's wall time, from the first to the last file that signoff wrote into its run folder
(`build/signoff/rx/spec/BENCH/CORNER`), with the minute of the spec stage at which it started. The first eight
runs started together; each later one started as a slot came free.

| bench | corner | started at | wall time |
|---|---|---|---|
| `flow` | (library slow and fast) | 0.0 min | 16.1 min |
| `lane` | tt / slow / fast | 0.0 min | 16.5 / 15.8 / 17.6 min |
| `model` | tt / slow / fast | 0.0 min | 6.8 / 6.8 / 7.6 min |
| `logic` | (typical model case) | 0.0 min | 5.9 min |
| `noise` | tt / slow / fast | 5.9 to 6.0 min | under 0.1 min each |
| `tia` | tt / slow / fast | 6.1 to 6.5 min | 0.2 / 0.3 / 0.3 min |
| `slicer` | tt, 30 mismatch samples | 6.7 to 7.8 min | 0.1 to 0.2 min each, 1.1 min for the 30 |
| `pi` | tt / slow / fast | 7.8 min | 1.8 / 1.7 / 1.7 min |
| `pi2` | tt / slow / fast | 7.8 to 9.6 min | 3.9 / 3.6 / 3.5 min |
| `des` | tt, slow, fast at −40 and 85 °C | 9.6 to 13.1 min | 1.1 to 1.4 min each |
| `frontend` | tt, slow, fast at −40 and 85 °C | 13.1 to 14.4 min | 1.1 to 1.2 min each |

| planted fault | wall time |
|---|---|
| `mm_sign` | 1.6 min |
| `old_order` | 2.2 min |
| `pi_q_polarity` (reruns the model's block runs at three corners) | 4.6 min |
| `slicer_code_reversed` | 1.3 min |

The critical path is the `lane` bench at fast (17.6 minutes). The `flow` bench took 16.1 minutes beside the
other seven runs: global placement 3.6 minutes, global routing 1.9, detailed routing 4.6 (11 CPU minutes), with
2343, 686, 575, 35 and 0 violations in five passes and 15, 10, 7, 0 after the antenna repair, and no
stubborn-tiles pass (its log, `build/flow/logs/sky130hd/rx_core/base/5_2_route.log`). In the review's CI run of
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
