# Crossed corners

The locked corners pair slow transistors with a hot die and fast transistors with a cold one, and move the
resistors and capacitors with the transistors. The specification's ranges (1.8 V ± 5 %, −40 to 85 °C) allow other
pairings, and a few of them are worse for some blocks. We ran each block's shortest bench once at four crossings:

| crossing | process | vdd | temp | resistors and capacitors | how it was run |
|---|---|---|---|---|---|
| ss cold | ss | 1.71 V | −40 °C | high | `signoff sim signoff/rx.toml BENCH --corner slow --at temp=-40` |
| ff hot | ff | 1.71 V | 85 °C | low | `--corner fast --at temp=85 --at vdd=1.71` |
| ss, R and C low | ss | 1.71 V | 85 °C | low | a scratch configuration with this corner (not kept) |
| ff, R and C high | ff | 1.89 V | −40 °C | high | a scratch configuration with this corner (not kept) |

The scratch configuration held the same `[library]` and `[[bench]]` entries as `signoff/rx.toml` with two
corners of its own, and no limits. Every figure below is from the schematic netlists with estimated wire loads,
with the S2D that steers its tail between a signal pair and a copy pair. Where a locked corner is shown beside the
crossings, it comes from `signoff sim` of the same bench at that corner on the same netlists; a dash means that
bench was not rerun there.

## Front end

`tia` is the TIA in the photodiode network, loaded by the S2D and one LA stage, with the transit pole taken out.
`frontend` runs the photodiode through the TIA, S2D, three LA stages and DCOC into the three clocked slicers, with
40 PRBS7 bits judged at 100 µApp. The `frontend` column "tt 85 °C" is `--corner tt --at temp=85`, and "fast
85 °C" is `--corner fast --at temp=85` (1.89 V). "tt −40 °C" comes out at 0.978 UI, 312 mV, 342 mVppd and
4.82 kΩ.

| figure | tt | slow | fast | tt 85 °C | fast 85 °C | ss cold | ff hot | ss, RC low | ff, RC high |
|---|---|---|---|---|---|---|---|---|---|
| TIA bandwidth at 60 µA (GHz) | 2.21 | 1.72 | 2.86 | — | — | **1.41** | 2.29 | 2.04 | 2.38 |
| TIA bandwidth at 10 / 110 µA (GHz) | 2.25 / 2.14 | 1.53 / 1.72 | 2.89 / 2.88 | — | — | **1.12** / 1.51 | 2.31 / 2.23 | 2.04 / 2.02 | 2.42 / 2.28 |
| TIA Z_T at 60 µA (Ω) | 2224 | 2364 | 2064 | — | — | 2582 | 1942 | 1985 | 2389 |
| TIA peaking (dB) / step overshoot (%) | 1.02 / 15.0 | 1.28 / 16.9 | 0.53 / 11.2 | — | — | 0.85 / 13.7 | 0.86 / 13.8 | 1.23 / 16.4 | 0.59 / 11.6 |
| TIA output at 10 µA (V) | 0.98 | 0.80 | 1.17 | — | — | 0.80 | 1.00 | 1.00 | 0.97 |
| eye width at the slicer input (UI) | 0.969 | 0.984 | 0.976 | 0.973 | 0.977 | 0.970 | 0.979 | 0.978 | 0.970 |
| vertical eye opening (mV) | 256 | 279 | 304 | 220 | 144 | 336 | 127 | 119 | 507 |
| spread of the samples at the eye centre (mV) | **289** | 305 | 351 | **251** | **179** | 367 | **151** | **135** | **523** |
| transimpedance to the slicer input at 100 MHz / 1 GHz (kΩ) | 3.57 / 2.43 | 3.89 / 2.78 | 4.90 / 3.18 | 2.93 / 2.02 | 1.92 / 1.28 | 5.94 / 3.80 | 1.63 / 1.10 | 1.47 / 1.04 | 11.7 / 7.60 |
| spread at the eye centre with `cal = 1` (mV) | 0.94 | 1.59 | 1.32 | 0.80 | 0.53 | 2.58 | 0.45 | 0.35 | 3.73 |
| input-referred noise, DC to 1.5 GHz (µA rms) | 0.556 | 0.643 | 0.490 | — | — | 0.532 | 0.630 | 0.682 | 0.479 |

The same `frontend` bench with the previous S2D (signal through a pass gate) at ss cold prints a transimpedance of
0.43 kΩ at 1 GHz and stops with "9 crossings in the judged bits" of the 17 that the bits hold: the eye is closed,
as the review found (DR-16). The reworked S2D keeps 3.8 kΩ at 1 GHz there.

## Post-amplifier, slicer and clock path

