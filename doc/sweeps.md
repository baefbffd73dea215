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
printed them. They come from the RTL before the integral path of DR-32 and were not run again with it, nor with the DCOC waits
and the remade cases (a rerun at tt was stopped unfinished to free the machine for the logic's layout).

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
clock (positive: the data is faster), from eight start phases, tracks 2048 beats of PRBS7 and then carries 5000
beats of fixed-seed random traffic in service (`benches/frequency_range.py`, one `tests/logic/train.py --ppm P
--traffic 5000` run a point). A point passes when every start locks within 20 us, the checker counts no error after
lock, `locked` holds throughout and every word of the traffic is right. The range of each sign is the largest offset
below the first point that fails. `make frequency-range` runs it on the committed cases. The tables below were made
by `benches/frequency_range.py --workers 2` on the cases remade for the DCOC waits and the drawn offsets, with the
RTL of 0e6725a (the DCOC waits), and are pasted as it printed them.

Each cell gives the lock time, the checker errors after lock over the bits it compared, the traffic's word errors
over its bits, and the beats without `locked`. Word errors near half the bits mean that the stream slipped a bit
and every later word is misaligned; −1 / 0 means that the words aligned with the traffic nowhere. Lock times now
hold the two DCOC waits of about 1.55 us each.

### tt

Frequency range, tt (committed case), RTL at 0e6725a: +400 / −200 ppm.

| offset (ppm) | start 0 | start 8 | start 16 | start 24 | start 32 | start 40 | start 48 | start 56 | passes |
|---|---|---|---|---|---|---|---|---|---|
| +100 | 7.90 us, 0 / 16384, 0 / 39872, 0 | 12.35 us, 0 / 16384, 0 / 39872, 0 | 8.07 us, 0 / 16384, 0 / 39872, 0 | 9.61 us, 0 / 16384, 0 / 39872, 0 | 7.94 us, 0 / 16384, 0 / 39872, 0 | 9.68 us, 0 / 16384, 0 / 39872, 0 | 9.23 us, 0 / 16384, 0 / 39872, 0 | 7.41 us, 0 / 16384, 0 / 39872, 0 | yes |
| +200 | 9.90 us, 0 / 16384, 0 / 39872, 0 | 8.40 us, 0 / 16384, 0 / 39872, 0 | 9.66 us, 0 / 16384, 0 / 39872, 0 | 12.32 us, 0 / 16384, 0 / 39872, 0 | 12.33 us, 0 / 16384, 0 / 39872, 0 | 8.50 us, 0 / 16384, 0 / 39872, 0 | 11.60 us, 0 / 16384, 0 / 39872, 0 | 8.58 us, 0 / 16384, 0 / 39872, 0 | yes |
| +300 | 9.90 us, 0 / 16384, 0 / 39872, 0 | 12.83 us, 0 / 16384, 0 / 39872, 0 | 14.37 us, 0 / 16384, 0 / 39872, 0 | 9.01 us, 0 / 16384, 0 / 39872, 0 | 9.38 us, 0 / 16384, 0 / 39872, 0 | 9.07 us, 0 / 16384, 0 / 39872, 0 | 9.20 us, 0 / 16384, 0 / 39872, 0 | 8.69 us, 0 / 16384, 0 / 39872, 0 | yes |
| +400 | 10.74 us, 0 / 16384, 0 / 39872, 0 | 10.76 us, 0 / 16384, 0 / 39872, 0 | 9.28 us, 0 / 16384, 0 / 39872, 0 | 9.98 us, 0 / 16384, 0 / 39872, 0 | 9.93 us, 0 / 16384, 0 / 39872, 0 | 11.17 us, 0 / 16384, 0 / 39872, 0 | 9.37 us, 0 / 16384, 0 / 39872, 0 | 10.99 us, 0 / 16384, 0 / 39872, 0 | yes |
| +500 | no lock in 21.0 us | no lock in 21.0 us | 11.47 us, 0 / 16384, 0 / 39872, 900 | 15.43 us, 0 / 16384, 8133 / 39872, 2154 | 10.72 us, 0 / 16384, 16965 / 39872, 2329 | no lock in 21.0 us | no lock in 21.0 us | no lock in 21.0 us | no |
| +600 | no lock in 21.0 us | 14.37 us, 34 / 15864, 16748 / 39872, 5668 | 13.39 us, 41 / 15816, 19568 / 39872, 3987 | 9.11 us, 66 / 13952, -1 / 0, 3158 | 18.82 us, 52 / 15368, 19578 / 39872, 5499 | 13.86 us, 33 / 14560, 19017 / 39872, 4409 | 9.20 us, 35 / 15864, -1 / 0, 1811 | 9.63 us, 52 / 15472, 19687 / 39872, 1767 | no |
| +800 | 8.66 us, 92 / 14400, 19636 / 39872, 0 | 8.46 us, 64 / 14248, 19550 / 39872, 0 | 9.20 us, 57 / 13944, 19785 / 39872, 0 | 7.77 us, 114 / 14240, 19873 / 39872, 0 | 8.20 us, 109 / 14208, 19421 / 39872, 0 | 13.24 us, 55 / 14368, 19157 / 39872, 0 | 8.18 us, 85 / 14368, 19192 / 39872, 0 | 9.15 us, 122 / 14472, 19264 / 39872, 0 | no |
| -100 | 7.40 us, 0 / 16384, 0 / 39872, 0 | 10.09 us, 0 / 16384, 0 / 39872, 0 | 9.75 us, 0 / 16384, 0 / 39872, 0 | 7.54 us, 0 / 16384, 0 / 39872, 0 | 12.25 us, 0 / 16384, 0 / 39872, 0 | 8.26 us, 0 / 16384, 0 / 39872, 0 | 9.10 us, 0 / 16384, 0 / 39872, 0 | 7.52 us, 0 / 16384, 0 / 39872, 0 | yes |
| -200 | 11.69 us, 0 / 16384, 0 / 39872, 0 | 8.98 us, 0 / 16384, 0 / 39872, 0 | 10.45 us, 0 / 16384, 0 / 39872, 0 | 11.37 us, 0 / 16384, 0 / 39872, 0 | 10.44 us, 0 / 16384, 0 / 39872, 0 | 10.51 us, 0 / 16384, 0 / 39872, 0 | 11.57 us, 0 / 16384, 0 / 39872, 0 | 11.63 us, 0 / 16384, 0 / 39872, 0 | yes |
| -300 | 10.78 us, 0 / 16384, 0 / 39872, 0 | 8.90 us, 0 / 16384, 0 / 39872, 0 | 8.51 us, 8 / 16120, 0 / 39872, 0 | 14.63 us, 0 / 16384, 0 / 39872, 0 | 9.09 us, 0 / 16384, 0 / 39872, 0 | 9.29 us, 0 / 16384, 0 / 39872, 0 | 11.80 us, 0 / 16384, 0 / 39872, 0 | 9.99 us, 0 / 16384, 0 / 39872, 0 | no |
| -400 | 10.78 us, 0 / 16384, 0 / 39872, 0 | 9.95 us, 0 / 16384, 0 / 39872, 0 | 10.21 us, 0 / 16384, 0 / 39872, 0 | 11.48 us, 0 / 16384, 0 / 39872, 0 | 10.12 us, 0 / 16384, 0 / 39872, 0 | 11.42 us, 0 / 16384, 0 / 39872, 0 | 9.92 us, 0 / 16384, 0 / 39872, 0 | 10.19 us, 0 / 16384, 0 / 39872, 0 | yes |
| -500 | 7.95 us, 0 / 16384, 2574 / 39872, 769 | 10.96 us, 7 / 16200, 17536 / 39872, 1476 | no lock in 21.0 us | 10.42 us, 12 / 16192, 5 / 39872, 1347 | no lock in 21.0 us | 10.24 us, 5 / 16176, 0 / 39872, 3782 | 19.23 us, 21 / 16008, 0 / 39872, 1224 | no lock in 21.0 us | no |
| -600 | 12.76 us, 35 / 15320, 17178 / 39872, 4713 | 13.88 us, 76 / 14976, 19654 / 39872, 460 | 12.62 us, 72 / 14888, 19383 / 39872, 1686 | 17.48 us, 52 / 14480, 19300 / 39872, 1339 | 12.27 us, 75 / 14888, 19694 / 39872, 3508 | 17.69 us, 54 / 14904, 19730 / 39872, 2758 | 13.85 us, 72 / 12696, 18929 / 39872, 2664 | 8.54 us, 66 / 14928, 19707 / 39872, 4254 | no |
| -800 | 8.16 us, 128 / 14200, 19758 / 39872, 0 | 8.25 us, 125 / 14120, 19613 / 39872, 0 | 8.32 us, 88 / 14264, 19457 / 39872, 0 | 7.95 us, 133 / 14248, 19562 / 39872, 0 | 9.16 us, 115 / 14640, 19104 / 39872, 0 | 11.32 us, 116 / 14152, 19539 / 39872, 0 | 12.86 us, 125 / 14304, 19695 / 39872, 0 | 14.53 us, 91 / 14248, 19310 / 39872, 0 | no |

### slow

Frequency range, slow (committed case), RTL at 0e6725a: +400 / −400 ppm.

| offset (ppm) | start 0 | start 8 | start 16 | start 24 | start 32 | start 40 | start 48 | start 56 | passes |
|---|---|---|---|---|---|---|---|---|---|
| +100 | 9.81 us, 0 / 16384, 0 / 39872, 0 | 9.15 us, 0 / 16384, 0 / 39872, 0 | 11.13 us, 0 / 16384, 0 / 39872, 0 | 10.73 us, 0 / 16384, 0 / 39872, 0 | 9.34 us, 0 / 16384, 0 / 39872, 0 | 10.73 us, 0 / 16384, 0 / 39872, 0 | 12.38 us, 0 / 16384, 0 / 39872, 0 | 9.08 us, 0 / 16384, 0 / 39872, 0 | yes |
| +200 | 11.30 us, 0 / 16384, 0 / 39872, 0 | 13.54 us, 0 / 16384, 0 / 39872, 0 | 9.06 us, 0 / 16384, 0 / 39872, 0 | 8.44 us, 0 / 16384, 0 / 39872, 0 | 10.38 us, 0 / 16384, 0 / 39872, 0 | 11.93 us, 0 / 16384, 0 / 39872, 0 | 9.26 us, 0 / 16384, 0 / 39872, 0 | 9.86 us, 0 / 16384, 0 / 39872, 0 | yes |
| +300 | 9.08 us, 0 / 16384, 0 / 39872, 0 | 9.41 us, 0 / 16384, 0 / 39872, 0 | 9.60 us, 0 / 16384, 0 / 39872, 0 | 9.52 us, 0 / 16384, 0 / 39872, 0 | 9.61 us, 0 / 16384, 0 / 39872, 0 | 11.06 us, 0 / 16384, 0 / 39872, 0 | 10.09 us, 0 / 16384, 0 / 39872, 0 | 8.81 us, 0 / 16384, 0 / 39872, 0 | yes |
| +400 | 9.63 us, 0 / 16384, 0 / 39872, 0 | 8.79 us, 0 / 16384, 0 / 39872, 0 | 9.59 us, 0 / 16384, 0 / 39872, 0 | 12.16 us, 0 / 16384, 0 / 39872, 0 | 11.12 us, 0 / 16384, 0 / 39872, 0 | 9.70 us, 0 / 16384, 0 / 39872, 0 | 9.89 us, 0 / 16384, 0 / 39872, 0 | 10.09 us, 0 / 16384, 0 / 39872, 0 | yes |
| +500 | 20.15 us, 0 / 16384, 18591 / 39872, 2053 | 15.12 us, 0 / 16384, 2869 / 39872, 2348 | 18.83 us, 0 / 16384, 0 / 39872, 0 | 7.88 us, 15 / 16248, 0 / 39872, 3623 | no lock in 21.0 us | no lock in 21.0 us | 13.55 us, 26 / 15136, 0 / 39872, 3151 | 8.05 us, 0 / 16384, 15518 / 39872, 2603 | no |
| +600 | 7.32 us, 50 / 15240, 19562 / 39872, 4131 | 8.87 us, 31 / 16096, 17179 / 39872, 6523 | 16.75 us, 60 / 15176, 19269 / 39872, 4419 | 17.53 us, 43 / 14544, 18183 / 39872, 3163 | 8.77 us, 21 / 15040, -1 / 0, 6001 | no lock in 21.0 us | 11.03 us, 54 / 15248, 19795 / 39872, 3088 | 14.14 us, 26 / 16072, 18998 / 39872, 5505 | no |
| +800 | 9.78 us, 52 / 14680, 18576 / 39872, 1677 | no lock in 21.0 us | 7.38 us, 84 / 13832, -1 / 0, 0 | 8.68 us, 129 / 14536, 19605 / 39872, 0 | 9.21 us, 113 / 14688, 19901 / 39872, 0 | 9.62 us, 55 / 15016, 19079 / 39872, 1822 | 10.92 us, 76 / 14368, 19193 / 39872, 0 | 8.00 us, 92 / 14272, 18721 / 39872, 0 | no |
| -100 | 9.81 us, 0 / 16384, 0 / 39872, 0 | 10.32 us, 0 / 16384, 0 / 39872, 0 | 8.80 us, 0 / 16384, 0 / 39872, 0 | 8.85 us, 0 / 16384, 0 / 39872, 0 | 7.60 us, 0 / 16384, 0 / 39872, 0 | 7.42 us, 0 / 16384, 0 / 39872, 0 | 9.63 us, 0 / 16384, 0 / 39872, 0 | 7.75 us, 0 / 16384, 0 / 39872, 0 | yes |
| -200 | 9.44 us, 0 / 16384, 0 / 39872, 0 | 8.12 us, 0 / 16384, 0 / 39872, 0 | 10.64 us, 0 / 16384, 0 / 39872, 0 | 10.34 us, 0 / 16384, 0 / 39872, 0 | 9.07 us, 0 / 16384, 0 / 39872, 0 | 10.31 us, 0 / 16384, 0 / 39872, 0 | 8.70 us, 0 / 16384, 0 / 39872, 0 | 12.00 us, 0 / 16384, 0 / 39872, 0 | yes |
| -300 | 9.73 us, 0 / 16384, 0 / 39872, 0 | 8.80 us, 0 / 16384, 0 / 39872, 0 | 10.40 us, 0 / 16384, 0 / 39872, 0 | 10.11 us, 0 / 16384, 0 / 39872, 0 | 8.34 us, 0 / 16384, 0 / 39872, 0 | 10.46 us, 0 / 16384, 0 / 39872, 0 | 10.03 us, 0 / 16384, 0 / 39872, 0 | 9.47 us, 0 / 16384, 0 / 39872, 0 | yes |
| -400 | 8.72 us, 0 / 16384, 0 / 39872, 0 | 11.25 us, 0 / 16384, 0 / 39872, 0 | 10.63 us, 0 / 16384, 0 / 39872, 0 | 9.74 us, 0 / 16384, 0 / 39872, 0 | 8.92 us, 0 / 16384, 0 / 39872, 0 | 10.31 us, 0 / 16384, 0 / 39872, 0 | 7.90 us, 0 / 16384, 0 / 39872, 0 | 10.32 us, 0 / 16384, 0 / 39872, 0 | yes |
| -500 | no lock in 21.0 us | no lock in 21.0 us | 9.21 us, 0 / 16384, 2264 / 39872, 2195 | no lock in 21.0 us | no lock in 21.0 us | no lock in 21.0 us | no lock in 21.0 us | 19.88 us, 31 / 15712, 18275 / 39872, 2759 | no |
| -600 | 14.49 us, 59 / 13680, 18782 / 39872, 2791 | no lock in 21.0 us | no lock in 21.0 us | 12.45 us, 61 / 13960, 11953 / 39872, 2755 | 7.38 us, 111 / 13496, 18785 / 39872, 2640 | 11.75 us, 20 / 15328, 13347 / 39872, 3495 | 9.25 us, 62 / 14360, 17869 / 39872, 1102 | no lock in 21.0 us | no |
| -800 | 8.07 us, 138 / 14240, 19471 / 39872, 0 | 8.01 us, 144 / 14304, -1 / 0, 0 | 15.71 us, 148 / 14256, -1 / 0, 0 | 8.21 us, 158 / 14144, 19887 / 39872, 0 | 16.22 us, 83 / 14216, 19365 / 39872, 0 | 9.80 us, 141 / 13976, 19648 / 39872, 0 | 12.80 us, 145 / 14136, 19571 / 39872, 0 | 10.63 us, 90 / 14608, 19871 / 39872, 0 | no |

### fast

Frequency range, fast (committed case), RTL at 0e6725a: +400 / −400 ppm.

| offset (ppm) | start 0 | start 8 | start 16 | start 24 | start 32 | start 40 | start 48 | start 56 | passes |
|---|---|---|---|---|---|---|---|---|---|
| +100 | 10.24 us, 0 / 16384, 0 / 39872, 0 | 8.65 us, 0 / 16384, 0 / 39872, 0 | 9.60 us, 0 / 16384, 0 / 39872, 0 | 7.46 us, 0 / 16384, 0 / 39872, 0 | 10.24 us, 0 / 16384, 0 / 39872, 0 | 8.95 us, 0 / 16384, 0 / 39872, 0 | 7.38 us, 0 / 16384, 0 / 39872, 0 | 7.82 us, 0 / 16384, 0 / 39872, 0 | yes |
| +200 | 11.68 us, 0 / 16384, 0 / 39872, 0 | 9.69 us, 0 / 16384, 0 / 39872, 0 | 9.61 us, 0 / 16384, 0 / 39872, 0 | 12.54 us, 0 / 16384, 0 / 39872, 0 | 10.31 us, 0 / 16384, 0 / 39872, 0 | 10.77 us, 0 / 16384, 0 / 39872, 0 | 11.18 us, 0 / 16384, 0 / 39872, 0 | 10.19 us, 0 / 16384, 0 / 39872, 0 | yes |
| +300 | 8.97 us, 0 / 16384, 0 / 39872, 0 | 8.99 us, 0 / 16384, 0 / 39872, 0 | 9.57 us, 0 / 16384, 0 / 39872, 0 | 9.72 us, 0 / 16384, 0 / 39872, 0 | 11.38 us, 0 / 16384, 0 / 39872, 0 | 11.21 us, 0 / 16384, 0 / 39872, 0 | 10.28 us, 0 / 16384, 0 / 39872, 0 | 8.50 us, 0 / 16384, 0 / 39872, 0 | yes |
| +400 | 9.32 us, 0 / 16384, 0 / 39872, 0 | 10.58 us, 0 / 16384, 0 / 39872, 0 | 10.69 us, 0 / 16384, 0 / 39872, 0 | 9.83 us, 0 / 16384, 0 / 39872, 0 | 10.30 us, 0 / 16384, 0 / 39872, 0 | 9.42 us, 0 / 16384, 0 / 39872, 0 | 10.86 us, 0 / 16384, 0 / 39872, 0 | 9.94 us, 0 / 16384, 0 / 39872, 0 | yes |
| +500 | no lock in 21.0 us | no lock in 21.0 us | 7.17 us, 18 / 16048, 19035 / 39872, 797 | no lock in 21.0 us | no lock in 21.0 us | 9.41 us, 34 / 15472, 18373 / 39872, 4648 | no lock in 21.0 us | 11.94 us, 0 / 16384, 0 / 39872, 0 | no |
| +600 | 13.76 us, 40 / 12968, 19326 / 39872, 6015 | no lock in 21.0 us | 12.58 us, 96 / 14360, 17750 / 39872, 4491 | 14.12 us, 83 / 14064, 17002 / 39872, 2867 | 16.87 us, 83 / 14384, 19775 / 39872, 825 | 13.22 us, 84 / 14264, 19180 / 39872, 2780 | 12.48 us, 85 / 13320, 19345 / 39872, 386 | 12.38 us, 85 / 13616, 19651 / 39872, 445 | no |
| +800 | 10.30 us, 60 / 15008, -1 / 0, 0 | 12.14 us, 129 / 14240, -1 / 0, 0 | 7.70 us, 126 / 14224, 19640 / 39872, 0 | 9.86 us, 104 / 14680, 19096 / 39872, 0 | 7.27 us, 123 / 14104, 19593 / 39872, 0 | 7.96 us, 156 / 14264, 19775 / 39872, 0 | 10.54 us, 94 / 14280, 19462 / 39872, 0 | 7.75 us, 123 / 14216, 19380 / 39872, 0 | no |
| -100 | 8.12 us, 0 / 16384, 0 / 39872, 0 | 10.46 us, 0 / 16384, 0 / 39872, 0 | 12.73 us, 0 / 16384, 0 / 39872, 0 | 10.21 us, 0 / 16384, 0 / 39872, 0 | 8.60 us, 0 / 16384, 0 / 39872, 0 | 11.70 us, 0 / 16384, 0 / 39872, 0 | 8.27 us, 0 / 16384, 0 / 39872, 0 | 7.56 us, 0 / 16384, 0 / 39872, 0 | yes |
| -200 | 11.31 us, 0 / 16384, 0 / 39872, 0 | 12.83 us, 0 / 16384, 0 / 39872, 0 | 10.34 us, 0 / 16384, 0 / 39872, 0 | 8.90 us, 0 / 16384, 0 / 39872, 0 | 8.52 us, 0 / 16384, 0 / 39872, 0 | 8.90 us, 0 / 16384, 0 / 39872, 0 | 11.70 us, 0 / 16384, 0 / 39872, 0 | 13.25 us, 0 / 16384, 0 / 39872, 0 | yes |
| -300 | 11.35 us, 0 / 16384, 0 / 39872, 0 | 11.64 us, 0 / 16384, 0 / 39872, 0 | 9.76 us, 0 / 16384, 0 / 39872, 0 | 10.06 us, 0 / 16384, 0 / 39872, 0 | 9.74 us, 0 / 16384, 0 / 39872, 0 | 9.49 us, 0 / 16384, 0 / 39872, 0 | 9.25 us, 0 / 16384, 0 / 39872, 0 | 9.40 us, 0 / 16384, 0 / 39872, 0 | yes |
| -400 | 10.14 us, 0 / 16384, 0 / 39872, 0 | 11.29 us, 0 / 16384, 0 / 39872, 0 | 9.68 us, 0 / 16384, 0 / 39872, 0 | 9.37 us, 0 / 16384, 0 / 39872, 0 | 9.90 us, 0 / 16384, 0 / 39872, 0 | 9.37 us, 0 / 16384, 0 / 39872, 0 | 10.16 us, 0 / 16384, 0 / 39872, 0 | 10.02 us, 0 / 16384, 0 / 39872, 0 | yes |
| -500 | 10.21 us, 8 / 16200, 15719 / 39872, 2705 | 15.27 us, 0 / 16384, 7776 / 39872, 1301 | no lock in 21.0 us | 7.54 us, 25 / 15464, 14734 / 39872, 3176 | 7.32 us, 14 / 16000, 13344 / 39872, 4452 | no lock in 21.0 us | no lock in 21.0 us | 20.18 us, 0 / 16384, 0 / 39872, 0 | no |
| -600 | 9.67 us, 72 / 14608, 14756 / 39872, 2452 | 7.60 us, 60 / 14992, 16158 / 39872, 3517 | 7.88 us, 42 / 15176, 19446 / 39872, 1116 | 12.73 us, 87 / 14760, 14015 / 39872, 2491 | 11.54 us, 61 / 15072, 19401 / 39872, 2761 | 13.60 us, 20 / 16048, 19342 / 39872, 1783 | no lock in 21.0 us | 7.24 us, 40 / 15368, 19042 / 39872, 1415 | no |
| -800 | 7.44 us, 113 / 14376, -1 / 0, 0 | 7.51 us, 98 / 14128, 19859 / 39872, 0 | 18.63 us, 55 / 14944, 18600 / 39872, 0 | 8.62 us, 115 / 14112, 19219 / 39872, 0 | 8.91 us, 98 / 14232, 19361 / 39872, 0 | 8.61 us, 86 / 14488, 19631 / 39872, 0 | 9.00 us, 41 / 14736, -1 / 0, 0 | 10.84 us, 66 / 14208, 19401 / 39872, 939 | no |

The loop holds +400 ppm at every corner and −400 ppm at slow and fast. At tt, −300 ppm fails from one start of
eight: start 16 locked at 8.51 us and the checker counted 8 errors in the 16 120 bits it compared after lock, so
the sample slid across the eye's edge before the count had learnt the offset (the case of DR-49); −400 ppm passes
from all eight. The plan's ±300 ppm therefore misses at tt, and it is listed in `signoff/pending`. The logic
bench's frequency tests (four starts, none of them 16) pass at ±300 ppm on the three cases.

## Crossed corners

`make crossed-corners` runs each block's shortest bench at four crossings of the locked corners and tables every
figure against its budget. Its results, misses included, are in `doc/corners.md`.
