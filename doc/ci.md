# CI run and its wall times

The CI run of commit 4ad123e: `.ci/run` in a clean clone (`git clone` of the project beside the shared folder),
with an empty HOME, on the 8-core machine with nothing else running. It exited 0 after about 1371 s (22.9
minutes): `signoff run signoff/rx.toml` gave `SIGNOFF OPEN` (26 of 28 spec rows met, the two open rows
`frontend_swing` and `frontend_transimpedance` standing in `signoff/pending`; faults 4 of 4) and
`signoff run signoff/tia.toml` gave `SIGNOFF PASS`. The earlier runs of 58b4295 and 32c74f9 took 1389 and 1374 s.

| stage | wall time |
|---|---|
| apt packages, `make setup` (virtual environment, packages from PyPI), unit tests (173 pass, 13 s), `rtl-check`, `make layout` | about 0.7 minutes |
| `signoff run signoff/rx.toml`, spec stage (every bench below, eight at a time) | 999 s (16.7 minutes) |
| `signoff run signoff/rx.toml`, faults stage (four planted faults side by side) | 313 s (5.2 minutes) |
| `signoff run signoff/tia.toml` | about 20 s |

Each bench's wall time, from the first to the last file that signoff wrote into its run folder
(`build/signoff/rx/spec/BENCH/CORNER`), with the minute of the spec stage at which it started. The first eight
runs started together; each later one started as a slot came free.

| bench | corner | started at | wall time |
|---|---|---|---|
| `flow` | (library slow and fast) | 0.0 min | 15.7 min |
| `lane` | tt / slow / fast | 0.0 min | 15.2 / 14.5 / 16.6 min |
| `model` | tt / slow / fast | 0.0 min | 7.1 / 6.8 / 7.4 min |
| `logic` | (typical model case, 27 tests and the dither test) | 0.0 min | 7.9 min |
| `noise` | tt / slow / fast | 6.8 to 6.9 min | under 0.1 min each |
| `tia` | tt / slow / fast | 7.0 to 7.3 min | 0.1 to 0.2 min each |
| `slicer` | tt, 30 mismatch samples | 7.3 to 8.0 min | 0.1 min each |
| `pi` | tt / slow / fast | 8.0 min | 1.7 / 1.7 / 1.6 min |
| `pi2` | tt / slow / fast | 8.0 to 9.7 min | 3.5 / 3.7 / 3.5 min |
| `des` | tt, slow, fast at −40 and 85 °C | 9.7 to 12.9 min | 1.0 to 1.2 min each |
| `frontend` | tt, slow, fast at −40 and 85 °C | 13.1 to 14.1 min | 0.9 to 1.2 min each |

| planted fault | wall time |
|---|---|
| `mm_sign` | 3.4 min |
| `old_order` | 3.3 min |
| `pi_q_polarity` (reruns the model's block runs at three corners) | 5.2 min |
| `slicer_code_reversed` | 1.1 min |

The critical path is the `lane` bench at fast (16.6 minutes). The `flow` bench took 15.7 minutes beside the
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
