# Sweeps

The longer sweeps run outside CI as make targets, and their results are kept here, misses included.

## Sensitivity

Estimated BER against the photocurrent swing, at the best sampling phase, from the model of each corner: every
PRBS7 bit's sample against the slicer's Gaussian noise, averaged over 6 ps rms of random jitter
(`python3 -m model.sweep`). `make sensitivity-sweep CORNER=C` measures the blocks (`modelparams`) and prints the
table. The tables below were made by `python3 -m model.sweep` on the parameters that the `model` bench measured in
the CI run at 1e9a39f (TIA extracted, every other block schematic), and are pasted as it printed them. BER 1e-12
falls between 14 and 16 uApp at tt and fast and between 16 and 18 uApp at slow, which matches the `model` bench's
sensitivity of 15.8 / 16.9 / 15.1 uApp.

### tt

Estimated BER against input swing, tt (model bench in the CI run at 1e9a39f); slicer noise 3.06 mV rms, 6 ps rms random jitter.

| swing (uApp) | BER at the best phase | best phase after the bit starts at the slicer (ps) |
|---|---|---|
| 6.0 | 1.92e-02 | 272 |
| 8.0 | 1.08e-03 | 272 |
| 10.0 | 2.15e-05 | 274 |
| 12.0 | 1.55e-07 | 274 |
| 14.0 | 4.07e-10 | 274 |
| 16.0 | 3.86e-13 | 272 |
| 18.0 | 1.32e-16 | 272 |
| 20.0 | 1.61e-20 | 272 |
| 25.0 | 3.03e-32 | 272 |
| 30.0 | 1.04e-46 | 272 |
| 50.0 | 3.73e-129 | 272 |
| 100.0 | below 1e-300 | 206 |

### slow

Estimated BER against input swing, slow (model bench in the CI run at 1e9a39f); slicer noise 3.38 mV rms, 6 ps rms random jitter.

| swing (uApp) | BER at the best phase | best phase after the bit starts at the slicer (ps) |
|---|---|---|
| 6.0 | 5.78e-02 | 260 |
| 8.0 | 5.58e-03 | 256 |
| 10.0 | 1.93e-04 | 254 |
| 12.0 | 2.36e-06 | 254 |
| 14.0 | 1.03e-08 | 252 |
| 16.0 | 1.64e-11 | 252 |
| 18.0 | 9.47e-15 | 254 |
| 20.0 | 1.97e-18 | 254 |
| 25.0 | 1.44e-29 | 254 |
| 30.0 | 2.09e-43 | 254 |
| 50.0 | 1.15e-121 | 254 |
| 100.0 | below 1e-300 | 210 |

### fast

Estimated BER against input swing, fast (model bench in the CI run at 1e9a39f); slicer noise 4.05 mV rms, 6 ps rms random jitter.

| swing (uApp) | BER at the best phase | best phase after the bit starts at the slicer (ps) |
|---|---|---|
| 6.0 | 3.64e-03 | 298 |
| 8.0 | 1.42e-04 | 300 |
| 10.0 | 2.33e-06 | 298 |
| 12.0 | 1.53e-08 | 298 |
| 14.0 | 3.88e-11 | 296 |
| 16.0 | 3.77e-14 | 296 |
| 18.0 | 1.41e-17 | 294 |
| 20.0 | 2.05e-21 | 294 |
| 25.0 | 9.03e-33 | 292 |
| 30.0 | 1.44e-46 | 292 |
| 50.0 | 2.06e-122 | 292 |
| 100.0 | below 1e-300 | 266 |

## Not built yet

Jitter tolerance (sinusoidal jitter amplitude against frequency, on the model with the RTL) and the crossed corners
as a make target are not built yet; the crossed corners were run by hand (`doc/corners.md`).
