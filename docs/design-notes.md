# Design notes

Each entry is a design failure met while building the slice: what failed, its cause and its fix. Figures are from
schematic netlists unless an entry says otherwise. The review table at the end tracks the plan's review findings.

## Front end

**TIA had no boosting.** The first `rx_tia` held `fb` at vdd and reached 0.78 GHz. The nfet_01v8 threshold is about
0.72 V at L = 0.15, so a 4 µm booster M2 carried only 4 µA with `in` at 0.59 V. M2 was widened to 60 µm and runs in
weak inversion, which holds `in` near 0.6 V and leaves R2 0.3 V. Bandwidth without the transit pole is now 1.9 GHz
(`tia`, tt).

**Z_T and bandwidth moved too much with photocurrent.** The active-feedback PMOS M3 is below threshold at an
output of 0.8 to 1.3 V, so its gm changes several-fold as `out` moves. A source resistor on M3 had nothing to work
with (about 20 mV across it). We kept M3 at 1/0.15 µm so that gm3·R1 ≈ 0.1; Z_T now stays within ±7 % from 10 to
110 µA. M3 mostly clamps `out` at low photocurrent, and R1 sets Z_T.

**Input sink pushed M1 towards triode at slow.** With 7.5 units in the sink, `out` fell to 0.79 V at slow and 10 µA
and the bandwidth dropped by 12 %. Widening M1 did not help and cost 7 % of bandwidth at tt. The sink went back to
7.4 units (354 µA, still 3.2 × the peak photocurrent).

**Bias lines came out 8 % low.** The PMOS copies in `rx_bias` had 1.4 V of Vsg at L = 1 and unequal drain voltages.
They are now 16/2 µm PMOS and 8/2 µm NMOS; the lines carry 23.9 µA instead of 25 µA (4.5 % low), of which 1.7 % is
the fixture's 1 MΩ on `iref`.

**The first noise figure read 5.3 µA.** The photodiode fixture's 1 Ω sense and transit resistors are modelling aids,
but ngspice gave them thermal noise. They now carry `noisy=0` in the fixture.

## Post-amplifier

**S2D did not fit a 0.8 V input.** A regular-threshold pair needs about 0.75 V of Vgs and a tail straight from `nb`
another 0.27 V. The pair is now LVT (for headroom, not speed) with a local low-density bias, so its tails saturate
near 0.15 V.

**S2D bandwidth was 1.5 GHz.** The transmission gate in the signal path was about 1.3 kΩ at a 1.0 V input, with
body effect weakening both devices. It was widened (PMOS 16 µm, NMOS 4 µm); the S2D now reaches 3.2 to 3.7 GHz.

**LA gain was 0.63 with split-tail degeneration.** The head of a short poly resistor (about 220 Ω) alone was too much
degeneration at gm/Id ≈ 10. The stage is a plain pair with one tail.

**LA limited swing was 502 mVppd at slow.** high_po is about 17 % high at slow. The load went to 510 Ω, giving
470 mVppd (`la`, slow).

## Slicer

**Decision time was 376 ps at slow.** The NAND SR latch drove the output load directly. A wider tail and input
pair, LVT latch NMOS, and an inverter buffer with a direct pull-down into the latch brought it to 228 ps
(`slicertime`, slow).

**±8 to 10 mV of hysteresis.** The NAND gates hung on the StrongARM outputs, and their state-dependent Miller
coupling favoured the last decision during the common-mode dip. An inverter buffer now isolates them.

**Decisions flipped every cycle at ±1 mV at slow.** A weak drain reset left 11 mV between the drain nodes from the
previous decision. Drain and output equalisers and a 1 µm drain reset fixed it.

**Slicer benches took minutes.** The kit's poly resistor model dominated the run time. The DAC went from 48 to 30
resistors.

## Clock path

**C2C duty was 47 % and clk_ib − clk_i 478 ps.** The output PMOS was weak into about 110 fF. The driver was rebuilt
(N 11 µm, P 34 µm behind a 4/9 stage) and rebalanced.

**C2C stopped toggling at codes 5 to 12,** where the PI output is smallest, because full-strength cross-coupled
inverters latched. Their coupling was cut to half of the second stage.

**PI current fell to 1.16 mA at ss.** The 0.42 µm pairs needed about 1.2 V of Vgs and pushed the tails into triode.
The pairs went to 0.84 µm and the steering switches to 2 µm.

**The first per-code PI bench did not settle.** The clocks started low, which kicked the bias node and left a slow
restore on the C2C's AC coupling. The bench now starts from a switched operating point and steps the codes in one
transient.

## Lane bench

**The first lane deck floated its ground.** The instance of `rx_top` was written from its port list, so its `vss`
became a node of its own. The bench now ties `vss` to ground.

**The photocurrent PWL had a repeated time point** where the first bit met the start, which ngspice only warns of.
The stimulus now adds points only at level changes, and a unit test checks that the times increase.
