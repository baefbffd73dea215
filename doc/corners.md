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
2. It runs `pi`, `frontend`, `des`, `post`, `slicertime`, `div2`, `tia`, `noise` and `la`, two benches at once on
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

The table below is the output of one full `make crossed-corners`, run on the cells and decks of eb35353. Every
figure is named by its bench (first column), its netlist (second column) and its crossing (column head). The
target took 25.0 min of wall time (24.9 min for the 36 runs, two at a time) and exited 0. No bench stopped.

| bench | netlist | figure | budget | ss cold | ff hot | ss, R and C low | ff, R and C high |
|---|---|---|---|---|---|---|---|
| `pi` | schematic | `inl_deg` INL (°) | ≤ 15 (limit) | 5.642 | 3.015 | 4.168 | 2.172 |
| `pi` | schematic | `inl_deg` INL (°) | ≤ 8 (plan) | 5.642 | 3.015 | 4.168 | 2.172 |
| `pi` | schematic | `dnl_steps` DNL (steps) | ≤ 1 (plan) | 0.481 | 0.2845 | 0.3574 | 0.2045 |
| `pi` | schematic | `codes` codes | = 64 (limit) | 64 | 64 | 64 | 64 |
| `pi` | schematic | `duty_min_pct` clk_i duty, lowest (%) | ≥ 49 (plan) | **48.78** | 49.38 | 49.43 | 49.62 |
| `pi` | schematic | `duty_max_pct` clk_i duty, highest (%) | ≤ 51 (plan) | 50.24 | 49.77 | 50.04 | 50.13 |
| `pi` | schematic | `skew_min_ps` clk_ib after clk_i, least (ps) | ≥ 490 (plan) | 499.1 | 502.6 | 503.1 | 500.2 |
| `pi` | schematic | `skew_max_ps` clk_ib after clk_i, most (ps) | ≤ 510 (plan) | **511.6** | 505 | 506.5 | 504.6 |
| `pi` | schematic | `swing_mvppd` clock buffer swing (mVppd) | ≥ 300 (plan) | 358.2 | 419.9 | 407.4 | 370.9 |
| `pi` | schematic | `edge_ps` PI input edge (ps) | — | 366.4 | 354.6 | 351.3 | 371.5 |
| `frontend` | rx_tia extracted, rest schematic | `eye_width_ui` eye width at the slicer input (UI) | ≥ 0.75 (plan) | 0.9397 | 0.9797 | 0.9856 | 0.9696 |
| `frontend` | rx_tia extracted, rest schematic | `eye_open_mv` vertical eye opening (mV) | ≥ 45 (plan) | 334.8 | 134.3 | 124.9 | 512.3 |
| `frontend` | rx_tia extracted, rest schematic | `sample_swing_mv` spread of the samples at the eye centre (mV) | 300 to 400 (plan) | 368.2 | **151.3** | **134.7** | **522.6** |
| `frontend` | rx_tia extracted, rest schematic | `zt_ohm` transimpedance at 100 MHz (Ω) | ≥ 3000 (plan) | 5946 | **1632** | **1468** | 11739 |
| `frontend` | rx_tia extracted, rest schematic | `zt_1g_ohm` transimpedance at 1 GHz (Ω) | — | 3768 | 1167 | 1099 | 8070 |
| `frontend` | rx_tia extracted, rest schematic | `cal_swing_mv` spread with cal = 1 (mV) | ≤ 4 (plan) | 2.879 | 0.4217 | 0.4028 | 3.44 |
| `des` | schematic | `errors` bits in error | ≤ 0 (plan) | 0 | 0 | 0 | 0 |
| `des` | schematic | `bits` bits compared a stream | ≥ 52 (bench) | 52 | 52 | 52 | 52 |
| `des` | schematic | `setup_ps` worst setup on a boundary flop (ps) | ≥ 130 (plan) | 152 | 222 | 174 | 306 |
| `des` | schematic | `hold_ps` worst hold on a boundary flop (ps) | ≥ 130 (plan) | 334 | 202 | 322 | 164 |
| `des` | schematic | `ld_setup_ps` setup of the load strobe (ps) | ≥ 130 (plan) | 210 | 310 | 218 | 346 |
| `post` | schematic | `s2d_gain_db` S2D gain (dB) | — | 1.428 | -0.2351 | -0.2527 | 1.439 |
| `post` | schematic | `s2d_bw_ghz` S2D bandwidth (GHz) | ≥ 3 (plan) | 14.51 | 12.61 | 14.77 | 11.34 |
| `post` | schematic | `la_bw_ghz` bandwidth of the three LA stages (GHz) | ≥ 2 (plan) | 4.269 | 5.907 | 5.602 | 4.534 |
| `post` | schematic | `swing_mvppd` slicer-input swing from a 250 mVpp TIA stand-in (mVppd) | 300 to 400 (plan) | 367.6 | **191.4** | **164.7** | **536.5** |
| `post` | schematic | `compression_db` compression of the chain, negative (dB) | ≥ -1 (plan) | **-4.066** | **-1.19** | **-1.23** | **-7.39** |
| `post` | schematic | `offset_res_mv` DCOC residual for ±20 mV at the S2D input (mV) | ≤ 5 (plan) | 1.608 | 3.202 | 3.432 | 1.681 |
| `slicertime` | schematic | `tdec_ps` decision time (ps) | — | 230.2 | 168 | 228.3 | 136.4 |
| `slicertime` | schematic | `thr0_5m_mv` error DAC at code 0 (mV) | ≤ -320 (plan) | **-319.2** | -368.7 | -330.9 | -547.1 |
| `slicertime` | schematic | `thr127_5m_mv` error DAC at code 127 (mV) | ≥ 320 (plan) | **315.7** | 362.8 | 326.2 | 536.6 |
| `slicertime` | schematic | `thr0_1m_mv` data DAC at code 0 (mV) | ≤ -64 (plan) | -72.11 | -96.5 | -73.28 | -109.3 |
| `slicertime` | schematic | `thr127_1m_mv` data DAC at code 127 (mV) | ≥ 64 (plan) | 72.77 | 95.03 | 72.77 | 107.8 |
| `slicertime` | schematic | `meas_fails` failed measures | ≤ 0 (bench) | 0 | 0 | 0 | 0 |
| `div2` | schematic | `fmax_ghz` highest toggle rate (GHz) | ≥ 1 (clk_i) | 1.6 | 2.8 | 2 | 3.6 |
| `div2` | schematic | `tcq_ps` clock to q (ps) | — | 348 | 252.7 | 349.7 | 207.7 |
| `tia` | rx_tia extracted, rest schematic | `bw_ghz` bandwidth at 60 µA (GHz) | ≥ 1.5 (limit) | **1.323** | 2.158 | 1.905 | 2.274 |
| `tia` | rx_tia extracted, rest schematic | `bw_ghz_10` bandwidth at 10 µA (GHz) | ≥ 1.5 (plan) | **1.059** | 2.175 | 1.901 | 2.299 |
| `tia` | rx_tia extracted, rest schematic | `bw_ghz_110` bandwidth at 110 µA (GHz) | ≥ 1.5 (plan) | **1.418** | 2.111 | 1.889 | 2.198 |
| `tia` | rx_tia extracted, rest schematic | `zt_ohm` Z_T at 60 µA (Ω) | — | 2584 | 1943 | 1986 | 2390 |
| `tia` | rx_tia extracted, rest schematic | `peaking_db` peaking at 60 µA (dB) | — | 1.169 | 1.431 | 1.701 | 1.257 |
| `tia` | rx_tia extracted, rest schematic | `overshoot_pct` step overshoot at 60 µA (%) | — | 15.98 | 17.73 | 19.43 | 16.49 |
| `tia` | rx_tia extracted, rest schematic | `vout_v_10` output at 10 µA (V) | — | 0.8023 | 0.999 | 0.9954 | 0.9734 |
| `noise` | rx_tia extracted, rest schematic | `irn_ua` input-referred noise, DC to 1.5 GHz (µA rms) | ≤ 1.2 (limit) | 0.5281 | 0.646 | 0.6987 | 0.4925 |
| `noise` | rx_tia extracted, rest schematic | `irn_ua` input-referred noise, DC to 1.5 GHz (µA rms) | ≤ 0.8 (plan) | 0.5281 | 0.646 | 0.6987 | 0.4925 |
| `la` | schematic | `gain_db` small-signal gain of one stage (dB) | — | 1.986 | -0.5066 | -0.783 | 4.368 |
| `la` | schematic | `swing_mvppd` limited swing of one stage (mVppd) | ≤ 500 (plan) | 452 | 453 | 406.2 | **551.5** |

