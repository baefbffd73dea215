# Sweeps

The longer sweeps run outside CI as make targets, and their results are kept here, misses included.

## Sensitivity

Estimated BER against the photocurrent swing from the model of each corner, at the loop's lock point and at the
best sampling phase (`python3 -m model.sweep`). At the lock point each swing has its own noisy S-curve, lock points
and stationary distribution of the code, and the BER is averaged over that distribution (model description,
"Sensitivity"); the best phase has no dither. Neither column carries a residual offset. `make sensitivity-sweep
CORNER=C` measures the blocks (`modelparams`) and prints the table. The tables below were made by
`python3 -m model.sweep` on the committed cases, which `make case` wrote from `modelparams` runs with the DCOC,
the drawn offsets, the settled offset and the mended measurements (the model code that 0e6725a holds), and are
pasted as it printed them. With no residual offset, BER 1e-12 at the lock point falls between 10 and 12 µApp at tt
and between 12 and 14 µApp at slow and fast; the `model` bench's 12.4 / 14.5 / 12.4 µApp carry the residual offsets
that training left (−2.0 / +2.4 / −1.0 mV at the worse data slicer).

### tt

Estimated BER against input swing, tt (committed case); slicer noise 3.86 mV rms, 6 ps rms random jitter.

| swing (uApp) | BER at the lock point | BER at the best phase | best phase after the bit starts at the slicer (ps) |
|---|---|---|---|
| 6.0 | 8.09e-05 | 5.24e-05 | 268 |
| 8.0 | 3.68e-07 | 1.73e-07 | 268 |
| 10.0 | 5.30e-10 | 1.60e-10 | 266 |
| 12.0 | 2.72e-13 | 4.14e-14 | 266 |
| 14.0 | 6.43e-17 | 2.97e-18 | 264 |
| 16.0 | 9.55e-21 | 6.10e-23 | 264 |
| 18.0 | 1.11e-24 | 3.69e-28 | 264 |
| 20.0 | 1.17e-28 | 6.83e-34 | 264 |
| 25.0 | 1.27e-38 | 2.47e-50 | 264 |
| 30.0 | 5.48e-48 | 1.90e-69 | 264 |
| 50.0 | 4.11e-93 | 1.27e-161 | 266 |
| 100.0 | 1.97e-194 | below 1e-300 | 212 |

### slow

Estimated BER against input swing, slow (committed case); slicer noise 3.48 mV rms, 6 ps rms random jitter.

| swing (uApp) | BER at the lock point | BER at the best phase | best phase after the bit starts at the slicer (ps) |
|---|---|---|---|
| 6.0 | 3.06e-04 | 7.90e-05 | 256 |
| 8.0 | 4.52e-06 | 3.43e-07 | 256 |
| 10.0 | 3.08e-08 | 4.61e-10 | 258 |
| 12.0 | 1.18e-10 | 1.91e-13 | 258 |
| 14.0 | 3.35e-13 | 2.41e-17 | 260 |
| 16.0 | 9.01e-16 | 9.27e-22 | 260 |
| 18.0 | 2.72e-18 | 1.11e-26 | 260 |
| 20.0 | 1.08e-20 | 4.23e-32 | 260 |
| 25.0 | 5.88e-26 | 1.03e-47 | 260 |
| 30.0 | 1.99e-30 | 5.11e-66 | 260 |
| 50.0 | 1.17e-53 | 2.23e-157 | 260 |
| 100.0 | 2.43e-117 | below 1e-300 | 198 |

### fast

Estimated BER against input swing, fast (committed case); slicer noise 4.39 mV rms, 6 ps rms random jitter.

| swing (uApp) | BER at the lock point | BER at the best phase | best phase after the bit starts at the slicer (ps) |
|---|---|---|---|
| 6.0 | 1.06e-04 | 7.59e-05 | 288 |
| 8.0 | 7.32e-07 | 3.66e-07 | 286 |
| 10.0 | 1.88e-09 | 4.98e-10 | 284 |
| 12.0 | 1.86e-12 | 1.90e-13 | 282 |
| 14.0 | 8.21e-16 | 2.10e-17 | 280 |
| 16.0 | 2.14e-19 | 7.05e-22 | 278 |
| 18.0 | 6.11e-23 | 7.47e-27 | 278 |
| 20.0 | 5.07e-26 | 2.63e-32 | 278 |
| 25.0 | 2.27e-33 | 7.17e-48 | 278 |
| 30.0 | 1.07e-39 | 7.91e-66 | 278 |
| 50.0 | 3.48e-64 | 6.66e-150 | 278 |
| 100.0 | 4.09e-139 | 1.40e-309 | 278 |

