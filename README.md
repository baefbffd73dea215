# schedsampler-rx

The receive slice of a 2 GBd NRZ optical module receiver on SKY130 (1.8 V ± 5 %, −40 to 85 °C). It takes
photodiode current to 16-bit words at 125 MHz. The lane is half-rate: two data slicers and one error slicer
sample on a 1 GHz clock from a 64-step current-mode phase interpolator, which a baud-rate Mueller–Muller CDR in
the logic steers. Every block of the data path is hand-written SPICE on the kit's transistors, the logic is
SystemVerilog, and a bit-by-bit numpy model built from the blocks' own runs trains the logic at each corner.

```
 bench                                       rx_top
 PRBS7 Iph ─► pd_model ─► in ─► TIA ─► S2D ─► LA1 ─► LA2 ─► LA3 ─┬─► slicer d0 (clk_i)  ─► DES4 ─► d0[3:0]
 (transit pole, Cj, Rs,         (RGCAF)  ▲       ▲               ├─► slicer d1 (clk_ib) ─► DES4 ─► d1[3:0]
  bondwire, pad)                 RC copy └─DCOC──┘ (from LA3)    └─► slicer e  (clk_e)  ─► DES4 ─► e[3:0]
 ck0 ck90 ck180 ck270 ─50 Ω─► CLKBUF I,Q ─► PI ─► C2C ×2 ─► clk_i, clk_ib ─► DIV4 ─► clk250, load strobes
                                                            clk_ib ─► EDLY (one inverter) ─► clk_e
 iref 50 µA ─► BIAS ─► nb lines to every block      th[15:0], pol_i/q ─► PI      trims, level ─► slicer DACs
 rx_core (SystemVerilog, clk250): word[15:0] at 125 MHz, PRBS7, offset calibration, level search, MM CDR, sequencer
```

`rx_top` (`lane/rx_top.spice`) holds `rx_bias`, `rx_clkbuf` and `rx_lane`; `rx_lane` holds the TIA, S2D, three LA
stages with DCOC, three slicers, PI, two C2C, the error slicer's clock inverter EDLY, DIV4 and three DES4. Ports, levels and the PI code table are in
`doc/interfaces.md`, the model in `doc/model.md`.

## Results

The logic trains itself on the model of each corner: `rx_core` runs in cocotb against the model built from that
corner's block runs, from eight start phases, and the transistor lane then runs at the codes it found (PI code,
trims, error level). Figures marked model are estimates from the model with the noise it measured and 6 ps rms
of random jitter. Transistor runs have no noise or jitter, so the lane's 136 to 144 bits prove no low error rate.
The TIA is drawn (`layout/rx_tia.tcl`, `doc/layout.md`), and every bench below that holds it simulates its capacitance-only
extraction; the other blocks are schematics with estimated wire loads.

Runs: the figures of the blocks that DR-24 changed (the LA stage, and with it the front end, the model, the lane
and the timing margin) come from `signoff sim signoff/rx.toml BENCH --corner C` runs of commit ac7ed19, one bench at
one corner ("sim ac7ed19" in the run column), and the CI run of commit 6879867 gave every one of its row figures
again. The CI run of commit 1fa4185 (`.ci/run` in a clean clone with an empty HOME on 8 cores) ended `SIGNOFF PASS`
for `rx` and for `tia` after 47.7 minutes, over the plan's 40 (listed as `ci_time_budget`, `doc/ci.md`). The
trained figures come from the `model` bench at 1fa4185 ("sim 1fa4185"), which holds the DCOC's fast mode and waits,
the drawn offsets, the stationary dither, the slicers' trim DACs at the LA's common mode and the PI decks with the
slicers as their clock-input charge. The transistor lane's rows come from that CI run. The rest come from the CI
run of commit 4ad123e, whose benches hold none of the changed cells.
Each row names its run, bench and netlist (TIA extracted, or schematic). Each bench's wall time is in `doc/ci.md`.
tt is tt/1.8 V/27 °C, slow ss/1.71 V/85 °C with R and C high, fast ff/1.89 V/−40 °C with R and C low.