Misses: 20
- pi duty_min_pct at ss cold: 48.78 against ≥ 49 (plan)
- pi skew_max_ps at ss cold: 511.6 against ≤ 510 (plan)
- frontend sample_swing_mv at ff hot: 151.3 against 300 to 400 (plan)
- frontend sample_swing_mv at ss, R and C low: 134.7 against 300 to 400 (plan)
- frontend sample_swing_mv at ff, R and C high: 522.6 against 300 to 400 (plan)
- frontend zt_ohm at ff hot: 1632 against ≥ 3000 (plan)
- frontend zt_ohm at ss, R and C low: 1468 against ≥ 3000 (plan)
- post swing_mvppd at ff hot: 191.4 against 300 to 400 (plan)
- post swing_mvppd at ss, R and C low: 164.7 against 300 to 400 (plan)
- post swing_mvppd at ff, R and C high: 536.5 against 300 to 400 (plan)
- post compression_db at ss cold: -4.066 against ≥ -1 (plan)
- post compression_db at ff hot: -1.19 against ≥ -1 (plan)
- post compression_db at ss, R and C low: -1.23 against ≥ -1 (plan)
- post compression_db at ff, R and C high: -7.39 against ≥ -1 (plan)
- slicertime thr0_5m_mv at ss cold: -319.2 against ≤ -320 (plan)
- slicertime thr127_5m_mv at ss cold: 315.7 against ≥ 320 (plan)
- tia bw_ghz at ss cold: 1.323 against ≥ 1.5 (limit)
- tia bw_ghz_10 at ss cold: 1.059 against ≥ 1.5 (plan)
- tia bw_ghz_110 at ss cold: 1.418 against ≥ 1.5 (plan)
- la swing_mvppd at ff, R and C high: 551.5 against ≤ 500 (plan)

