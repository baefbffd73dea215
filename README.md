# schedsampler-rx

The receive slice of a 2 GBd NRZ optical module receiver on SKY130 (1.8 V ± 5 %, −40 to 85 °C). It takes
photodiode current to 16-bit words at 125 MHz. The lane is half-rate: two data slicers and one error slicer
sample on a 1 GHz clock from a 64-step current-mode phase interpolator, which a baud-rate Mueller–Muller CDR in
the logic steers. Every block of the data path is hand-written SPICE on the kit's transistors.

```
 bench                                       rx_top
 PRBS7 Iph ─► pd_model ─► in ─► TIA ─► S2D ─► LA1 ─► LA2 ─► LA3 ─┬─► slicer d0 (clk_i)  ─► DES4 ─► d0[3:0]
 (transit pole, Cj, Rs,         (RGCAF)  ▲       ▲               ├─► slicer d1 (clk_ib) ─► DES4 ─► d1[3:0]
  bondwire, pad)                 RC copy └─DCOC──┘ (from LA3)    └─► slicer e  (clk_i)  ─► DES4 ─► e[3:0]
 ck0 ck90 ck180 ck270 ─50 Ω─► CLKBUF I,Q ─► PI ─► C2C ×2 ─► clk_i, clk_ib ─► DIV4 ─► clk250, load strobes
 iref 50 µA ─► BIAS ─► nb lines to every block      th[15:0], pol_i/q ─► PI      trims, level ─► slicer DACs
 logic (SystemVerilog, clk250, next): word[15:0] at 125 MHz, PRBS7, offset calibration, level search, CDR, sequencer
```

`rx_top` (`lane/rx_top.spice`) holds `rx_bias`, `rx_clkbuf` and `rx_lane`; `rx_lane` holds the TIA, S2D, three LA
stages with DCOC, three slicers, PI, two C2C, DIV4 and three DES4. Ports, levels and the PI code table are in
`doc/interfaces.md`.

## Results

Every figure below is from a transistor netlist of the schematics (no block is drawn yet). Noise and jitter are off
in transient runs, so the lane's 136 to 144 bits prove no low error rate. The lane runs at the PI code that its bench
picks from measured delays (the eye centre after ck0 from a short probe run, and the sampling instant of every
fourth code with the lane's own clock load); the codes that the logic finds on the model come with the next parts.

![Slicer input at tt](doc/plots/eye_tt.png)

Run: `signoff run signoff/rx.toml` in a clean clone (the CI run), verdict `SIGNOFF OPEN`; block figures marked
`signoff sim` come from that command at the corner named. tt is tt/1.8 V/27 °C, slow ss/1.71 V/85 °C with R and C
high, fast ff/1.89 V/−40 °C with R and C low. Every netlist is the schematic with estimated wire loads.

| figure | tt | slow | fast | limit | bench |
|---|---|---|---|---|---|
| PRBS7 errors / bits compared, whole transistor lane | 0 / 136 | 0 / 144 | 0 / 144 | 0 / ≥ 127 | `lane` |
| eye width at the data slicer input | 0.939 UI | 0.928 UI | 0.936 UI | ≥ 0.5 UI at slow | `lane` |
| energy per bit, bias + clock buffers + lane | 7.54 pJ/bit (15.1 mW) | 6.74 | 8.29 | ≤ 50 at tt | `lane` |
| input-referred noise, DC to 1.5 GHz, photodiode to slicer input | 0.478 µA | 0.515 µA | 0.445 µA | ≤ 1.2 at slow | `noise` |
| midband transimpedance to the slicer input (100 MHz) | 3.55 kΩ | 3.87 kΩ | 4.89 kΩ | | `noise` |
| data slicer offset after trim, worst of 30 mismatch samples | 1.73 mV | | | ≤ 12 mV | `slicer` |
| interpolator INL / DNL over 64 codes | 2.63° / 0.29 | 4.66° / 0.36 | 3.57° / 0.27 | INL ≤ 15° at slow | `pi` |
| slicer input swing at 100 µApp | 296 mVppd | 310 mVppd | 365 mVppd | plan 300 to 400 | `lane` |
| PI code chosen / sampling instant after ck0 (predicted, seen) | 21 / 953, 949 ps | 50 / 527, 528 ps | 57 / 401, 403 ps | | `lane` |
| TIA Z_T / bandwidth without the transit pole | 2233 Ω / 1.92 GHz | 2371 Ω / 1.56 GHz | 2073 Ω / 2.25 GHz | plan ≥ 2 kΩ, ≥ 1.5 GHz | `tia`, `signoff sim` |

Not measured yet: lock time, timing margin and the model's agreement with the transistors (the model), the logic's
tests and its flow. Every binding figure not met yet and every part not built yet stands in `signoff/pending`,
which CI prints.

## Use

| command | what it does |
|---|---|
| `make lane` | the lane at tt: PRBS7 through the photodiode network and every transistor block, figures on stdout, the eye at the slicer input in `doc/plots/eye_tt.png` (`make lane CORNER=slow` for another corner) |
| `make test` | what CI runs: the unit tests of the project's own measurements, `signoff run signoff/rx.toml` at every corner, then the open list |

Block benches run one at a time with `signoff sim signoff/rx.toml BENCH --corner tt|slow|fast`; the benches are
listed in `signoff/rx.toml`.

## Tools

- ngspice 45 with the SKY130 kit under `$PDK_ROOT` (`sky130A`, models from `libs.tech/combined`).
- `signoff`, the machine's sign-off command. It judges the project against the specification's locked limits
  (`signoff/rx.limits.toml`). Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all
  that failed stands in `signoff/pending`.
- Python 3 with numpy and pytest; matplotlib only for the plots. `.ci/run` installs them in a virtual environment.

## Tree

| folder | what it holds |
|---|---|
| `cells/` | one leaf cell a file, each a hand-written subcircuit with the reason for each size beside the device |
| `lane/` | `rx_lane` and `rx_top`, included by decks |
| `benches/` | block decks, fixtures (`fixtures.spice`), the lane script (`lane.py`), behavioural stand-ins for debugging |
| `tests/` | unit tests of the benches' measurements |
| `signoff/` | configuration, locked limits, open items |
| `doc/` | interfaces, design notes with the review table, second review, plots |
