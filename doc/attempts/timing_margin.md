# Timing margin at the fast corner

The specification asks for at least 0.15 UI of timing margin at an estimated BER of 1e-12 with 6 ps rms of random
jitter, on the model, at every corner. With the loop's default settings the model bench reads 0.20 UI at tt and
0.29 UI at slow, but 0.143 UI at fast (the worst of the eight start phases, 0.149 from start phase 0). The margin
is lost to the lock point: the sign-sign Mueller-Muller loop settles 0.19 to 0.23 UI after the eye centre at fast
(0.09 to 0.15 UI at tt), which is the postcursor shift of DR-14.

All figures below are from `tests/logic/train.py` on `rx_core` in Icarus against the model, from the eight start
phases (0, 8 … 56 codes), each followed by `python3 -m model.report` on the histogram of the 2048 beats after lock.
The model parameters are those the `model` bench measured on the schematic netlists at each corner (with the S2D
that steers its tail). A row gives the worst margin over the eight start phases.

## Attempt 1: a vote bias in quarter votes, typical corner

The bias register adds a signed number of quarter votes to each window's sum, which moves the zero of the
S-curve earlier. On the typical case, 0.5 to 1.5 votes cut the lock offset by up to 0.08 UI, but the dither grew
by about as much and the margin stayed between 0.160 and 0.187 UI. At 2 votes the loop stopped 0.2 UI early and the
margin fell to 0.148 UI. The default bias stayed 0. Details are in the design notes under "Logic".

## Attempt 2: the bias at every corner

Two fresh beats a window, a dead zone of 3 (the defaults), bias from 0 to 2 votes.

| bias (votes) | fast | tt | slow |
|---|---|---|---|
| 0 | 0.143 | 0.200 | 0.285 |
| 0.25 | 0.126 | 0.201 | 0.233 |
| 0.5 | 0.124 | 0.202 | 0.301 |
| 0.75 | 0.146 | 0.201 | 0.233 |
| 1 | 0.147 | 0.204 | 0.204 |
| 1.25 | 0.150 | 0.241 | 0.163 |
| 1.5 | 0.018 | 0.105 | 0.064 |
| 2 | — | −0.039 | −0.012 |

## Attempt 3: a longer window and a smaller dead zone

Three fresh beats a window, or a dead zone of 2, with the bias that suited each.

| fresh beats, dead zone, bias (votes) | fast | tt | slow |
|---|---|---|---|
| 3, 3, 0 | 0.129 | 0.168 | 0.281 |
| 3, 3, 1.25 | 0.150 | 0.233 | 0.233 |
| 3, 3, 1.5 | 0.149 | 0.236 | 0.237 |
| 3, 3, 1.75 | 0.149 | 0.235 | 0.242 |
| 3, 3, 2 | 0.155 | 0.212 | 0.170 |
| 3, 2, 1.5 | 0.151 | 0.212 | 0.270 |
| 2, 2, 1 | 0.149 | 0.234 | 0.241 |
| 2, 2, 1.25 | 0.147 | 0.235 | 0.163 |

The settings that reach 0.15 UI at fast do so by at most 5 thousandths of a UI, with the locked code spread over
up to 11 codes at some start phases, so we kept the defaults.

## What the attempts show

A bias can only move the lock point along the S-curve, and over most of the eye the S-curve is nearly flat: the
three LA stages compress the signal by 2.3 dB at tt and 3.9 dB at fast (`post`), so the d = 1 samples near the
centre sit on the limited level and their errors carry little timing. The S-curve is steep only where the next
falling edge starts, 0.2 UI after the centre at fast, and a biased lock point further in wanders. The fast corner is
the worst because the LA's gain rises when cold (2.6 dB a stage at fast against 1.2 at tt), so it compresses most.
The fix lies in the post-amplifier (DR-3's budget of 1 dB of compression, with a gain that holds over temperature),
not in the loop's settings. Until then the row stays open with its best figure, 0.143 UI at fast with the defaults.