## Jitter tolerance

`rx_core` in Icarus trains on the model of a corner from start phase 0, tracks for 2048 beats, and then sees
sinusoidal jitter on the data for three periods of its frequency (at least 800 beats), with the model's noise
and 6 ps rms of random jitter (`benches/jtol.py`, one `tests/logic/train.py --sj` run a point). A run passes with
no PRBS7 checker error and every bit compared. The checker's count restarts when it falls out of sync, so a run
that lost beats fails even when it shows no error. The tolerance is the largest amplitude below the first run
that fails. `make jtol CORNER=C` measures the blocks and prints the table. The tables below were made by
`benches/jtol.py` on the parameters that the `model` bench measured in the CI run at 1e9a39f, and are pasted as it
printed them. They come from the RTL before the integral path of DR-32 and were not run again with it.

### tt

| frequency | errors / bits at 0.3 | 0.5 | 1 | 2 | 4 | 8 UIpp | tolerance (UIpp) |
|---|---|---|---|---|---|---|---|
| 0.1 MHz | 0 / 60000 | 0 / 60000 | 0 / 60000 | 0 / 57816 | 0 / 55424 | 6 / 52832 | 1 |
| 0.3 MHz | 0 / 20000 | 0 / 20000 | 0 / 19376 | 0 / 17880 | 0 / 16232 | 18 / 13856 | 0.5 |
| 1 MHz | 0 / 6400 | 0 / 6400 | 0 / 5160 | 0 / 4736 | 0 / 3192 | 12 / 1504 | 0.5 |
| 3 MHz | 0 / 6400 | 0 / 6400 | 21 / 4120 | 12 / 2208 | 17 / 912 | 24 / 96 | 0.5 |
| 10 MHz | 0 / 6400 | 0 / 6400 | 19 / 1400 | 14 / 88 | 13 / 72 | 13 / 64 | 0.5 |

### slow

| frequency | errors / bits at 0.3 | 0.5 | 1 | 2 | 4 | 8 UIpp | tolerance (UIpp) |
|---|---|---|---|---|---|---|---|
| 0.1 MHz | 0 / 60000 | 0 / 60000 | 0 / 59872 | 6 / 57360 | 8 / 55240 | 0 / 52088 | 0.5 |
| 0.3 MHz | 0 / 20000 | 0 / 20000 | 0 / 19296 | 0 / 17744 | 0 / 16192 | 17 / 13160 | 0.5 |
| 1 MHz | 0 / 6400 | 0 / 6400 | 8 / 5392 | 0 / 4592 | 0 / 3160 | 14 / 1528 | 0.5 |
| 3 MHz | 0 / 6400 | 1 / 6168 | 17 / 4080 | 18 / 1864 | 17 / 664 | 17 / 56 | 0.3 |
| 10 MHz | 0 / 6400 | 2 / 6400 | 9 / 696 | 15 / 72 | 14 / 64 | 13 / 56 | 0.3 |

### fast

| frequency | errors / bits at 0.3 | 0.5 | 1 | 2 | 4 | 8 UIpp | tolerance (UIpp) |
|---|---|---|---|---|---|---|---|
| 0.1 MHz | 0 / 60000 | 0 / 60000 | 0 / 60000 | 0 / 57456 | 0 / 56016 | 0 / 52232 | 1 |
| 0.3 MHz | 0 / 20000 | 0 / 20000 | 0 / 19440 | 0 / 18616 | 0 / 16880 | 0 / 13800 | 0.5 |
| 1 MHz | 0 / 6400 | 0 / 6400 | 0 / 5440 | 0 / 4736 | 0 / 3192 | 14 / 1504 | 0.5 |
| 3 MHz | 0 / 6400 | 0 / 6400 | 12 / 3968 | 17 / 2048 | 16 / 672 | 18 / 56 | 0.5 |
| 10 MHz | 0 / 6400 | 0 / 6400 | 9 / 888 | 12 / 64 | 14 / 56 | 17 / 56 | 0.5 |

The loop holds 0.5 UIpp from 0.3 to 10 MHz at tt and fast, and 0.3 UIpp at 3 and 10 MHz at slow, where
0.5 UIpp gave one and two errors. From 1 UIpp up the checker falls out of sync in most runs even where no error
is counted. We read this as the tracking lag letting the sampling instant slip across a bit boundary, which the
half-rate lane and the PRBS7 checker see as a lost bit; it has not been checked further. At 10 MHz, 1 UIpp moves
the phase up to 16 ps a nanosecond, while the loop moves one code (15.6 ps) every five or six beats of 4 ns.
The specification's stretch rows ask for 0.3 UIpp at 1 MHz, which passes at every corner.