| figure | tt | slow | fast | limit | run: netlist, bench |
|---|---|---|---|---|---|
| PRBS7 errors / bits compared, whole transistor lane at the logic's codes | 0 / 144 | 0 / 144 | 0 / 144 | 0 / ≥ 127 | CI 1fa4185: TIA extracted, `lane` |
| eye width at the data slicer input, transistors | 0.968 UI | 0.962 UI | 0.974 UI | ≥ 0.5 UI at slow | CI 1fa4185: TIA extracted, `lane` |
| eye width, model / agreement with the transistors | 0.964 UI / 0.42 % | 0.949 UI / 1.29 % | 0.968 UI / 0.64 % | ≤ 20 % | CI 1fa4185: model, `lane` |
| eye centre after ck0, model / transistors | 444 / 450 ps | 8 / 17 ps | 383 / 389 ps | | CI 1fa4185: model, TIA extracted, `lane` |
| energy per bit, bias + clock buffers + lane | 8.68 pJ/bit (17.4 mW) | 7.70 | 9.65 | ≤ 50 at tt | CI 1fa4185: TIA extracted, `lane` |
| lock from reset with the two DCOC waits, worst of eight start phases | 8.22 µs | 8.19 µs | 8.28 µs | ≤ 20 µs | sim 1fa4185: model with the RTL, `model` (4.96 / 5.84 / 5.28 µs without the waits, CI 0986c7d) |
| timing margin at BER 1e-12, the loop's stationary dither and the residual offsets | 0.274 UI | 0.218 UI | 0.206 UI | ≥ 0.15 UI; plan ≥ 0.25 UI, listed | sim 1fa4185: model, `model` (0.296 / 0.272 / 0.228 from the worst of eight 2048-beat histograms; 0.318 / 0.253 / 0.224 from the histograms before the stationary dither, CI 0986c7d) |
| residual offset at a data slicer after training, largest of eight starts | 1.84 mV | 1.91 mV | 0.87 mV | plan ≤ 3 mV | sim 1fa4185: model with the RTL, `model` |
| error slicer's clock after the data slicer's (`rx_edly`) | 37 to 40 ps | 47 to 50 ps | 25 to 28 ps | | sim ac7ed19: TIA extracted, `lane`, `model` |
| lock point after the eye centre (S-curve zero) | −0.002 UI | −0.080 UI | 0.114 UI | plan ±2 codes (0.06 UI) | sim ac7ed19: model, `lane`, `model` |
| locked code, peak to peak over 2048 beats, worst of eight | 4 codes | 4 codes | 5 codes | plan ≤ 2 | as the lock row |
| frequency offset tracked with no error after lock from eight starts, data faster / slower | +400 / −200 ppm (−300 ppm: 8 errors from one start) | +400 / −400 ppm | +400 / −400 ppm | plan ±300 ppm, listed | model with the RTL of 0e6725a, `benches/frequency_range.py` on the remade cases (`doc/sweeps.md`) |
| 0.3 UIpp of 1 MHz jitter: errors / bits | 0 / 6400 | 0 / 6400 | 0 / 6400 | stretch 0 / ≥ 6000 | sim ac7ed19: model with the RTL, `lane`, `model` |
| sensitivity at BER 1e-12 at the loop's lock point (stationary dither, residual offsets) | 12.3 µApp | 14.6 µApp | 12.3 µApp | | sim 1fa4185: model, `model` |
| sensitivity at BER 1e-12 at the best phase, no dither | 11.3 µApp | 11.6 µApp | 11.6 µApp | | sim 1fa4185: model, `model` (14.2 / 15.8 / 13.1 with the start-up offset, sim ac7ed19) |
| input-referred noise, DC to 1.5 GHz | 0.528 µA | 0.594 µA | 0.468 µA | ≤ 1.2 at slow | sim 8c04bf4: TIA extracted, `noise` |
| midband transimpedance to the slicer input (100 MHz) | 5.61 kΩ | 4.93 kΩ | 6.62 kΩ | | sim 8c04bf4: TIA extracted, `noise` |
| front end at −40 / 85 °C: slicer-input swing at 100 µApp | 344 / 330 mVppd | 332 / 320 mVppd | 356 / 341 mVppd | 300 to 400 | sim ac7ed19: TIA extracted, `frontend` |
| front end at −40 / 85 °C: transimpedance at 100 MHz | 6.67 / 4.88 kΩ | 6.38 / 4.93 kΩ | 6.62 / 4.76 kΩ | ≥ 3 kΩ | sim ac7ed19: TIA extracted, `frontend` |
| front end at −40 / 85 °C: slicer-input swing at 15 µApp | 92.7 / 69.2 mVppd | 99.0 / 71.7 mVppd | 92.9 / 68.6 mVppd | ≥ 45 | sim ac7ed19: TIA extracted, `frontend` |
| one LA stage: limited swing / small-signal gain | 481 mVppd / 2.39 dB | 496 mVppd / 1.78 dB | 458 mVppd / 3.25 dB | plan ≤ 500 | sim 8c04bf4: schematic, `la` |
| TIA bandwidth into the S2D, transit pole out | 2.08 GHz | 1.61 GHz | 2.74 GHz | ≥ 1.5 GHz | CI 4ad123e: TIA extracted, `tia` |
| data slicer offset after trim, worst of 30 mismatch samples, inputs at the LA's common mode | 1.05 mV | 1.05 mV | 1.20 mV | ≤ 12 mV at tt | sim 4cd90cc: schematic, `slicer` |
| trim DAC reach at codes 0 and 127 at the LA's common mode, one decision from rest, least end at −40 and 85 °C: data / error level | ±70.3 / ±355.6 mV | ±66.0 / ±343.8 mV | ±73.6 / ±364.0 mV | ±64 / ±320 mV | sim 4cd90cc: schematic, `slicerdac` |
| interpolator INL / DNL over 64 codes | 2.47° / 0.28 | 4.19° / 0.33 | 3.44° / 0.26 | INL ≤ 15° at slow | CI 4ad123e: schematic, `pi` |
| clock buffer swing with two interpolators and two lanes' loads | 364 mVppd | 327 mVppd | 390 mVppd | plan ≥ 300 | CI 4ad123e: schematic, `pi2` |
| DES4: load strobe setup / errors, worse of −40 and 85 °C | 290 ps / 0 | 210 ps / 0 | 340 ps / 0 | ≥ 130 ps / 0 | CI 4ad123e: schematic, `des` |
| logic tests against the typical, slow and fast model cases | 41 tests: 37 pass, 4 fail and are listed (the fills at ±300 ppm, the fill after a frequency step, the period-4 patterns); the dither budget's own test passes at 2 codes | | | 0 failures, ≥ 6 tests | logic bench on the tree of 6a60803 with the remade cases (RTL in Icarus); `offset_half_step` rerun after it took the case's own step |
| TIA layout: DRC, LVS, area | clean, match, 1317 µm² | | | | CI 4ad123e: `signoff run signoff/tia.toml` |
| logic layout: setup / hold slack (worse of slow and fast libraries), DRC, LVS | +0.0127 ns / +0.0858 ns, clean, match | | | ≥ 0 ns, 0, 0 | `flow/run.py` on cal with the DCOC waits (run W8, `doc/attempts/flow_setup_slack.md`): routed `rx_core` |
| logic: cell area, power at 250 MHz (default switching activity) | 85 680 µm², 48.5 mW | | | | `flow/run.py` on cal with the DCOC waits (run W8, `doc/attempts/flow_setup_slack.md`): routed `rx_core` |

