# schedsampler-rx datasheet

schedsampler-rx is the receive slice of a 2 GBd NRZ optical module receiver on SKY130 (1.8 V ± 5 %, −40 to
85 °C). It takes the photodiode's current and gives 16-bit words at 125 MHz. The lane is half-rate: two StrongARM
data slicers sample the post-amplifier's output on the two edges of a 1 GHz clock, and a third slicer compares the
same signal against an error level. A current-mode phase interpolator places that clock in 64 steps of 15.6 ps,
and a baud-rate Mueller–Muller CDR in the logic (`rx_core`) steers it from the slicer decisions alone. The logic
also calibrates the data slicers' offsets, searches the error level and checks a PRBS7.

The analog blocks are hand-written SPICE on the kit's devices. The TIA is drawn (`layout/rx_tia.tcl`) and every
figure below that involves it uses its capacitance-only extraction. The other analog blocks are schematics with
estimated wire loads.

## Signal path

| block | cell | what it does |
|---|---|---|
| TIA | `rx_tia` | regulated-cascode common-gate input with a common-source booster and active feedback, about 2.2 kΩ |
| S2D | `rx_s2d` | TIA output against its own low-pass copy (τ ≈ 2.6 µs), so it follows the average photocurrent; `cal` steers its tail to a copy pair |
| LA | `rx_la_stage` ×3 | a narrow and a wide resistor-loaded pair on one load; a replica loop holds the limited swing near 480 mVppd and a gain loop holds the gain near 2.4 dB a stage over temperature and the resistor corner |
| DCOC | `rx_dcoc` | offset loop from the last LA stage back to the first (110 kHz), with a fast-settle mode for the waits after each change of `cal` |
| slicers | `rx_slicer` ×3 | StrongARM with a 7-bit trim DAC whose common mode sits at the LA's output level, 1 mV steps for d0 and d1, 5 mV for the error level (one decision from rest; larger with the clock running, see Results) |
| clock buffer | `rx_clkbuf` | I and Q from the four 1 GHz quarter phases, near-sinusoidal |
| PI | `rx_pi` | 16 thermometer units between I and Q and two polarity bits, 64 codes a cycle |
| C2C | `rx_c2c` ×2 | CML to CMOS, `clk_i` and `clk_ib` |
| EDLY | `rx_edly` | one inverter from `clk_ib`, so the error slicer samples 45 to 78 ps after d0 |
| DIV4 | `rx_div2` ×2 | 250 MHz word clock and load strobes |
| DES4 | `rx_des4` ×3 | 1:4 per stream, 8 data bits a 250 MHz cycle |
| logic | `rx_core` | sequencer, offset calibration, level search, MM CDR, PRBS7, registers, 16-bit word |

The error slicer samples one inverter delay after the data slicers. The sign-sign MM loop settles its error
samples where the pulse's postcursor equals its precursor, which lies up to 0.21 UI after the eye centre at the
fast corner, so the data slicers then sit that much nearer the centre (design notes, "Fix: the error slicer
samples a fixed delay after the data slicers").

## Pins

`rx_top` (`lane/rx_top.spice`):

| pin | dir | function |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V ± 5 % |
| `iref` | in | 50 µA reference current |
| `ck0`, `ck90`, `ck180`, `ck270` | in | quarter phases of 1 GHz |
| `in` | in | photodiode current (60 µA average, 100 µApp at test) |
| `rst` | in | power-on reset of the clock path, high |
| `cal` | in | S2D calibration, from the logic |
| `dcoc_fast` | in | DCOC fast-settle mode, from the logic: high during the wait after each change of `cal` |
| `th15` … `th0`, `pi_pol_i`, `pi_pol_q` | in | PI code, from the logic |
| `trim_d0_6` … `trim_d0_0`, `trim_d1_6` … `trim_d1_0`, `lev_e6` … `lev_e0` | in | slicer DAC codes, offset binary, from the logic |
| `d0_3` … `d0_0`, `d1_3` … `d1_0`, `e_3` … `e_0` | out | DES4 outputs to the logic, bit 0 oldest |
| `clk250` | out | word clock to the logic |

`rx_core`'s ports and its register map (control with the PRBS test mode, overrides, the level seed, the DCOC wait,
the CDR's vote bias and window, time-outs, the loss-of-signal and loss-of-lock settings, status, present codes,
error count, retrainings in service) are in `doc/interfaces.md`, "Logic" and "Registers".

