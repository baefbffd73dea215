# Crossed corners

The locked corners pair slow transistors with a hot die and fast transistors with a cold one, and move the
resistors and capacitors with the transistors. The specification's ranges (1.8 V ± 5 %, −40 to 85 °C, the kit's
resistor and capacitor corners either way) allow other pairings, and a few of them are worse for some blocks.
`make crossed-corners` runs each block's shortest bench once at four of them and tables every figure against its
budget. It is a long sweep, so it runs outside CI.

| crossing | process | vdd | temp | resistors and capacitors | run as |
|---|---|---|---|---|---|
| ss cold | ss | 1.71 V | −40 °C | high | `signoff sim signoff/rx.toml BENCH --corner slow --at temp=-40` |
| ff hot | ff | 1.71 V | 85 °C | low | `signoff sim signoff/rx.toml BENCH --corner fast --at temp=85 --at vdd=1.71` |
| ss, R and C low | ss | 1.71 V | 85 °C | low | corner `ss_rc_low` of `build/crossed/crossed.toml` |
| ff, R and C high | ff | 1.89 V | −40 °C | high | corner `ff_rc_high` of `build/crossed/crossed.toml` |

## How the target works

The target draws the TIA first (`make layout`), because every bench that holds `rx_tia` simulates its
capacitance-only extraction. It then runs `benches/crossed_corners.py`, which does the following:

1. It writes `build/crossed/crossed.toml` from `signoff/rx.toml`: the same `[library]`, `[[cell]]` and `[[bench]]`
   entries, the kind, kit and model settings of the limits file that it includes, and the `slow` and `fast`
   corners with their resistors and capacitors turned the other way. It holds no rows and no faults, and it lives
   under `build/` so that CI never runs it. `signoff validate` must accept it before anything is simulated.
2. It runs `pi`, `frontend`, `des`, `post`, `slicerdac`, `slicertime`, `div2`, `tia`, `noise` and `la`, two benches at once on
   one core each. The four crossings of one bench run one after another, each into its own folder
   (`build/crossed/runs/BENCH/CROSSING/`, with what `signoff sim` printed beside it in `CROSSING.out`).
3. It reads the figures from the run's log, because the line that `signoff sim` prints shortens long lists
   ("and 73 more"). Every figure that the line does show must agree with the log. The netlist column comes from
   the netlists that `signoff` wrote for the run.
4. It prints the table, in bold where a figure misses its budget, and the same text goes to
   `build/crossed/table.md`.

A bench that stops (an ngspice error, a failed measure) appears as "stopped" with the reason that `signoff sim`
gave, and the other runs go on. A miss or a stop is a result, not an error of the target. The target exits
non-zero only when a run could not be started or its output could not be read, for example a figure that is
missing or is no number, or a run without netlists.

A budget marked "limit" takes the number of a row of the specification, which binds only at the locked corners,
so at a crossing it gates nothing. "plan" is a budget of the plan or one of the project's own rows (`frontend`,
`des`). "bench" is the bench's own count, and "clk_i" is the 1 GHz clock that the first divider takes. A figure
without a budget is recorded only.

## Results