## Frequency range

`rx_core` in Icarus trains on the model of a corner with the data's time base a fixed number of ppm off the bench
clock (positive: the data is faster), from start phases 8 and 40, tracks 2048 beats of PRBS7 and then carries 5000
beats of fixed-seed random traffic in service (`benches/frequency_range.py`, one `tests/logic/train.py --ppm P
--traffic 5000` run a point). A point passes when both starts lock within 20 us, the checker counts no error after
lock, `locked` holds throughout and every word of the traffic is right. The range of each sign is the largest offset
below the first point that fails. `make frequency-range CORNER=C` measures the blocks and prints the table. The
tables below were made by `benches/frequency_range.py` on the parameters that the `model` bench measured in the CI
run of 4ad123e, with the RTL of that commit, and are pasted as it printed them.

Each cell gives the lock time, the checker errors after lock over the bits it compared, the traffic's word errors
over its bits, and the beats without `locked`. Word errors near half the bits mean that the stream slipped a bit
and every later word is misaligned; −1 / 0 means that the words aligned with the traffic nowhere. At 300 ppm the
code moves about 0.077 code a beat, and a lock takes up to 7.3 us at tt against 3.4 to 5.1 us without an offset.

### tt

Frequency range, tt (model bench in the CI run of 4ad123e), RTL at 4ad123e: +300 / −300 ppm.

| offset (ppm) | start 8 | start 40 | passes |
|---|---|---|---|
| +100 | 4.15 us, 0 / 16384, 0 / 39872, 0 | 4.20 us, 0 / 16384, 0 / 39872, 0 | yes |
| +200 | 5.59 us, 0 / 16384, 0 / 39872, 0 | 5.46 us, 0 / 16384, 0 / 39872, 0 | yes |
| +300 | 7.31 us, 0 / 16384, 0 / 39872, 0 | 4.50 us, 0 / 16384, 0 / 39872, 0 | yes |
| +400 | 3.40 us, 19 / 15664, 0 / 39872, 0 | 3.96 us, 15 / 15560, 0 / 39872, 0 | no |
| +500 | 10.79 us, 0 / 16384, 12876 / 39872, 0 | 6.64 us, 0 / 16384, 16022 / 39872, 0 | no |
| +600 | no lock in 21.0 us | 3.82 us, 57 / 14824, -1 / 0, 0 | no |
| +800 | 4.93 us, 58 / 15000, 19608 / 39872, 0 | 5.49 us, 52 / 14704, 19412 / 39872, 0 | no |
| -100 | 4.17 us, 0 / 16384, 0 / 39872, 0 | 3.84 us, 0 / 16384, 0 / 39872, 0 | yes |
| -200 | 4.89 us, 0 / 16384, 0 / 39872, 0 | 6.72 us, 0 / 16384, 0 / 39872, 0 | yes |
| -300 | 5.70 us, 0 / 16384, 0 / 39872, 0 | 4.17 us, 0 / 16384, 0 / 39872, 0 | yes |
| -400 | 3.62 us, 11 / 15440, 0 / 39872, 0 | 5.29 us, 0 / 16384, 0 / 39872, 0 | no |
| -500 | 5.84 us, 0 / 16384, 18837 / 39872, 0 | 6.57 us, 0 / 16384, 16464 / 39872, 0 | no |
| -600 | no lock in 21.0 us | 9.18 us, 80 / 14408, 19444 / 39872, 0 | no |
| -800 | 3.98 us, 111 / 14336, -1 / 0, 0 | 4.88 us, 116 / 14560, 19320 / 39872, 0 | no |

### slow

Frequency range, slow (model bench in the CI run of 4ad123e), RTL at 4ad123e: +300 / −400 ppm.