## Training

After `rst_n` is released, the sequencer calibrates both data slicers' offsets with `cal` set (binary search,
pass window of ±4 trim codes), searches the error level with the PI held (sign-sign on the d0 = 1 samples), lets
the CDR acquire while the level still adapts, tracks with a dead zone and an integral path until a streak of
200 beats shows the frequency learnt, and waits for the PRBS7 checker to sync before it raises the first `locked`. Every state has its own pass test and a time-out; a
failure walks the PI 16 codes on and retries, up to three times, and `status` names the failed state. The states
and their tests are in `doc/interfaces.md`, "Training".

A change of `cal` swaps the S2D's signal pair for its copy pair, whose offsets differ by their mismatch (7.7 to
8.1 mV sigma at the S2D output, `s2dpair`, 20 mismatch samples), and the DCOC needs up to 7.25 µs to settle from it
in its normal mode (slow, 85 °C, `dcoc`). So the sequencer waits `dcoc_wait` × 64 cycles (default 1.54 µs) with
`dcoc_fast` high after `cal` rises and again after it falls, and the DCOC settles within 0.94 µs in that mode at
every corner and both temperatures. The trims then null the offset that the data path keeps in service, and the
residual at each data slicer after training is about a seventh of the pair step plus the trim's resolution.

Once locked the lane is in service and carries any traffic: the CDR keeps tracking, and `locked` falls, with
training restarting from the level search, only on a loss of signal (taken from the level search's counts) or a
loss of lock (the CDR's code running away), as `doc/interfaces.md`, "Service", defines them. On the typical model
`locked` falls 0.36 µs after the light goes off and the lane relocks 1.72 µs after it returns; 100 µs of random
traffic pass with `locked` held and no error in the recovered words (`logic` bench at 4c87380). A register bit (PRBS
test mode) makes the checker's loss of sync drop `locked` too. An overridden trim or PI code holds its value while
training goes on around it.

Traffic without phase evidence (fills such as 1010 and period-4 patterns such as 1100, which give the
Mueller–Muller votes of one kind or none) puts the loop in holdover: it takes no proportional step, the level
stands still, and the code coasts on a copy of the learnt rate (`doc/interfaces.md`, "Phase evidence and
holdover"). On the typical model case at 0 ppm, 20 µs fills of [0, 1] and [1, 0] walk the sample 3.8 and 6.3 codes,
within the tests' 8, with `locked` held and no bit error. 40 µs of 1100 or 0011 walk it 26.3 and 16.5 codes, off the
eye, with bit errors, and `locked` falls on 0011: this fails and is listed in `signoff/pending` (`logic` bench at
3da7025 on the cases of 6a60803). At ±300 ppm the copy is only as good
as the count at lock, up to 12 % off the rate, and a 20 µs fill right after lock walks to the eye's edge and drops
`locked` (listed in `signoff/pending`).

![Training from reset at tt](plots/training_tt.png)

## Results

Conditions: 2 Gb/s PRBS7, 100 µApp about 60 µA, corners tt (1.8 V, 27 °C), slow (ss, 1.71 V, 85 °C, R and C
high) and fast (ff, 1.89 V, −40 °C, R and C low). Figures of the front end, model and lane come from
`signoff sim signoff/rx.toml BENCH --corner C` runs of commit ac7ed19 (noise of 8c04bf4, with the same cells), which
hold the LA stage of DR-24; the CI run of commit 6879867 (`SIGNOFF PASS`) gave the same row figures. The trained
figures (lock, margin, sensitivity, residual offset) come from the `model` bench at commit 1fa4185
(`signoff sim signoff/rx.toml model --corner tt,slow,fast`), which holds the DCOC's fast mode, the waits, the drawn
offsets, the stationary dither, the slicers' trim DACs at the LA's common mode and the PI decks with the slicers as
their clock-input charge; the transistor lane's figures come from the CI run of 1fa4185; the figures before them are from the CI run of 0986c7d. The slicer figures name their own runs. The TIA, clock path, DES4 and logic figures come from the CI run of commit 4ad123e
(`.ci/run` in a clean clone, `signoff run signoff/rx.toml`), whose benches hold none of the changed cells. Every
bench that holds the TIA uses its extraction, and the other blocks are schematics. Model figures are estimates from
the numpy model built from the same corner's block runs, with 6 ps rms of random jitter and the noise it measured.

| figure | tt | slow | fast | source |
|---|---|---|---|---|
| PRBS7 errors / bits after training | 0 / 144 | 0 / 144 | 0 / 144 | transistors, `lane` (CI run of 1fa4185) |
| eye width at the data slicer input | 0.968 UI | 0.962 UI | 0.974 UI | transistors, `lane` (CI run of 1fa4185) |
| sensitivity at BER 1e-12 at the loop's lock point (estimate, stationary dither, residual offsets after training) | 12.3 µApp | 14.6 µApp | 12.3 µApp | model, `model` (sim 1fa4185) |
| sensitivity at BER 1e-12 at the best phase with no dither (estimate) | 11.3 µApp | 11.6 µApp | 11.6 µApp | model, `model` (sim 1fa4185); 14.2 / 15.8 / 13.1 µApp with the start-up offset (sim ac7ed19) |
| input-referred noise, DC to 1.5 GHz | 0.528 µA rms | 0.594 µA rms | 0.468 µA rms | transistors, `noise` (sim 8c04bf4) |
| transimpedance to the slicer input, 100 MHz | 5.61 kΩ | 4.93 kΩ | 6.62 kΩ | transistors, `noise` (sim 8c04bf4) |
| slicer-input swing at 100 / 15 µApp, worse of −40 and 85 °C | 330 / 69.2 mVppd | 320 / 71.7 mVppd | 341 / 68.6 mVppd | transistors, `frontend` (sim ac7ed19) |
| TIA bandwidth into the S2D | 2.08 GHz | 1.61 GHz | 2.74 GHz | extracted TIA, `tia` |
| lock from reset with the two DCOC waits, worst of eight start phases | 8.22 µs | 8.19 µs | 8.28 µs | model with the RTL, `model` (sim 1fa4185); 4.96 / 5.84 / 5.28 µs without the waits (CI run of 0986c7d) |
| timing margin at BER 1e-12 with the loop's stationary dither and the residual offsets | 0.274 UI | 0.218 UI | 0.206 UI | model, `model` (sim 1fa4185); 0.296 / 0.272 / 0.228 UI from the worst of eight 2048-beat histograms; 0.318 / 0.253 / 0.224 UI from the histograms before this work (CI run of 0986c7d) |
| residual offset at a data slicer after training, largest of d0 and d1 and eight starts | 1.84 mV | 1.91 mV | 0.87 mV | model with the RTL, `model` (sim 1fa4185), drawn pair steps +12.8 / −6.7 / +9.2 mV |
| frequency offset tracked with no error after lock from eight starts, data faster / slower | +400 / −200 ppm (−300 ppm: 8 errors from one start) | +400 / −400 ppm | +400 / −400 ppm | model with the RTL of 0e6725a, `benches/frequency_range.py` on the remade cases (`doc/sweeps.md`) |
| 0.3 UIpp sinusoidal jitter at 1 MHz: errors / bits | 0 / 6400 | 0 / 6400 | 0 / 6400 | model with the RTL, `lane` / `model` (sim ac7ed19) |
| energy per bit (bias, clock buffers, lane) | 8.68 pJ/bit | 7.70 pJ/bit | 9.65 pJ/bit | transistors, `lane` (CI run of 1fa4185) |
| data slicer offset after trim, 30 mismatch samples, inputs at the LA's common mode | 1.05 mV | 1.05 mV | 1.20 mV | schematic, `slicer` (sim 4cd90cc) |
| trim DAC reach at codes 0 and 127, one decision from rest, inputs at the LA's common mode, least of both ends at −40 and 85 °C: data / error level | ±70.3 / ±355.6 mV | ±66.0 / ±343.8 mV | ±73.6 / ±364.0 mV | schematic, `slicerdac` (sim 4cd90cc) |
| trim DAC step, bit 5 from code 64, one decision from rest, −40 to 85 °C: data / error level | 1.12 to 1.16 / 5.49 to 5.51 mV | 1.05 to 1.07 / 5.31 to 5.33 mV | 1.17 to 1.22 / 5.64 to 5.65 mV | schematic, `slicerdac` (sim 4cd90cc) |
| interpolator INL over 64 codes | 2.47° | 4.19° | 3.44° | schematic, `pi` |
| clock buffer swing, two interpolators and two lanes' loads | 364 mVppd | 327 mVppd | 390 mVppd | schematic, `pi2` |
| DES4 load strobe setup, worse of −40 and 85 °C | 290 ps | 210 ps | 340 ps | schematic, `des` |
| logic after routing: setup / hold slack, worse of the slow and fast libraries | +0.057 ns / +0.101 ns | | | routed layout, `flow` |

With the clock running at 1 GHz, as in the lane, the error DAC's step is larger than the single-decision figure, so
`lev_e` does not read the error level in these steps: 8.33 to 8.54 / 7.95 to 8.28 / 8.89 to 9.09 mV a code at tt /
slow / fast, against 5.31 to 5.65 from rest. The data DAC's reads 1.09 to 1.15 / 1.03 to 1.07 / 1.14 to 1.21 mV a code
there (the `slicerdac` deck of 3da7025 with its codes cut to 64 and 96 and its transient lengthened from 0.58 to
10.58 ns, so that the clock runs ten cycles before the decision read; schematic, `signoff sim` at each corner at −40
and 85 °C).

### Power by block at tt

The lane and its clock path draw 17.4 mW at tt (`lane`, CI run of 1fa4185). The block figures below are supply currents from each
block's own bench at tt, times 1.8 V. The `pi` and `des` figures come from the CI run above (`des` runs at −40 and
85 °C only), the S2D, LA and DCOC row from `signoff sim` of `post` at 8c04bf4, the others from `signoff sim signoff/rx.toml BENCH --corner tt` at commit c89bfb7, whose sources for
those blocks have not changed since.

| block | current | power | bench, netlist |
|---|---|---|---|
| TIA | 0.37 mA | 0.67 mW | `tia`, extracted |
| S2D, three LA stages, DCOC | 3.55 mA | 6.39 mW | `post`, schematic (sim 8c04bf4) |
| three slicers | 0.70 mA | 1.25 mW | `slicertime` (one data, one error slicer, inputs at the LA's common mode), schematic (sim 4cd90cc) |
| clock buffer | 1.35 mA | 2.42 mW | `pi`, schematic |
| PI | 1.83 mA | 3.30 mW | `pi`, schematic |
| two C2C | 1.04 mA | 1.88 mW | `pi`, schematic |
| DIV4 | 0.14 mA | 0.25 to 0.26 mW | `des` at −40 and 85 °C, schematic |
| three DES4 | 0.20 to 0.21 mA | 0.37 to 0.39 mW | `des` at −40 and 85 °C, schematic |

The logic (`rx_core`, laid out by the OpenROAD flow, `doc/flow.md`) draws 48.5 mW at 250 MHz by OpenSTA at the
typical library with its default switching activity (`flow/run.py` on the RTL with the DCOC waits, run W8, the routed netlist,
`doc/flow.md`, "Results"). That
activity is not the lane's, so the figure is an estimate, and it is reported beside the lane's energy per bit,
not in it.

### Area

| block | area | source |
|---|---|---|
| TIA | 1317 µm² | drawn layout (`signoff run signoff/tia.toml`) |
| rest of the lane and clock path | about 46 000 µm² | estimate, made before the LA of DR-24, which adds a 0.2 pF capacitor, a replica and a second pair to each stage; not redone |
| logic | 85 680 µm² of cells | routed layout (`flow/run.py` on the RTL with the DCOC waits, run W8, `doc/flow.md`) |

The estimate sums each device's footprint from its schematic size (gate and contacted diffusion for a transistor,
body and heads for a resistor, plate and border for a MIM capacitor) and scales it by 2.0, the ratio of the drawn
TIA's area to its own device footprint. The DCOC's capacitors (about 11 800 µm²) and the three slicers' DACs
(about 15 400 µm²) are the largest parts.

## Plots

![Channel loss of the photodiode network](plots/channel_loss.png)
![Slicer input at tt](plots/eye_tt.png)
![Bathtub at tt](plots/bathtub_tt.png)
![Training from reset at tt](plots/training_tt.png)
![TIA layout](plots/layout_tia.png)
![Routed logic](plots/layout_logic.png)