Wall time of each run, in the order of the columns (s):
- pi: 216, 243, 224, 284
- frontend: 134, 119, 127, 144
- des: 232, 266, 207, 228
- post: 61, 55, 71, 59
- slicertime: 32, 26, 32, 36
- div2: 20, 23, 24, 29
- tia: 13, 15, 19, 14
- noise: 6, 4, 4, 10
- la: 3, 3, 4, 3

The `frontend` bench carries the TIA, S2D, LA, DCOC and three slicers through 40 PRBS7 bits and takes 2 to 2.5
minutes a crossing. Under `signoff/rx.toml` its rows sit at −40 and 85 °C, but a crossing given with `--at temp=`
runs one temperature only, so it runs once a crossing here. `pi` and `des` take 3.5 to 5 minutes a run and set the
target's wall time.

## What the crossings show

- **The TIA is slowest when cold at ss.** On its extraction it reaches 1.32 GHz at 60 µA (1.06 GHz at 10 µA,
  1.42 GHz at 110 µA) against 1.5 GHz. The locked row `tia_bandwidth` holds at the three locked corners.
- **The post-amplifier's gain follows temperature and the resistor corner.** The replica loop holds each stage's
  tail current times its load, so a stage's gain is gm/Id times a fixed voltage. gm/Id falls when hot and at the
  higher current density that low resistors bring, so one stage has −0.5 dB at ff hot and −0.8 dB at ss with R
  and C low. There the front end's transimpedance falls to 1.5 to 1.6 kΩ and the signal at the slicer input to
  135 to 151 mV, half of the plan's 300 mVppd, although the eye stays open (0.98 UI, 134 and 125 mV). Cold, one
  stage has 2.0 to 4.4 dB, and the chain compresses 4.1 dB at ss cold and 7.4 dB at ff with R and C high, where
  the limited swing reaches 551 mVppd against the 500 mVppd ceiling. The error DAC still spans −547 / +537 mV
  there. Even hot the chain compresses 1.2 dB, just over the 1 dB budget.
- **The clock path is at its edge at ss cold.** clk_i's duty reaches 48.78 % (50 ± 1 %), and clk_ib comes up to
  511.6 ps after clk_i (500 ± 10 ps). The INL is 5.6°, within the plan's 8°.
- **The error DAC spans −319 / +316 mV at ss cold,** less than one 5 mV step short of ±320 mV. At that crossing
  the chain's swing is 368 mVppd, so the level that it needs stays near 190 mV.
- **DES4 holds at every crossing** (DR-18): no bit in error, the worst boundary flop keeps 152 ps of setup (ss
  cold) and 164 ps of hold (ff, R and C high), and the load strobe 210 ps of setup.

## Not run at the crossings

- `slicer`: its figure is the offset after trim over mismatch samples, a row at the locked corners.
- `pi2` and `pistep`: the `pi` bench stands for the clock path. `pi2` (two interpolators and two lanes' wires) is
  a row at the locked corners.
- `tianoise`: `noise` covers the front end from the photodiode to the slicer input.
- `clockloads`: it measures the charge of the clock loads for the clock benches and has no budget.
- `model`, `modelparams` and `lane`: these are the model and the whole lane, not a block's shortest bench, and
  they take 20 to 100 minutes a corner. `modelparams` at the transistor crossings is described below.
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