| offset (ppm) | start 8 | start 40 | passes |
|---|---|---|---|
| +100 | 3.55 us, 0 / 16384, 0 / 39872, 0 | 4.35 us, 0 / 16384, 0 / 39872, 0 | yes |
| +200 | 4.22 us, 0 / 16384, 0 / 39872, 0 | 3.74 us, 0 / 16384, 0 / 39872, 0 | yes |
| +300 | 5.97 us, 0 / 16384, 0 / 39872, 0 | 5.60 us, 0 / 16384, 0 / 39872, 0 | yes |
| +400 | 3.76 us, 16 / 15632, 0 / 39872, 0 | 3.57 us, 15 / 15448, 0 / 39872, 0 | no |
| +500 | 7.27 us, 0 / 16384, 11299 / 39872, 0 | 7.34 us, 0 / 16384, 6716 / 39872, 1064 | no |
| +600 | 10.99 us, 43 / 14920, 19395 / 39872, 0 | 8.76 us, 42 / 14472, 19025 / 39872, 0 | no |
| +800 | 5.90 us, 53 / 14640, 19523 / 39872, 0 | 17.52 us, 87 / 14240, 20008 / 39872, 0 | no |
| -100 | 4.33 us, 0 / 16384, 0 / 39872, 0 | 4.00 us, 0 / 16384, 0 / 39872, 0 | yes |
| -200 | 3.94 us, 0 / 16384, 0 / 39872, 0 | 3.81 us, 0 / 16384, 0 / 39872, 0 | yes |
| -300 | 5.45 us, 0 / 16384, 0 / 39872, 0 | 5.83 us, 0 / 16384, 0 / 39872, 0 | yes |
| -400 | 6.21 us, 0 / 16384, 0 / 39872, 0 | 5.50 us, 0 / 16384, 0 / 39872, 0 | yes |
| -500 | no lock in 21.0 us | 4.25 us, 48 / 14496, 19311 / 39872, 0 | no |
| -600 | 7.18 us, 81 / 14416, 19779 / 39872, 0 | 8.84 us, 81 / 14440, 19434 / 39872, 0 | no |
| -800 | 13.68 us, 115 / 13848, 19630 / 39872, 0 | 3.89 us, 160 / 14128, 19641 / 39872, 0 | no |

### fast

Frequency range, fast (model bench in the CI run of 4ad123e), RTL at 4ad123e: +400 / −400 ppm.

| offset (ppm) | start 8 | start 40 | passes |
|---|---|---|---|
| +100 | 4.02 us, 0 / 16384, 0 / 39872, 0 | 3.80 us, 0 / 16384, 0 / 39872, 0 | yes |
| +200 | 4.08 us, 0 / 16384, 0 / 39872, 0 | 4.08 us, 0 / 16384, 0 / 39872, 0 | yes |
| +300 | 3.87 us, 0 / 16384, 0 / 39872, 0 | 5.94 us, 0 / 16384, 0 / 39872, 0 | yes |
| +400 | 7.26 us, 0 / 16384, 0 / 39872, 0 | 10.60 us, 0 / 16384, 0 / 39872, 0 | yes |
| +500 | 5.34 us, 0 / 16384, 12623 / 39872, 0 | 5.04 us, 0 / 16384, 17192 / 39872, 0 | no |
| +600 | 3.66 us, 90 / 14296, 19477 / 39872, 0 | 3.66 us, 105 / 14504, 19742 / 39872, 0 | no |
| +800 | 9.28 us, 149 / 14272, -1 / 0, 0 | 4.52 us, 90 / 14600, 19339 / 39872, 0 | no |
| -100 | 4.88 us, 0 / 16384, 0 / 39872, 0 | 5.44 us, 0 / 16384, 0 / 39872, 0 | yes |
| -200 | 4.80 us, 0 / 16384, 0 / 39872, 0 | 4.91 us, 0 / 16384, 0 / 39872, 0 | yes |
| -300 | 6.12 us, 0 / 16384, 0 / 39872, 0 | 6.03 us, 0 / 16384, 0 / 39872, 0 | yes |
| -400 | 6.95 us, 0 / 16384, 0 / 39872, 0 | 5.40 us, 0 / 16384, 0 / 39872, 0 | yes |
| -500 | 3.82 us, 38 / 15184, 18135 / 39872, 0 | 3.61 us, 44 / 14904, 17755 / 39872, 0 | no |
| -600 | 8.44 us, 50 / 14600, 19333 / 39872, 0 | 3.64 us, 66 / 14656, 18651 / 39872, 0 | no |
| -800 | 3.78 us, 74 / 14560, 19483 / 39872, 0 | 5.53 us, 63 / 14440, 19022 / 39872, 0 | no |

The loop holds ±300 ppm at every corner, and ±400 ppm at fast and −400 ppm at slow. The first misses beyond the
range come from starts that locked early, in a window where the loop fell behind before the integral path had
learned the offset, or, from 500 ppm up, from a slip in service. Before this change (3a7e8e3) the typical case gave
16 and 18 checker errors after lock at +300 ppm from start 8 and −300 ppm from start 40, and its traffic slipped.

## Crossed corners

`make crossed-corners` runs each block's shortest bench at four crossings of the locked corners and tables every
figure against its budget. Its results, misses included, are in `doc/corners.md`.