| bench | figure | tt | slow | fast | ss cold | ff hot | ss, RC low | ff, RC high |
|---|---|---|---|---|---|---|---|---|
| `la` | small-signal gain of one stage (dB) | 1.16 | 1.14 | 2.64 | 1.99 | −0.51 | −0.78 | 4.37 |
| `la` | limited swing of one stage (mVppd) | 478 | 493 | 456 | 452 | 453 | 406 | **551** |
| `post` | S2D gain (dB) / bandwidth (GHz) | 0.77 / 13.3 | 0.93 / 12.4 | 0.48 / 14.1 | 1.43 / 14.5 | −0.24 / 12.6 | −0.25 / 14.8 | 1.44 / 11.3 |
| `post` | slicer-input swing from a 250 mVpp TIA stand-in (mVppd) | 314 | 316 | 387 | 368 | **191** | **165** | **536** |
| `post` | compression of the chain (dB) | **2.31** | **2.39** | **3.92** | **4.07** | **1.19** | **1.23** | **7.39** |
| `post` | DCOC residual for ±20 mV at the S2D input (mV) | 2.38 | 3.02 | 2.46 | 1.61 | 3.20 | 3.43 | 1.68 |
| `slicertime` | decision time (ps) | — | — | — | 230 | 168 | 228 | 136 |
| `slicertime` | error DAC span, code 0 and 127 (mV) | — | — | — | −319 / **+316** | −369 / +363 | −331 / +326 | −547 / +537 |
| `slicertime` | data DAC span, code 0 and 127 (mV) | — | — | — | −72 / +73 | −96 / +95 | −73 / +73 | −109 / +108 |
| `div2` | highest toggle rate (GHz) / clock to q (ps) | — | — | — | 1.6 / 348 | 2.8 / 253 | 2.0 / 350 | 3.6 / 208 |
| `des` | errors of 52 bits a stream | — | — | — | 0 | 0 | 0 | 0 |
| `des` | worst setup / hold on a boundary flop (ps) | — | — | — | **110** / 302 | 222 / 200 | 130 / 290 | 276 / 172 |
| `pi` | INL (°) / DNL (steps) / codes | — | — | — | 6.83 / 0.53 / 64 | 3.20 / 0.30 / 64 | 4.56 / 0.39 / 64 | 2.21 / 0.21 / 64 |
| `pi` | clk_i duty, lowest (%) | — | — | — | **48.84** | 49.42 | 49.51 | 49.67 |
| `pi` | PI input edge (ps) / buffer swing (mVppd) | — | — | — | 366 / 322 | 352 / 379 | 348 / 370 | 371 / 332 |

Figures in bold miss a budget of the plan: TIA bandwidth ≥ 1.5 GHz, 300 to 400 mVppd at the slicer input,
compression ≤ 1 dB, limited swing ≤ 500 mVppd, setup ≥ 130 ps on every DES4 boundary flop, clk_i duty 50 ± 1 %,
error DAC ±320 mV. None of them is a limit of the specification at its locked corners.

## What the crossings show

- **The TIA is slowest when cold at ss.** It reaches 1.41 GHz at 60 µA and 1.12 GHz at 10 µA against the
  1.5 GHz budget. The locked row `tia_bandwidth` holds at the three locked corners (1.72 GHz at slow). The TIA
  is retuned with its layout, and this crossing should be part of that work.
- **The post-amplifier's gain follows temperature and the resistor corner.** The replica loop holds each stage's
  tail current times its load, so a stage's gain is gm/Id times a fixed voltage. gm/Id falls when hot and at the
  higher current density that low resistors bring, so a stage loses gain (below 0 dB at ff hot and at ss with R
  and C low) and the front end's transimpedance falls to 1.5 to 1.6 kΩ. The eye stays open (0.98 UI, 119 to
  127 mV), but the swing at the slicer input is half the plan's 300 mVppd. Cold, the same stage has 2 to 4.4 dB
  of gain, and the chain then compresses 4 to 7.4 dB and the limited swing reaches 551 mVppd at ff with R and C
  high, over the 500 mVppd ceiling of the plan. The error DAC still covers ±537 mV there.
- **The DES4 load strobe has 110 ps of setup at ss cold** (DR-18), against the 130 ps that every boundary flop
  should keep. The data were still error-free.
- **The C2C's duty reaches 48.84 % at ss cold**, just outside 50 ± 1 %.
- **The error DAC spans +316 mV at ss cold**, a little short of the plan's ±320 mV. At that crossing the chain's
  swing is 368 mVppd, so the level it needs stays near 190 mV.

Not run at the crossings: `slicer` (offset after trim, a mismatch row at tt), `pi2` and `pistep` (the `pi` bench
stands for the clock path), `tianoise` (`noise` covers the front end) and the whole lane.

## Since then

Two blocks changed after the runs above, and each was run again at the crossings that matter to it.

- **DES4** (DR-18). `des` is now a row at every locked corner at −40 and 85 °C, so ss cold is one of its runs. In
  the CI run at 1e9a39f, at slow and −40 °C the load strobe has 210 ps of setup and the worst boundary flop 152 ps,
  with no bit in error.
- **`rx_edly`** (the 1.5/12 um error-clock inverter). We ran `signoff sim signoff/rx.toml modelparams` at the two
  transistor crossings, whose PI decks carry the lane's clock path and loads. At ff hot
  (`--corner fast --at temp=85 --at vdd=1.71`) clk_e comes 31.8 to 35.2 ps after clk_i, inside the 25 to 50 ps
  that the locked corners span. At ss cold (`--corner slow --at temp=-40`) the bench stopped: the model's check
  found the 64 PI steps adding up to 5.88 ps off a whole turn, against the 3 ps it allows, so no model was built
  there. Read from the same decks, clk_e comes 41.3 to 48.4 ps after clk_i and clk_ib 492 to 516 ps. The PI at
  ss cold was already the weakest crossing (INL 6.83°, clk_i duty 48.84 %), and the model's walk closure there is
  listed in `signoff/pending`.