The sign-sign Mueller–Muller loop settles its error samples where the pulse's postcursor equals its precursor,
which lies 0.2 UI after the eye centre at fast (the TIA is damped there and the photodiode's transit pole leaves a
tail) and near the centre at slow. The error slicer therefore samples one inverter delay after the data slicers
(`rx_edly`), and d0 and d1 sit that much nearer the centre. The inverter is kept fast (1.5/12 um) because on the
TIA's extraction the zero at slow falls on the eye centre (`doc/attempts/timing_margin.md`). The plan's 2-code
dither budget has a test of its own, `dither_in_lock`, printed apart from the bench's failures; on the case remade
at 6a60803 it reads 2 codes over 1000 beats, while the model bench's 2048 beats from eight starts read 3 to 5 codes
and the budget stays listed; three attempts on the loop filter did not bring the spread down
(`doc/attempts/cdr_dither.md`). The three cases (`tests/cases/model_tt.json` and its slow and fast siblings) were
remade from the `model` bench's block runs at 6a60803 (`python3 -m model.case`), with the slicers' measured steps.

Each LA stage holds its gain as well as its limited swing over temperature and the resistor corner (DR-24). A
narrow and a wide pair share one load, a replica loop holds the sum of their tails times R, and a gain loop moves
current into the wide pair until a half-size replica's step equals a reference that is mostly a ratio of like
resistors (`doc/attempts/la_gain.md`). The front end meets its swing, transimpedance and 15 µApp rows at every
corner at −40 and 85 °C. The chain compresses 4 to 6 dB at 100 µApp, against the plan's 1 dB (listed). Once locked, the lane stays in service on any traffic and retrains only on a loss
of signal or of lock (`doc/interfaces.md`, "Service"). `locked` rises only after a streak of 200 beats shows the
frequency learnt, and at ±300 ppm between the data and the bench clock no checker error follows it from four start
phases on the typical, slow and fast cases. Traffic without phase evidence (fills, 1100) puts the loop in holdover,
where it coasts on the learnt rate: at 0 ppm it holds 20 µs fills within 8 codes (3.8 and 6.3), but 40 µs of 1100
or 0011 walk the sample off the eye with bit errors and `locked` falls on 0011, and at ±300 ppm a fill right after
lock still walks off the eye (both listed; `logic` bench at 3da7025; `doc/interfaces.md`, "Phase evidence and
holdover"). The logic is pipelined to run at 250 MHz and laid out
through the stock OpenROAD flow (`doc/flow.md`). Setup (+0.0081 ns at the slow library, short of the plan's 0.3 ns, listed), hold, DRC and LVS are met after routing, and detailed routing ends without a stubborn-tiles pass (`doc/flow.md`, `doc/attempts/flow_setup_slack.md`). Everything not met
and every part not built yet stands in `signoff/pending`, which CI prints. Each block's shortest bench at the crossed
corners (ss cold, ff hot, resistors and capacitors against the transistors) is run by `make crossed-corners`, and
its results are in `doc/corners.md`.

![Slicer input at tt](doc/plots/eye_tt.png)
![Training from reset at tt](doc/plots/training_tt.png)
![Bathtub at tt](doc/plots/bathtub_tt.png)

## Use

| command | what it does |
|---|---|
| `make lane` | the lane at tt: the blocks measured, the logic trained on their model, then PRBS7 through the photodiode network and every transistor block at the codes found; figures on stdout, the eye at the slicer input in `doc/plots/eye_tt.png` (`make lane CORNER=slow` for another corner; 16 to 18 minutes a corner in the CI run of 58b4295) |
| `make test` | what CI runs: the unit tests of the project's own measurements, the logic's synthesis check, the TIA's layout (`make layout`), `signoff run signoff/rx.toml` at every corner (the logic's flow included) and `signoff run signoff/tia.toml`, then the open list |

Both commands set up their own Python first (`make setup`). It makes a virtual environment of the machine's
`/usr/bin/python3` in `build/venv` and installs numpy, pytest, cocotb and matplotlib from PyPI at the versions
pinned in the `Makefile`. It does so on the first run, and again only when that list or the machine's Python has
changed. Every step of the `Makefile` runs with `build/venv/bin` first on `PATH`, because signoff's bench commands
call `python3` and need cocotb and numpy from there. `make lane` draws the TIA's layout first as well, since the
lane simulates its extraction.

Block benches run one at a time with `signoff sim signoff/rx.toml BENCH --corner tt|slow|fast`, after `make setup`
and `make layout` and with `build/venv/bin` first on `PATH` (`export PATH=$PWD/build/venv/bin:$PATH`); the benches
are listed in `signoff/rx.toml`. `make logic` runs the cocotb tests, `make rtl-check` synthesises `rx_core` in Yosys,
`make case` remakes the typical model case, `make layout` draws the TIA into `build/layout/rx_tia.gds` (`doc/layout.md`),
`make flow` lays out `rx_core` through the stock OpenROAD flow and times, checks and compares it (`doc/flow.md`),
`make sensitivity-sweep CORNER=C` prints the model's estimated BER against input swing (`doc/sweeps.md`),
`make jtol CORNER=C` prints the logic's jitter tolerance on the model (`doc/sweeps.md`), `make crossed-corners`
runs each block's shortest bench at four crossed corners (`doc/corners.md`, about 25 minutes on two cores),
and `make bathtub`, `make training-trace`, `make layout-plot` and `make flow-plot` draw the plots.

## Tools

- ngspice 45 with the SKY130 kit under `$PDK_ROOT` (`sky130A`, models from `libs.tech/combined`).
- `signoff`, the machine's sign-off command. It judges the project against the specification's locked limits
  (`signoff/rx.limits.toml`). Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all
  that failed stands in `signoff/pending`.
- Icarus Verilog 13 and Yosys (with `read_slang`) from the machine; cocotb 2 from PyPI.
- Magic with the kit's device generators draws the TIA; signoff runs Magic, Netgen and KLayout for its DRC, LVS and
  extraction.
- The stock OpenROAD flow under `$FLOW_HOME` (sky130hd) lays out the logic; Magic extracts it and Netgen compares
  it, since the flow's own `make lvs` fails as installed.
- The machine's Python 3 with its `venv` module (Debian's `python3-venv`), and numpy, pytest, cocotb and
  matplotlib from PyPI in `build/venv` (`make setup`). `.ci/run` installs the Debian packages, then runs
  `make setup` and `make test`.

## Tree

| folder | what it holds |
|---|---|
| `cells/` | one leaf cell a file, each a hand-written subcircuit with the reason for each size beside the device |
| `lane/` | `rx_lane` and `rx_top`, included by decks |
| `benches/` | block decks, fixtures (`fixtures.spice`), the model and lane script (`lane.py`), behavioural stand-ins for debugging |
| `rtl/` | `rx_core` and its modules, one a file |
| `model/` | the bit-by-bit model, one function a file, and its block measurements |
| `tests/` | unit tests of the measurements and the model, the cocotb bench of the logic (`tests/logic/`), the typical model case (`tests/cases/`), planted faults |
| `layout/` | the TIA's Magic script and its plot |
| `flow/` | the OpenROAD flow's configuration and constraints for `rx_core`, its run script, DRC and LVS scripts |
| `signoff/` | configurations (`rx.toml` for the slice, `tia.toml` for the drawn TIA), locked limits, open items |
| `doc/` | datasheet, interfaces, model, logic layout, design notes, review table, crossed corners, sweeps, attempts, plots |