The table below is the output of one full `make crossed-corners`, run on the cells and decks of 8c04bf4 (the LA
stage of DR-24, the `frontend` bench with its 15 µApp run), with `--jobs 3`. Every figure is named by its bench
(first column), its netlist (second column) and its crossing (column head). The target took 10.5 min of wall time
beside other runs and exited 0. No bench stopped.
The `slicerdac` and `slicertime` rows are from `python3 benches/crossed_corners.py --jobs 2 --benches slicerdac
slicertime` on the slicer of 6a60803 (the trim DAC at the LA's common mode, 2 ps steps), beside the `model` and
`lane` benches; it exited 0.

| bench | netlist | figure | budget | ss cold | ff hot | ss, R and C low | ff, R and C high |
|---|---|---|---|---|---|---|---|
| `pi` | schematic | `inl_deg` INL (°) | ≤ 15 (limit) | 5.722 | 3.021 | 4.167 | 2.215 |
| `pi` | schematic | `inl_deg` INL (°) | ≤ 8 (plan) | 5.722 | 3.021 | 4.167 | 2.215 |
| `pi` | schematic | `dnl_steps` DNL (steps) | ≤ 1 (plan) | 0.4874 | 0.2845 | 0.3574 | 0.2045 |
| `pi` | schematic | `codes` codes | = 64 (limit) | 64 | 64 | 64 | 64 |
| `pi` | schematic | `duty_min_pct` clk_i duty, lowest (%) | ≥ 49 (plan) | **48.76** | 49.38 | 49.42 | 49.62 |
| `pi` | schematic | `duty_max_pct` clk_i duty, highest (%) | ≤ 51 (plan) | 50.29 | 49.77 | 50.05 | 50.15 |
| `pi` | schematic | `skew_min_ps` clk_ib after clk_i, least (ps) | ≥ 490 (plan) | 498.8 | 502.6 | 503 | 500.2 |
| `pi` | schematic | `skew_max_ps` clk_ib after clk_i, most (ps) | ≤ 510 (plan) | **512.1** | 505.1 | 506.6 | 504.7 |
| `pi` | schematic | `swing_mvppd` clock buffer swing (mVppd) | ≥ 300 (plan) | 358.2 | 419.9 | 407.4 | 370.9 |
| `pi` | schematic | `edge_ps` PI input edge (ps) | — | 366.4 | 354.6 | 351.3 | 371.5 |
| `frontend` | rx_tia extracted, rest schematic | `eye_width_ui` eye width at the slicer input (UI) | ≥ 0.75 (plan) | 0.945 | 0.9762 | 0.9794 | 0.967 |
| `frontend` | rx_tia extracted, rest schematic | `eye_open_mv` vertical eye opening (mV) | ≥ 45 (plan) | 298.3 | 258.2 | 234 | 326.7 |
| `frontend` | rx_tia extracted, rest schematic | `sample_swing_mv` spread of the samples at the eye centre (mV) | 300 to 400 (plan) | 332.2 | **287.9** | **254.1** | 371.5 |
| `frontend` | rx_tia extracted, rest schematic | `zt_ohm` transimpedance at 100 MHz (Ω) | ≥ 3000 (plan) | 6380 | 3881 | 3390 | 5173 |
| `frontend` | rx_tia extracted, rest schematic | `zt_1g_ohm` transimpedance at 1 GHz (Ω) | — | 3657 | 2595 | 2375 | 3246 |
| `frontend` | rx_tia extracted, rest schematic | `cal_swing_mv` spread with cal = 1 (mV) | ≤ 4 (plan) | 3.291 | 1.132 | 1.168 | 1.563 |
| `frontend` | rx_tia extracted, rest schematic | `sample_swing_15_mv` spread of the samples at 15 µApp (mV) | ≥ 45 (plan) | 98.98 | 55.84 | 48.89 | 71.02 |
| `frontend` | rx_tia extracted, rest schematic | `eye_open_15_mv` vertical eye opening at 15 µApp (mV) | — | 52.93 | 46.28 | 42.32 | 55.71 |
| `frontend` | rx_tia extracted, rest schematic | `eye_width_15_ui` eye width at 15 µApp (UI) | — | 0.9457 | 0.9966 | 0.9797 | 0.9882 |
| `des` | schematic | `errors` bits in error | ≤ 0 (plan) | 0 | 0 | 0 | 0 |
| `des` | schematic | `bits` bits compared a stream | ≥ 52 (bench) | 52 | 52 | 52 | 52 |
| `des` | schematic | `setup_ps` worst setup on a boundary flop (ps) | ≥ 130 (plan) | 152 | 222 | 174 | 306 |
| `des` | schematic | `hold_ps` worst hold on a boundary flop (ps) | ≥ 130 (plan) | 334 | 202 | 322 | 164 |
| `des` | schematic | `ld_setup_ps` setup of the load strobe (ps) | ≥ 130 (plan) | 210 | 310 | 218 | 346 |
| `post` | schematic | `s2d_gain_db` S2D gain (dB) | — | 1.424 | -0.2379 | -0.2555 | 1.435 |
| `post` | schematic | `s2d_bw_ghz` S2D bandwidth (GHz) | ≥ 3 (plan) | 4.596 | 4.32 | 5.113 | 3.888 |
| `post` | schematic | `la_bw_ghz` bandwidth of the three LA stages (GHz) | ≥ 2 (plan) | 2.318 | 3.025 | 2.961 | 2.483 |
| `post` | schematic | `swing_mvppd` slicer-input swing from a 250 mVpp TIA stand-in (mVppd) | 300 to 400 (plan) | 325.2 | 320.9 | **281.5** | 381 |
| `post` | schematic | `compression_db` compression of the chain, negative (dB) | ≥ -1 (plan) | **-5.245** | **-3.726** | **-3.57** | **-2.508** |
| `post` | schematic | `offset_res_mv` DCOC residual for ±20 mV at the S2D input (mV) | ≤ 5 (plan) | 1.631 | 4.674 | **5.273** | 1.143 |
| `slicerdac` | schematic | `la_cm_v` LA output common mode (V) | — | 1.6 | 1.598 | 1.608 | 1.757 |
| `slicerdac` | schematic | `data_span_low_mv` data DAC below zero at code 0 (mV) | ≥ 64 (plan) | 66.97 | 70.53 | 66.92 | 76.98 |
| `slicerdac` | schematic | `data_span_high_mv` data DAC at code 127 (mV) | ≥ 64 (plan) | 66.04 | 69.36 | 65.8 | 75.71 |
| `slicerdac` | schematic | `data_step_mv` data DAC step of bit 5 (mV) | 0.9 to 1.25 (plan) | 1.047 | 1.102 | 1.045 | 1.204 |
| `slicerdac` | schematic | `level_span_low_mv` error DAC below zero at code 0 (mV) | ≥ 320 (plan) | 351.3 | 332.7 | 321.6 | 421 |
| `slicerdac` | schematic | `level_span_high_mv` error DAC at code 127 (mV) | ≥ 320 (plan) | 345.2 | 327.1 | **316.1** | 412.8 |
| `slicerdac` | schematic | `level_step_mv` error DAC step of bit 5 (mV) | 4.5 to 6.25 (plan) | 5.31 | 5.09 | 4.974 | 6.073 |
| `slicerdac` | schematic | `unresolved` decisions unresolved before the last bisection steps | ≤ 0 (bench) | 0 | 0 | 0 | 0 |
| `slicertime` | schematic | `tdec_ps` decision time (ps) | — | 229.9 | 168.9 | 228.2 | 136.4 |
| `slicertime` | schematic | `tdec_err_ps` error slicer's decision time (ps) | — | 239.5 | 179.3 | 238.7 | 145.2 |
| `slicertime` | schematic | `meas_fails` failed measures | ≤ 0 (bench) | 0 | 0 | 0 | 0 |
| `div2` | schematic | `fmax_ghz` highest toggle rate (GHz) | ≥ 1 (clk_i) | 1.6 | 2.8 | 2 | 3.6 |
| `div2` | schematic | `tcq_ps` clock to q (ps) | — | 348 | 252.7 | 349.7 | 207.7 |
| `tia` | rx_tia extracted, rest schematic | `bw_ghz` bandwidth at 60 µA (GHz) | ≥ 1.5 (limit) | **1.322** | 2.158 | 1.904 | 2.28 |
| `tia` | rx_tia extracted, rest schematic | `bw_ghz_10` bandwidth at 10 µA (GHz) | ≥ 1.5 (plan) | **1.058** | 2.176 | 1.9 | 2.305 |
| `tia` | rx_tia extracted, rest schematic | `bw_ghz_110` bandwidth at 110 µA (GHz) | ≥ 1.5 (plan) | **1.417** | 2.111 | 1.888 | 2.203 |
| `tia` | rx_tia extracted, rest schematic | `zt_ohm` Z_T at 60 µA (Ω) | — | 2584 | 1943 | 1986 | 2390 |
| `tia` | rx_tia extracted, rest schematic | `peaking_db` peaking at 60 µA (dB) | — | 1.151 | 1.412 | 1.683 | 1.234 |
| `tia` | rx_tia extracted, rest schematic | `overshoot_pct` step overshoot at 60 µA (%) | — | 15.86 | 17.61 | 19.31 | 16.36 |
| `tia` | rx_tia extracted, rest schematic | `vout_v_10` output at 10 µA (V) | — | 0.8023 | 0.999 | 0.9954 | 0.9734 |
| `noise` | rx_tia extracted, rest schematic | `irn_ua` input-referred noise, DC to 1.5 GHz (µA rms) | ≤ 1.2 (limit) | 0.4961 | 0.5666 | 0.6173 | 0.4804 |
| `noise` | rx_tia extracted, rest schematic | `irn_ua` input-referred noise, DC to 1.5 GHz (µA rms) | ≤ 0.8 (plan) | 0.4961 | 0.5666 | 0.6173 | 0.4804 |
| `la` | schematic | `gain_db` small-signal gain of one stage (dB) | — | 2.035 | 2.01 | 1.63 | 1.638 |
| `la` | schematic | `swing_mvppd` limited swing of one stage (mVppd) | ≤ 500 (plan) | 452.6 | 460.4 | 414.5 | **548.1** |

Misses: 16
- pi duty_min_pct at ss cold: 48.76 against ≥ 49 (plan)
- pi skew_max_ps at ss cold: 512.1 against ≤ 510 (plan)
- frontend sample_swing_mv at ff hot: 287.9 against 300 to 400 (plan)
- frontend sample_swing_mv at ss, R and C low: 254.1 against 300 to 400 (plan)
- post swing_mvppd at ss, R and C low: 281.5 against 300 to 400 (plan)
- post compression_db at ss cold: -5.245 against ≥ -1 (plan)
- post compression_db at ff hot: -3.726 against ≥ -1 (plan)
- post compression_db at ss, R and C low: -3.57 against ≥ -1 (plan)
- post compression_db at ff, R and C high: -2.508 against ≥ -1 (plan)
- post offset_res_mv at ss, R and C low: 5.273 against ≤ 5 (plan)
- slicerdac level_span_high_mv at ss, R and C low: 316.1 against ≥ 320 (plan)
- tia bw_ghz at ss cold: 1.322 against ≥ 1.5 (limit)
- tia bw_ghz_10 at ss cold: 1.058 against ≥ 1.5 (plan)
- tia bw_ghz_110 at ss cold: 1.417 against ≥ 1.5 (plan)
- la swing_mvppd at ff, R and C high: 548.1 against ≤ 500 (plan)

Wall time of each run, in the order of the columns (s):
- pi: 93, 87, 83, 90
- frontend: 147, 121, 136, 215
- des: 75, 78, 59, 77
- post: 71, 65, 68, 133
- slicerdac: 470, 528, 147, 109 (beside the model and lane benches)
- slicertime: 100, 84, 125, 87 (the same)
- div2: 14, 14, 14, 16
- tia: 12, 14, 16, 16
- noise: 13, 7, 11, 20
- la: 9, 8, 9, 9

Wall time 10.5 min with 3 benches at once.

## What the crossings show

- **The TIA is slowest when cold at ss.** On its extraction it reaches 1.32 GHz at 60 µA (1.06 GHz at 10 µA,
  1.42 GHz at 110 µA) against 1.5 GHz. The locked row `tia_bandwidth` holds at the three locked corners.
- **The post-amplifier now holds its gain, but the TIA follows the resistor corner.** Each LA stage holds its
  gain with a loop of its own (DR-24), and one stage reads 1.6 to 2.0 dB at the four crossings. The TIA's own
  transimpedance still follows the resistor corner, so with low resistors the front end gives 3.9 kΩ at ff hot and
  3.4 kΩ at ss with R and C low (1.6 and 1.5 kΩ before), and 288 and 254 mVppd at the slicer input (151 and 135
  before) against the plan's 300 mVppd. At 15 µApp it keeps 49 to 99 mVppd. With high resistors and ff cold the
  swing is 372 mVppd (523 before), inside the plan's window. The limited swing still reaches 548 mVppd there
  against the 500 mVppd ceiling. The chain compresses 2.5 to 5.2 dB, and the DCOC leaves 5.27 mV at ss with R and
  C low against 5 mV.
- **The clock path is at its edge at ss cold.** clk_i's duty reaches 48.76 % (50 ± 1 %), and clk_ib comes up to
  512.1 ps after clk_i (500 ± 10 ps). The INL is 5.7°, within the plan's 8°.
- **The error DAC reaches +316 mV at ss with R and C low,** less than one 5 mV step short of ±320 mV; its step
  there is 4.97 mV. The data DAC keeps ±65.8 mV or more at every crossing.
- **DES4 holds at every crossing** (DR-18): no bit in error, the worst boundary flop keeps 152 ps of setup (ss
  cold) and 164 ps of hold (ff, R and C high), and the load strobe 210 ps of setup.

## Not run at the crossings

- `slicer`: its figure is the offset after trim over mismatch samples, a row at the locked corners.
- `pi2` and `pistep`: the `pi` bench stands for the clock path. `pi2` (two interpolators and two lanes' wires) is
  a row at the locked corners.
- `tianoise`: `noise` covers the front end from the photodiode to the slicer input.
- `clockloads`: it measures the charge of the clock loads for the clock benches and has no budget.
- `model`, `modelparams` and `lane`: these are the model and the whole lane, not a block's shortest bench, and
  they take 20 to 100 minutes a corner. `modelparams` and `lane` at ss cold are described below.
- `logic`, `flow` and `pd`: no process corner bears on the RTL, the flow times the logic at the cell library's
  own corners, and the photodiode fixture holds no kit device.

## Earlier runs

The first crossed runs, before this target, found the previous S2D failing at ss cold. With the signal through a
pass gate, the `frontend` bench there printed 0.43 kΩ at 1 GHz and stopped with "9 crossings in the judged bits"
of the 17 that the bits hold, so the eye was closed, as the review found (DR-16). The reworked S2D, which steers
its tail between a signal pair and a copy pair, keeps 3.8 kΩ at 1 GHz there.

After `rx_edly` (the 1.5/12 µm error-clock inverter) was added, `signoff sim signoff/rx.toml modelparams` was run
at the two transistor crossings, whose PI decks carry the lane's clock path and loads. At ff hot clk_e came 31.8 to
35.2 ps after clk_i, inside the 25 to 50 ps that the locked corners span. At ss cold the bench stopped: the
model's check found the 64 PI steps adding up to 5.88 ps off a whole turn, against the 3 ps that it allows, so no
model was built there. Read from the same decks, clk_e came 41.3 to 48.4 ps after clk_i and clk_ib 492 to 516 ps.
That closure was listed in the pending items as `pi_walk_cold`.

The fault was in the measurement, not in the clock path. The decks read each code 0.8 to 1.8 ns after its change,
before clk_i had settled from the kick that the change gives the C2C input coupling, and read each deck's lead-in
code 10.8 ns after the start, while the start-up still held it 0.5 to 2.9 ps late (design notes, Model). With
5 ns a code, each read in its slot's last period, and a 22 ns lead-in, `modelparams` completes at ss cold: the
walk closes within −0.48 ps, clk_e comes 42.4 to 47.7 ps after clk_i, clk_ib − clk_i − 500 ps is 2.1 to 6.4 ps,
and no code's clk_i edge moved more than 1.41 ps over the period before it was read (`signoff sim
signoff/rx.toml modelparams --corner slow --at temp=-40`, schematic clock path).

## The lane at ss cold

With the PI table read settled and the LA of DR-24, `signoff sim signoff/rx.toml lane --corner slow --at temp=-40`
(ss, 1.71 V, −40 °C, R and C high, commit ac7ed19, TIA extracted, other blocks schematic) trained the logic on that
crossing's model from eight start phases and ran the transistor lane at the codes found. It read 0 errors in 136
PRBS7 bits, an eye width of 0.942 UI at the slicer input (0.922 UI in the model, 2.2 % apart), lock from reset in
4.02 µs at worst, a timing margin of 0.241 UI at BER 1e-12 (model, worst of eight), the lock point 0.079 UI before
the eye centre, the locked code over 5 codes, 0 errors in 6400 bits of 0.3 UIpp jitter at 1 MHz, and 7.45 pJ/bit.
The TIA's bandwidth at this crossing stays below the plan's 1.5 GHz (`tia_cold_bandwidth`), and the lane still
carries the data.
