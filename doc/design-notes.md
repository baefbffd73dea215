# Design notes

Each entry is a design failure met while building the slice: what failed, its cause and its fix. Figures are from
schematic netlists unless an entry says otherwise. The review findings and the runs that close them are tabled in
`doc/design_review.rst`.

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

**The S2D's pass gate turned off at ss and −40 °C (DR-16).** The S2D put a transmission gate between the TIA output
and its signal device so that `cal` could swap the gate onto the low-pass copy. At ss, 1.71 V and −40 °C the TIA
output sits near 0.93 V, where neither half of the gate conducts, and the front end's transimpedance at 1 GHz fell
to 0.43 kΩ (`frontend` with that S2D: 9 of the 17 crossings left, so the eye is closed). The S2D now has two
degenerated pairs on the same loads, a signal pair (`in` against the copy) and a copy pair (the copy on both gates).
`cal` connects the local tail bias to one pair's tails and grounds the other's, so only bias nodes pass a switch. At
the same crossing the transimpedance at 1 GHz is 3.8 kΩ and the eye 0.97 UI. Note that a change of `cal` shares the
charge of the newly connected tail gates (1.4 pF) with the bias diode, so for 45 ns at slow and 86 ns at ss and −40
°C both pairs carry little current and the outputs rise towards vdd together. The difference between them stays
within 0.5 mV, so the sequence only has to wait 0.1 µs more after a change of `cal`. The two pairs do not match
exactly, so the path offset also steps when `cal` changes: 8.5 mV rms at the S2D output over 20 mismatch samples at
tt (largest 15.9 mV; a scratch run, not a bench). The DCOC removes it as it removes any offset ahead of the LA,
leaving about a seventh of it (`post` leaves 2.4 to 3.4 mV of a 20 mV offset), and it needs up to 6.5 µs at slow to
settle after each change. The input capacitance fell from 45 to 55 fF to 14 fF, and the S2D alone reaches 11 to 15
GHz (`post`, every corner and crossing run). With this S2D the lane runs error-free over 144 / 144 / 136 bits at tt
/ slow / fast, with an eye of 0.969 / 0.980 / 0.973 UI (0.939 / 0.928 / 0.936 before), 297 / 313 / 365 mVppd at the
slicer input and 7.53 / 6.74 / 8.29 pJ/bit (`lane`). The front end is faster, so the eye centre moved from 455 to
380 ps after ck0 at tt and the bench picked code 49 instead of 21.

**The TIA's bandwidth was measured into 30 fF (DR-17).** The `tia` and `tianoise` benches now load the TIA with the
S2D and one LA stage as in the lane. With the old S2D the TIA reached 1.39 GHz at tt. With the new one it reaches
2.21 / 1.72 / 2.86 GHz at tt / slow / fast, because the S2D's input is now a third of the old load. The lighter load
leaves 1.0 / 1.3 / 0.5 dB of peaking and 15 / 17 / 11 % overshoot on a 10 µA step (5 % into 30 fF), and the
input-referred noise rose from 0.478 / 0.515 / 0.445 to 0.556 / 0.643 / 0.490 µA (`noise`), since more of the TIA's
own noise now falls below 1.5 GHz (`tianoise`, the TIA alone at tt / slow: 0.500 / 0.566 µA into 30 fF, 0.544 /
0.629 µA into the S2D). The TIA was not retuned for this, because the layout's wiring adds to that node.

**The TIA reaches 1.41 GHz at ss and −40 °C.** At this crossing (`tia --corner slow --at temp=-40`) the bandwidth is
1.41 GHz at 60 µA and 1.12 GHz at 10 µA, below the 1.5 GHz budget, while the locked corners hold it. It stays open
for the TIA's retune with its layout.

**The post-amplifier's gain followed temperature and the resistor corner.** At the crossed corners an LA stage
had −0.8 dB of gain at ss with low resistors and 85 °C, and 4.4 dB at ff with high resistors and −40 °C. The replica
set tail current times load, so the gain was gm/Id times a fixed voltage, and gm/Id falls when hot and at high
current density. Hot, the front end gave 1.5 to 1.9 kΩ. The stage now holds its gain with a loop of its own (see
"Post-amplifier" below and `doc/attempts/la_gain.md`).

**The front-end bench first ended its crossing search on a failed measure.** It read crossings until a `meas`
failed and sampled past the end of its own run. It now counts sign changes in the judged window first, then reads
exactly that many crossings, and its run covers every sample.

## TIA layout

**The first extraction read 243 ohm of transimpedance and 5 GHz.** The poly resistors came out of the GDS as
generic poly, because once Magic has loaded its DRC style its GDS output drops the resistor implants (RPM and
URPM). The script now writes the GDS before it runs the DRC.

**Magic's full rules found via and metal enclosures, a metal3 area and the MIM's spacing.** via.5a, met2.5 and
via2.4a were cleared with larger metal pads round each via, met3.6 with a 0.5 um metal3 pad, and capm.11 (1.34 um
from the MIM to unrelated metal3) by moving the capacitor 0.5 um left.

**Shortening the drain metal opened vss straps.** On M1 and M2 the generator's source side is the drain as we wire
it, so the parameter that trims the drain metal is `viasrc`, not `viadrn`.

**The extraction lost 7 % of bandwidth at slow, mostly on fb.** The schematic estimated 5 fF on in and on out and
nothing on the booster's output fb, which carries 12 fF drawn. Metal1 on the upper half of M1's and M2's drains
only took fb to vss from 11.3 to 9.0 fF and in to out from 2.75 to 2.09 fF, and the bandwidth at slow from 1.58
to 1.61 GHz (`signoff run signoff/tia.toml`, extracted); taking fb's wiring out of the netlist altogether would
give 1.74 GHz. The row holds at every corner, and the cold crossing (1.32 GHz at ss, 1.71 V, −40 °C) stays listed.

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

**DCOC left 7 mV of residual.** A ±20 mV offset at the S2D input left 6.9 to 7.7 mV at the slicer (budget 5 mV),
because the loop gain was only about 4. A wide correction pair raised the noise instead, and a 25 µA correction
tail could not reach the offset. The DCOC now has a two-stage preamplifier with 40/2 µm inputs (flicker), a long
4/2 µm correction pair on a 150 µA tail, and a 2.2 MΩ / 9.9 pF sense filter. The loop gain is about 14 and the
residual 2.4 / 3.0 / 2.5 mV at tt / slow / fast (`post`). Its settling slowed from 0.35 µs to about 6.5 µs at
slow, which the lock sequence must allow for after power-up.

**The limited swing followed the resistor corner and the temperature.** A fixed tail gave 345 to 470 mVppd over
the corners, and a tail that tracked vdd alone gave 276 to 413 mVppd because the pair's gain falls when hot. The LA
tail is now eight times the current that a small amplifier forces through four copies of the load resistor, with a
reference made of a vdd share and an `nb` share. The limited swing is 478 / 493 / 456 mVppd at tt / slow / fast
(`la`); the peak of the edge overshoot reaches 510 to 522 mVppd.

**Compression stays near 1.4 to 2.2 dB.** Each stage is 1 dB compressed at about 0.7 of its limited swing, and
with a limit near 115 mV and gm/Id near 10, gm·RL is only about 1.2, which leaves no room for degeneration. The
plan's ≤ 1 dB at 300 to 400 mVppd is not met with three such stages; it stays open.

**The slicer-input swing at 15 µApp was short when hot (DR-24).** The `frontend` bench now also sends its bits at
15 µApp, from the operating point at that run's own mean, and samples them at that run's own eye centre. With the
previous LA it gave 68.1 mVppd at tt −40 °C but 41.8 mVppd at 85 °C, against the plan's 45 mVppd. The gain loop
below brings it to 68 mVppd or more at every corner.

**The gain now has a loop of its own, and the swing keeps its replica.** Gain and limited swing can't both be held
by one tail current, because their ratio is gm/Id, which moves with temperature. Each stage now has a narrow pair
(low gm/Id) and a wide pair (high gm/Id) on the same loads. The swing loop sets the sum of the two tails, and a gain
loop moves current into the wide pair until a half-size replica's step equals a reference. The reference is 12/18
of the replica's input step (a ratio of like resistors) plus a share that doesn't follow the resistor corner, so
the gain is lower where the TIA's transimpedance is high (high resistors, low supply). Figures and the attempts
before it are in `doc/attempts/la_gain.md`.

**A gain loop on the tail current locked up.** Holding gm·R with the tail had a second operating point. With the
tail at its largest the replica's outputs fell near 0.7 V, the error amplifier's inputs went below threshold, and its
pull-up held the tail on. The kept loop drives the wide pair's tail through a degenerated transconductor (XM2 with
XRS2), which bounds that current, so the replica keeps its headroom.

**PMOS |Vth| is 1.1 V at −40 °C.** An NMOS-input error amplifier with a PMOS mirror load had its diode node near
0.4 V, below its own source. The gain amplifier therefore has a PMOS current source as its only load, and its output
drives an NMOS transconductor, not a PMOS gate.

**A triode degeneration device had no range.** Between split tails it sits 0.77 V above the substrate, where its
threshold is 0.89 V at tt −40 °C. With its gate at vdd it was still 500 Ω or more, and the stage stayed below unity.

**The gain loop first amplified mismatch.** Twelve mismatch samples at tt gave stage gains of 0.87 to 2.14. The error
amplifier's inputs were shifted by sink currents through 70 kΩ, and a quarter-size replica's offset was a large part
of its input step. The replica's gain at that step is a large-signal gain, so an error there moves the wide pair's
share more than the small-signal gain needs. The shift is now 40 kΩ on both inputs. The sinks are 3.36/8 µm and the
error pair 16/4 µm, the replica is half size, and its step is about 170 mV. Over 30 samples at tt the spread is
6.9 % rms a stage, against 3.4 % for the previous cell (`doc/attempts/la_gain.md`). It is not held to a budget.

**ngspice applies no temperature coefficient to xhigh_po.** The kit gives the body a TC near −2.5e-3/K, but on a
resistor whose value is an expression. A 147 kΩ xhigh_po read the same at −40, 27 and 85 °C, while high_po moved
+6 %. The gain reference's Ic resistor is high_po for that reason. The swing reference still uses xhigh_po in a
divider, where the ratio holds either way, but its XMX share would fall hot on silicon, which simulation doesn't show.

**The chain compresses more.** The gain now sits further above the limited swing, about 480 mVppd, so that the
slicer-input swing reaches 300 mVppd at the weakest corner. The plan's 1 dB stays open (`la_compression`).

**The compression widens the loop's dither.** With the new stage the model's locked code spans up to 7 codes at tt
and fast (4 before), and the timing margin at tt fell from 0.327 to 0.258 UI, while slow and fast rose to 0.257 and
0.223 UI (`lane --corner tt`, `model --corner slow` and `fast` at ac7ed19). On hybrid model cases `train.py --start 24`
gives 2 codes with the old LA's parameters and 7 or 8 with the new, whatever the PI table. The chain's noise at the
slicer follows the small-signal gain (3.9 mV against 3.1 mV), while the slopes that the Mueller–Muller votes use
are compressed, so the noisy S-curve is flatter beside its zero. A typical case remade from these runs also fails
three logic tests in service, so the committed case is kept and the remade one is listed (`model_case_tt`).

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

**The clock benches carried guessed loads (DR-19).** The pi, pi2 and pistep decks loaded clk_i and clk_ib with
estimates (15 fF for a slicer's clock input). `benches/clock_loads.sp` now measures the charge each clock input
draws on a full edge at the lane's edge rate: 34.2 fF for the slicer, 6.5 for a DES4's clk1g, 3.2 for the first
DIV2 and 15.7 for `rx_edly` (1.5/12 um), at tt on the schematic. The slicer draws twice the guess. The decks now
carry these loads and 40 fF of wire from the buffer to each lane, and pi2 a second lane's loads and wires. The
buffer's tails went from 12 to 14 units of 50 uA so that its swing with two interpolators holds the 300 mVppd
budget at slow (327 mVppd, pi2 at slow).

**The DES4's load strobe had 110 ps of setup at ss, 1.71 V, -40 C (DR-18).** The ld latch's slave opened on the
local clock, one inverter after clk1g, so ldf reached the shift flip-flops' clock gate late at the cold slow
crossing. The slave's pass gate and keeper now take clk1g itself, and two skewed inverters after the slave hold
ldf back far enough for hold at ff, 1.89 V, -40 C while its two edges arrive together at the slow crossing. The
hold delays of the same-edge paths went from L = 0.25 to 0.35 um. `des` is now a row at every corner at -40 and
85 C: at slow and -40 C the strobe has 210 ps of setup and the worst flip-flop setup is 152 ps, with no bit in
error.

**clk_ib sits 511.6 ps after clk_i at ss, 1.71 V, −40 °C.** `make crossed-corners` found it at the cold slow
crossing, against 500 ± 10 ps, beside the clk_i duty of 48.78 %. Neither has been mended yet, and both are listed
together as `c2c_duty_cold`.

**The PI benches' 2 ns slots read the delays short.** To cut the `pi` and `pi2` sweeps, their slots were
shortened to the model's 2 ns. The edges then moved by up to 3.5 ps against the 3 ns slots, because the C2C's
input coupling settles with a time constant of about 1.6 ns after a code change. The benches keep 3 ns slots
after a 14 ns lead-in at code 0, and save time elsewhere: KLU, and only the clocks that they measure saved. The
same settling sets the model's own PI decks (2 ns slots, each edge read 0.8 to 1.8 ns after the change), whose
edge still moves about 0.6 ps between 1.2 and 2.2 ns after a change; that stays open in `signoff/pending`
(`model_pi_settling`).

## Lane bench

**The first lane deck floated its ground.** The instance of `rx_top` was written from its port list, so its `vss`
became a node of its own. The bench now ties `vss` to ground.

**The photocurrent PWL had a repeated time point** where the first bit met the start, which ngspice only warns of.
The stimulus now adds points only at level changes, and a unit test checks that the times increase.

**The interpolator's 7↔8 step is 2.0 codes at slow.** The DR-6 bench `pistep` reads `max_step_codes` = 2.00 at
slow (1.45 at tt, 1.25 at fast) against 1.5, and the `pi` bench gives INL 11.2° at slow against the plan's 8°. The
decode itself is clean: no runt pulse and no extra DIV4 edge at any corner. Holding codes 0 to 17 static at slow
showed the interpolator's own zero crossings within about 5 ps of ideal; the error is the C2C's delay, which
follows the PI output's amplitude (555 down to 335 mVppd at mid codes) and runs from 460 to 505 ps. Neither the
unit tails' headroom nor a residual on the empty side explains it (all units on Q gives the same phase with either
`pol_i`). A limiting pair inside `rx_pi` (300 µA, 28/0.15 µm, 1.3 kΩ loads) gave the C2C one amplitude at every
code: INL 2.63 / 4.66 / 3.57° at tt / slow / fast with one load and 5.21° at slow with two, DNL ≤ 0.38, and
`pistep` 1.21 / 1.32 / 1.20 codes. The PI now draws 1.76 to 1.87 mA.

**The `pi` bench lost a code when a delay crossed one period.** With the limiting stage, code 17 at slow landed
1.4 ps past 1 ns; the bench refused delays over 1 ns and its edge search caught the next edge, so it reported no
codes. Delays are phases: the bench now folds each one into one period before the fit.

**The behavioural divider glitches when another stand-in clocks it.** With every block behavioural and DIV4 wired
as the deserialiser needs (stage 2 clocked by stage 1's `q`), clk250 showed periods of 1.5, 0.5 and 2 ns, and
non-overlapping switch thresholds in the behavioural flip-flop did not cure it. The lane with every block
behavioural was last error-free before that rewiring, and so was the lane with the front end on transistors and
the clock and digital blocks behavioural. Neither has been run since; the lane itself runs every block on
transistors.

## Model

**A hand run of the chain read 19 % less gain than signoff's.** Outside signoff, ngspice ran without the start-up
file that sets `ngbehavior=hsa`, and the kit's models then gave each LA stage 1.057 instead of 1.136 and the chain
2.88 kΩ instead of 3.55 kΩ at tt. A tanh limiter fitted in that mode seemed to compress the signal far more than
the transistors did, which was an artefact. Every figure of the model now comes from runs under `signoff sim`
(or with `SPICE_USERINIT_DIR` pointing at its start-up file).

**The PI sweep with the lane's clock load took over 12 CPU minutes.** The three slicers, DIV4 and the three DES4
as clock loads make each time point about ten times dearer than the clock path alone, and their subcircuit
expansion alone takes about 50 s. The 64 codes now run in four decks, three at a time, at 2 ns a code with a 10 ps
step ceiling.

**The model's block runs took most of CI's time.** Every `model` and `lane` run, and every run of the
`pi_q_polarity` fault, measures the corner's blocks, and the four PI decks were 470 to 516 CPU s each at tt, nine
times over in a CI run. Nearly all of that went into the DIV4 and the three DES4, which only load the clocks. The
decks now carry them as their measured clock-input charge, as the `pi` bench does, and keep the slicers and
`rx_edly` as cells. At tt a deck fell to 140 CPU s and the model bench from 18 to 5 minutes of wall time. No code's
clk_i or clk_ib edge moved by more than 0.17 ps, nor clk_e by more than 0.54 ps, and the lock time stayed
3.812 us. The worst start's margin read 0.327 UI against 0.310, which is the spread of the 2048-beat histograms,
not of the clocks.

**CI grew to over an hour with the trim-DAC mend, and the logic bench neared its time-out.** The clean-clone CI of
cb47c23 took 4207 s here, and the project's CI of the same commit failed after 3709 s with `logic_failures` failing
in the spec stage; the logic bench had taken 19.6 of its 20 minutes in the run here (a time-out counts as a
failure), and alone it passed with no failure. The spec stage was bound by the machine's throughput, and its first
ten minutes ran about 33 threads on 8 cores: three measurements of seven or eight ngspice workers, the flow's four
and the logic's four or five. Each PI deck took 250 to 366 CPU s there; about 240 s of a deck alone went to the
three slicers that loaded the clocks, which regenerate every cycle, against 40 s with them as their measured clock-
input charge. OpenROAD's waiting OpenMP threads spun beside the other benches (global placement 288 CPU s, detailed
routing 2232 CPU s in 14.7 minutes on four threads). The branch had added the `slicerdac` deck to every measurement,
last in its queue, which lengthened each of the `pi_q_polarity` fault's three measurements, run one after the other.
The PI decks now carry the three slicers as their charge from the `clockloads` bench (34.5 fF), as the `pi` bench
does: against the cells the charges read clk_e 2.1 to 2.6 ps later after clk_i, every clk_i edge 0.79 to 0.96 ps
later, and moved no step between codes by more than 0.14 ps nor clk_ib after clk_i by more than 0.11 ps (first deck
at tt). On the model bench the margin moved from 0.276 / 0.229 / 0.202 to 0.274 / 0.218 / 0.206 UI at tt / slow /
fast and the lock from 8.22 / 8.19 / 8.60 to 8.22 / 8.19 / 8.28 µs (`signoff sim` at 6a60803 and at the code of
1fa4185). The measurement runs the `slicerdac` deck with its codes cut to the ends, first, on eight workers; the
logic bench runs in five groups of about 230 CPU s; the project's rows run longest first; and the flow's OpenMP
threads wait passively. A corner's measurement fell from 14 to 20 minutes of wall time in CI to about 5, and the
slicer bench reads the offset after trim alone (the raw threshold at code 64 is the `slicerdac` bench's), which the
`slicer_code_reversed` fault runs sample after sample. CI now passes in 2815 s (f0a292e), still over the plan's 40
minutes and listed (`ci_time_budget`).

**The last code of each PI deck had no clk_ib edge.** The clk_ib edge of a late code lands up to 0.5 ns after the
slot, and the decks stopped at the slot's end. They now run 0.6 ns longer.

**Code 0 came back 4.3 ps away after the walk of 64 codes.** Each PI deck starts from an operating point with the
clocks still, and the clock path was still settling 5 ns later (the delay of the first code fell by 133, 50, 22,
11 and 5 ps in successive cycles), so the first code of each deck read 3 to 4 ps late. The decks now wait 10 ns
before the first code, and code 0 repeats within 1.2 ps at tt and 0.1 ps at slow.

**Figures echoed after a `.noise` run were empty.** `$&name` reads the current plot, and the `.noise` analysis had
made a new one. The chain's small-signal deck now prints its `.ac` figures before the noise runs.

**The PI walk did not close at ss, 1.71 V, −40 °C.** There `modelparams` stopped with the 64 steps 6.20 ps off a
whole turn, against the 3 ps that the measurement accepts. The clock path was not at fault, but the decks read it
too soon. A code change kicks the C2C input coupling, and clk_i settles from it over about 5 ns at that crossing.
1.8 ns after the change an edge sat up to 4.5 ps off its settled delay, early for codes 17 to 44 and late for 48
to 11, and 1 ps off at 3.8 ns. The 2 ns slots read each code 0.8 to 1.8 ns after its change. Worse, each deck read
its lead-in code 10.8 ns after the start, while the start-up was still settling (the PI's bias line still moved
20 ns in), and those four codes read 0.5 to 2.9 ps late. We took the settled delays from reference decks with 8 ns
slots and a 16 ns lead-in. Against them the lead-ins gave −7.2 ps of the closure and the decks' last codes
+0.9 ps, and the 2 ns table lay −10.3 to +5.8 ps off the settled one at ss cold and −4.5 to +2.3 ps at tt
(`model_pi_settling`). A longer lead-in alone would have closed the walk but left codes read up to 6.7 ps off.

Each code now gets 5 ns and is read in its slot's last period, 3.8 to 4.8 ns after its change, and the lead-in
code 25.8 ns after the start. Three decks of 21 or 22 codes replace the four of 16 so that they run side by side.
The walk closes within −0.48 ps at ss cold and −0.22 / −0.91 / +0.24 ps at tt / slow / fast, and the table lies
−1.36 to +0.91 ps off the reference at ss cold and −0.18 to +0.26 ps at tt. The run prints `pi_settle_max_ps`,
the most that a code's edge moved over the period before it was read: 1.41 ps at ss cold and 0.25 / 0.42 /
0.14 ps at tt / slow / fast. At tt the clk_i table moved by −2.0 to +4.7 ps (most at codes 36 to 41), and the d1
skew went from 0.2 to 8.1 ps to 3.4 to 4.8 ps. What is left of the closure is memory. A code reached by a walk of
16 codes sat 0.3 ps below the same code held from the start for 18 ns after the walk stopped. The PI decks now
take 2.2 times the CPU time, 222 to 242 s each at tt. The closures, tables and settling figures come from `signoff
sim signoff/rx.toml modelparams` at each corner, and the reference and the memory from the model's own decks run
by hand at ss cold and tt with longer slots under signoff's start-up file (schematic clock path in every run).

## Logic

Figures in this section come from `tests/logic/run.py` and `tests/logic/train.py` on the model case
`tests/cases/model_tt.json`. The first tuning ran on a rough case typed from the README's typical figures; the
settings were then checked and the dead zone set on the case from the tt block runs (schematic netlists). Lock
takes 3.5 to 4.2 µs from the eight start phases on that case.

**The locked code wandered over 6 to 7 codes.** With two fresh beats a window and no threshold, the locked code
spread over 54 to 61 on the rough case. Its sign-sign S-curve is flat over about six codes around the zero when
the error level sits just below the inner edge of the eye, because then `e` is 1 on nearly every d0 = 1 sample and
the votes carry no timing. The level walks 3 to 4 codes as a sign-sign loop with a five-beat latency, and that
moves the flat region under the phase loop. We made two changes. Once the loop tracks, the level steps at most once
in 8 beats on the sum of their votes, and a window must sum to more than a dead zone to move the PI. On the case
from the block runs a dead zone of 2 still left 3 codes of spread at four of the eight start phases. With 3 the
spread over 2048 beats after lock is 1 or 2 codes at seven phases and 3 codes at one. Under 0.3 UIpp of 1 MHz
jitter (9.6 codes) the code then follows 5 to 7 codes peak to peak instead of 8 to 10, with no checker error in
6400 bits at any phase.

**The lock point sits about 0.16 UI late, and the vote bias cannot pull it in.** On the case from the block
runs the model's report (`python3 -m model.report` with the histogram of 2048 beats after lock) puts the mean
locked code 0.154 and 0.173 UI after the eye centre at start phases 0 and 40, the postcursor's shift of DR-14,
and the margin at 0.182 and 0.159 UI. That is 5 to 6 codes, so the DR-2 test (lock within ±2 codes of the eye
centre) is missed at tt. A whole-vote bias was too coarse (on the rough case +1 widened the spread
to 9 or 10 codes, and +2 outweighs a two-beat window, so the loop drifts through the eye), so the register now
counts quarter votes and carries the fraction from window to window. A bias moves the lock point only along the
slope of the S-curve, because a window's mean vote saturates near one vote a beat. With the dead zone of 3, bias
of 0.5 to 1.5 votes cut the offset by up to 0.08 UI, but the dither term grew by about as much and the margin
stayed between 0.160 and 0.187 UI. At 2 votes the loop stopped 0.2 UI early and the margin fell to 0.148 UI.
The default bias is therefore 0. With the defaults, the report gives margins of 0.150 to 0.189 UI over the
eight start phases (each histogram moved back by its start phase), only just above the specification's 0.15 UI.
Rare codes count: one excursion of 13 beats in 2048 cost 0.05 UI in a trial with three fresh beats a window.

**Acquisition passed on a slow drift.** With the dead zone on all the time, a window of 16 decisions can hold
few moves while the code creeps through a weak part of the S-curve, so acquire and track both passed near code 0
and the code then moved 5 codes after `locked` (start phase 44, rough case). The dead zone now applies from the
track state on, and the track test also requires a spread of at most 2 codes.

**The level search passed on a ramping swing.** With the PI held at code 0, near the crossing for start phase 0,
the d0 = 1 samples fall in two groups (after a transition, and in a run) and the level can rest in the gap
between them while both grow. The ramp case (DR-12) therefore runs with the eye centre near code 0 (a data delay
of 9 codes), where it fails the pass test as intended. A level search at the edge of the eye can pass with a
level that the tracking loop then moves by several codes.

**A swing of five times passed after a retry.** A swing above the error DAC's range fails the level search at
the eye centre, but the retry moves the PI 16 codes to the edge of the eye, where the samples are small enough,
and the lane locked. The DR-4 case now puts +300 mV of offset on the error slicer, which puts the level above
full scale at every phase.

**A retry can land 15 or 17 codes on.** A proportional step decided in the cycle that the state failed is still
added to the PI's target when the 16-code jump is, so the walk ends one code off the 16. This is harmless and the
forced-failure test allows it.

**Register writes right after reset were lost.** The first override written in the cycle after `rst_n` rose did
not take, because the synchroniser keeps the registers in reset for two more edges. This is the intended
release, so the harness now waits three cycles, and the rule is in the interfaces document.

**Two tests failed once the case came from the reworked S2D.** The typical model case was first made before the
S2D steered its tail. Remade from the `lane` run at tt with the present netlists, it fails `lock_from_reset` (the
locked code spans 4 codes at start phase 24 against the test's 2) and `walk_128_codes` (with the data drifting
earlier at 10 codes/µs the loop slips one UI and travels 109 codes instead of 128). Both follow from the lock
point, 0.14 UI after the eye centre on this case: the rare excursions reach the steep part of the S-curve near the
falling edge, and a lag on top of the offset carries the sample over it. No setting of the loop fixed it; both
pass since the error slicer's clock is delayed (below).

**The timing margin misses at fast.** The model bench reads 0.143 UI at fast against 0.15, with 0.200 at tt and
0.285 at slow. The loop locks 0.19 to 0.23 UI after the eye centre at fast, and the vote bias, a longer window and a
smaller dead zone only traded lock offset for dither (`doc/attempts/timing_margin.md`). We first took the
chain's compression (3.9 dB at fast) for the cause; scaling the model's LA limit up to tenfold left the S-curve's
zero where it was. The cause is the pulse's postcursor: at fast the TIA is damped and the photodiode's 813 MHz
transit pole leaves a tail of 0.09 of the peak one UI on, so the step-shaped S-curve changes sign 0.2 UI after the
centre. A zero in the S2D that cancels the tail opened the eye but left the detector too little ISI, and the code
wandered over 9 to 13 codes (attempt 4); it was not kept.

**Fix: the error slicer samples a fixed delay after the data slicers.** The loop closes through the error
samples, so it holds them at the S-curve's step wherever d0 and d1 sample; a delay on the error slicer's clock moves
the data slicers that much earlier. The delay wanted falls from about 104 ps at fast to 17 ps at slow, while a CMOS
delay grows from fast to slow, so only its spread could be chosen. Two inverters on clk_i gave 61 / 77 / 98 ps at
fast / tt / slow in the lane's clock path, and the data slicers then locked 0.16 to 0.20 UI early at slow
(margin 0.098 UI). One inverter on clk_ib, whose falling edge comes from the same crossing as clk_i's rising edge,
gives 45 / 62 / 77 ps and 0.189 / 0.305 / 0.185 UI of margin at fast / tt / slow (`rx_edly`, attempt 5). The
error slicer's decision now reaches its DES4 up to 78 ps later; its shift edge comes 500 ps after the slicer's
clock, over 200 ps after the slowest decision time that `slicertime` read at the crossings (230 ps).

**On the TIA's extraction the slow corner's margin fell to 0.108 UI.** The extracted TIA peaks 1.72 dB at slow,
which pulls the S-curve's zero to about 8 ps before the eye centre, and the 77 ps that `rx_edly` gives at slow then
leaves d0 0.15 to 0.19 UI early. Fast still wants about 105 ps. An inverter's delay rises from fast to slow, the
wrong way for this.

**A current-starved delay spread as much as an inverter.** Fed from the PI's bias line, an NMOS-starved inverter
with a driver behind it took 191 to 257 ps, since its slow ramp also slowed the driver into the slicer's clock input,
and a PMOS-starved pull-up that drives the slicer directly needed 24 um devices to come near 50 ps (54 / 69 / 80 ps
at fast / tt / slow). At that strength the series switch takes most of the delay and the spread is back.

**Fix: a faster inverter.** Scanning a fixed error-clock delay in the model on the extraction's block runs showed
that fast keeps its margin from 25 ps up and slow wants under 50 ps. `rx_edly` is now 1.5/12 um: the weak NMOS raises
the trip point, so the PMOS starts early on clk_ib's falling edge. It gives 25 to 28 / 37 to 40 / 46 to 49 ps and
0.183 / 0.320 / 0.213 UI of margin at fast / tt / slow (`model` bench, TIA extracted, attempt 6). Its falling edge
is slow (100 ps at slow), which only resets the slicer and gives the e DES4 more hold.

**`lock_from_reset` failed on the typical case made on the TIA's extraction.** The case was remade from the
`model` bench's tt run once the TIA was drawn and `rx_edly` made faster, and from start phase 24 the locked code
then wandered over 7 to 10 against the test's 2-code budget. It is not the stale-vote cycle of DR-13. A trace shows
one-code moves every 0.1 to 2.5 us, and the model's S-curve with noise rises over about four codes about its zero,
so a one-code bang-bang step wanders there. Shorter dead zones made it wider, and a longer filter, a weaker or no
integral path did not bring it to 2 codes at every corner (`doc/attempts/cdr_dither.md`). The test stays in and
is listed.

**Two logic faults could no longer be caught.** `mm_sign` and `old_order` are aimed at the `logic` bench's
`logic_failures` row, and with `lock_from_reset` failing on its own that row fails with or without them, so
signoff refused to count them as caught. They are listed in `signoff/pending` until the test passes again; no
fault was moved to another row.

**The PI polarity fault crashed the model bench instead of failing its row.** With the Q side inverted, two start
phases still reached `locked` with the code wandering over most of the 64 codes, and their histogram, passed
inline to the model's report, was longer than a file name may be. The report took it for a path and stopped on the
operating system's error, so the fault run gave no lock time. An inline list is now never taken for a path, and a
unit test passes all 64 codes inline.

**The PI polarity fault stops the slow corner's measurement.** With the Q side inverted, the PI walk of the model's
measurement comes back 4.2 ps away from code 0 at slow, over the 3 ps that the measurement accepts as settled, so
the model bench gives no lock time there. At tt and fast the fault fails `lock_time` as it should (no lock within
40 µs from six of eight start phases). The closing step 63 to 0 crossed from the last deck to the first, and each
deck's first code carries its own start-up history. Each deck now begins with a lead-in at the code before its
first, so every step of the walk, 63 to 0 included, is taken within one deck, and the check is that the 64 steps
add up to a whole turn within 3 ps: they close within 1.6 / 2.5 / 0.7 ps at tt / slow / fast. What is left is
the clock path's memory: a code read after a walk of 16 codes and the same code read as a lead-in after the start
differ by up to about 0.7 ps at slow. A second lead-in slot, tried to let the start-up settle, made it 2.9 ps at
slow and was dropped. The fault's walk at slow closes within 1.0 ps, and the model bench at slow with the fault reads no lock within
40 µs from two of eight start phases, so `lock_time` fails there too.

**`level_ramping_swing` failed once the error slicer moved.** The test held the PI at code 0 with a data delay of
9 codes, picked by hand on an older case, and the error samples at the new clk_e landed near the eye's edge,
where the d0 = 1 samples split in two groups and the level rested in the gap instead of following the ramp. The
delay is now computed from the case so that the error slicer's instant at code 0 is the eye centre. There the
median moves about 11 codes a window, so the level reached the top of the DAC just as the four-window time-out
ended; the test's time-out is now three windows, inside which every window fails its pass test.

## Set-up

**`make lane` failed on a fresh clone in two ways.** The machine's `python3` has numpy but neither cocotb nor
matplotlib, and only `.ci/run` built the virtual environment. Then the lane bench stopped with "there is no file
build/layout/rx_tia.gds", because only `make test` drew the TIA. `make setup` now builds `build/venv` (remade only
when the machine's Python or the pinned list changes), every target that runs Python or signoff depends on it with
the environment first on `PATH`, and `lane` and the other targets that simulate the TIA depend on `layout`.

**One unit test took 400 CPU seconds beside CI's benches.** `test_limiter_pole` convolves a long record with
`np.convolve`, which numpy hands to OpenBLAS, and OpenBLAS starts one thread a core. Beside the sign-off runs,
each of which holds a core, those threads fought for the same cores: 400 CPU seconds instead of 0.1. The
Makefile sets `OPENBLAS_NUM_THREADS=1` for everything it starts, and the unit tests take 25 s instead of two
minutes.

## Logic layout

Figures in this section come from `flow/run.py` (the `flow` bench) and from OpenROAD's timing of its routed block
at the slow library (ss, 100 °C, 1.60 V) with the 5 % derate, unless an entry says otherwise.

**The routed block missed setup by 14.6 ns.** The CDR's decision, the level search, the PRBS7 error count, the
sequencer's time-out and the offset calibration each did a whole sum and compare in one clk250 cycle. Every module
was pipelined (the table in `doc/flow.md`, "Closing setup"); the loop latency went from 5 to 6 beats and the
stale-vote skip from 3 to 5 beats (`cdr_config` default 0x76), measured by the `loop_latency` test.

**Synthesis at the typical library picked gates that are slow at slow.** ABC mapped OR4s and ripple carries
through majority gates that are cheap at tt and up to 1.1 ns (an `or4_4`) and 0.65 ns a majority gate at slow.
Synthesis now maps with the slow library and a 2.4 ns delay target; OR and NOR gates with three or four PMOS in
series, the full adder cells, the delay buffers (which the port buffers took, half a nanosecond in front of the
deserialiser's inputs) and the set flip-flops (0.3 ns more clock to output than the reset ones) are left out.

**The decision waited for the vote before choosing its step.** After the pipelining the worst path ran from the
window's compares through the nine-way select of the last beat's vote (`up_now`, `down_now`) and then through the
choice of the step, its direction and its extra step: seven gates and −0.12 ns after routing. Each output of a
decision is a choice among three values that come from registers, so each of the nine compares now picks its own
value first, and the vote's one-hot select is the last gate before the decision's registers. The logic is the
same (the `logic` bench's tests all give the same figures).

**A retraining in service timed out as if it waited for sync.** In the track state, a lane already in service goes
straight to locked, but the one-hot copy of the state was set to sync there too (an `else` without `begin`), so
the sync time-out ran in the locked state and a retry followed 1 µs after every relock. The test only checked that
`locked` rose; `loss_of_signal` and `loss_of_lock` now also hold the lane locked, in the locked state and with no
retry, for 500 cycles after it relocks, which failed on the old RTL and passes on the mended one.

**The window's 66 compares waited for the walker's update signal.** With the decision fixed, the worst path ran
from the walker's `queuing` through the OR that makes `updating` and a tree of buffers to all 66 compares of the
window (−0.045 ns after routing). A register of the update alone moved the miss to the sequencer's `cdr_run`
(−0.18 ns), which the window decoded with it. The window now takes `window_live`, one register loaded from the
next values of the sequencer's run (`cdr_run_next`, an output of `rx_seq`, which registers `cdr_run` from it) and
of the walker's two causes (`queuing_next`, `stepping_next`); a simulation check in `rx_cdr` compares it with
`run` and the walker's own `updating` every cycle and never fired in the `logic` bench. The compares below the
thresholds also take a complemented copy of the vote register, so that each copy drives 33 of them.

**The status port missed its output budget.** `status` came straight from the sequencer's state registers, which
also drive the whole sequencer's decode, so after a tree of buffers it reached the port 0.115 ns too late for the
1 ns that the readout outside is given. The port now has registers of its own and follows the sequencer a cycle
late; the register port still reads the sequencer itself. The harness takes the sequencer's status for its
records and checks every cycle that the port holds the value of the cycle before.

**ABC built the integral path's carries from majority gates.** After the window's control was registered, the
worst path at the clock tree (before routing) ran from the integral count through two `maj3_4` (0.70 and 0.81 ns
at slow) into the running sum `thrice` (−0.45 ns). The majority gates are now left out as well; the same RTL then
gave −0.065 ns there. Two ways of taking the every-cycle sum off the path were tried and dropped: updating `thrice`
at each decision from a sum made for each of the three changes (−1.35 ns, since the count is then a variable
operand of the small add and a select follows it), and with that operand registered a cycle ahead (−1.30 ns).

**A larger repair margin made timing worse.** With the flow's setup repair margin at 0.2 ns instead of 0.05 ns,
the global-routing repair buffered more and ended 0.11 ns worse (−0.245 against −0.136 ns before detailed routing)
and took 240 s instead of about 100 s, so the margin stayed at 0.05 ns. ABC's delay target at 1.8 ns instead of
2.4 ns gave the same netlist.

**The flow takes half an hour.** Detailed routing of the pipelined block (about 7 700 instances) needs 45 to 58
minutes of CPU (four threads: 19 to 26 minutes of wall time on a loaded machine); sending more of the global routes
from met1 to met3 (a layer adjustment of 0.6 on met1) cut the first iteration's violations from 3 700 to 2 600 but
not its time, and cost 0.24 ns of slack. The flow bench therefore runs on four threads, with a 60-minute limit;
with two other flows on the machine it took 50 minutes. The block that meets setup routes with a longer tail
(4 258 violations after the first iteration, and a last few that took two passes): beside a CI run its detailed
routing took 50 minutes and 129 minutes of CPU, and the whole flow 66, against the 60 that CI had given it, where
it starts 17 minutes in. The bench's limit is now the lane's 100 minutes, and the checks after the flow (KLayout's
and Magic's DRC, three timing sessions, extraction and LVS) run side by side instead of one after another, which
took their part from 5.7 to 3.4 minutes on a loaded machine.

**Icarus reports false PI-wire alarms in one test.** The simulation check in `rx_cdr` that at most one PI wire
changes a cycle prints 11 errors during `service_random_traffic`, each for a change that its own message shows as
one wire (for example `000000111111111100 -> 000000011111111100`, for which Icarus 13 evaluates `$countones` of
the difference as 2). The harness compares the wires itself every cycle, independently of the RTL, and finds no
such change in that test or any other; the check's message is left as Icarus gives it.

**A function that read module signals stopped the CDR in simulation.** To shorten the decision's paths, the
nine-way select of the last beat's vote was rewritten once as three shared direction bits, read by a function
inside a continuous assignment, and the compares of `twice` were read by `reaches()` from module registers. Icarus
does not re-evaluate a continuous assignment or an `always_comb` when a signal that only a called function reads
changes, so the walker never stepped: eight of 19 logic tests failed (no lock in 5000 cycles). Synthesis was not
affected. Every function in the RTL now takes what it reads as arguments, and the decision's registers, which
read `vote_is`, `below` and `above` through `chosen()`, sit in an `always_ff`.

**The shared direction bits made the window's control slower.** With the three direction bits, the values of
the integral path passed only an and-or, but the compares `above` and `below` then ran through the whole select
into `stepping_next` and `window_live`: −0.224 ns there before detailed routing, against +0.07 ns with each
compare picking its value first. The select went back to that form.

**Small RTL changes moved the worst path before detailed routing.** The PI code's decode alone (a smaller
netlist) gave a clock slack of −0.300 ns at global routing against −0.231 ns before it, with the worst path moved
to the level search, which the change had not touched; the level's fix then gave −0.366 ns there but −0.059 ns
after routing. A miss of a few hundredths of a nanosecond is therefore not closed by its own path alone: the second
round took every path within 0.15 ns of zero in the routed block, not only the worst.

**Detailed routing spent half its time on its last 38 violations (DR-31).** In the CI run of e5d6c54 the first pass
of detailed routing left 4258 violations, eight passes brought them to 38 in about 9 minutes, and two "stubborn
tiles" passes took another 10 minutes for those 38. The block is not congested (global routing at 24.7 % of its
resources), and the violations were met1 shorts and spacing where pins sit close together: every region of the last
ones held an `a222oi_1`, the AOI with six li1 inputs about 0.48 µm apart, which the CDR window's one-hot selects
took in rows, including the rows under the port buffers at the die's top edge. Spreading the pins, padding only
those cells, a lower or higher placement density, or padding alone each still ended in a stubborn pass in some
placement (`doc/attempts/flow_setup_slack.md`, fifth round). Three changes together removed it: the `a222oi_1` is
left out (synthesis then maps the selects to other cells; the netlist has no `a222oi` and 137 `a22oi_1`), every
cell has one site of room on each side in global and detailed placement, and global routing gives met1 60 % of its
tracks instead of 80 %, so that fewer signal routes run over the li1 pins (at 80 %, in run PN of the attempts, met1
carried 86 mm of wire against 9 mm on met3). Detailed routing now ends in five passes with no stubborn pass: 4.6
minutes in the CI run of 58b4295, against 19 in the CI run of e5d6c54.

**The level's step read the sequencer's integral flag across the block.** With the padding the worst setup path
became the level search's step (−0.23 ns in one placement, −0.008 ns in another): `cdr_integral` drives the CDR's
integral path, the level's mode select and more, so it reached the level's select through two buffers and took
about 1.4 ns from its clock. The sequencer now holds a complemented copy, `level_fast`, written with it, that only
the level reads; a simulation check asserts that the two agree. With it the level's step reads +0.05 ns in the
committed flow.

**Flip-flops without a reset did not buy the margin that their tables promised.** The copies that feed the
running sum `thrice` were tried without their reset (the plain flip-flop's clock to output is up to 0.2 ns
shorter on a falling output at slow, about 0.02 ns on a rising one). The path that missed rose at its output, and
the change moved the placement, so the routed block read −0.23 ns on another path; it was not kept.

## Sequencer and service

The fifth review worked register writes, mode changes and traffic patterns through `rx_core` and found five
faults of the sequencer and the blocks it runs (DR-34 to DR-38). Each was first reproduced by its cocotb test on
the RTL of 3a7e8e3 (the logic bench's tests on the typical model case, run one at a time), and the figures after
each fix come from the whole logic bench on 4b2f182.

**An alternating fill read as a dark lane (DR-34).** In service on the typical model (seed 5, start phase 24), a
fill of 0101 with d0 on the zeros gives no d0 = 1 sample at all. The level window's loss-of-signal test asked
only for a d0 = 1 sample above the level, so it saw an empty window and `locked` fell at cycle 1413 of
`service_alternating_fills`. The sequencer then went round level, acquire and track 37 times, because neither
the level nor the CDR gets a vote from that fill and each passes its own test. The cause was that "no one above
the level" can't tell a lane with no d0 ones from one whose ones all sit under the level, and only the second is
dark (noise still gives about half the d0 samples as ones). The window now also counts its beats with a d0 = 1
sample under the level, and it is empty only when at least 8 of them did. We chose 8 of 64 rather than one, so that
a few decision errors during a fill can't drop the lane, while a dark lane gives about 60. This adds five
flip-flops. The test now holds `locked` through 20 µs of each fill with no state change and receives the random
traffic after each without error (0 in 7872 bits). `loss_of_signal` still trips, 0.36 µs after the light goes off.

**The CDR's integral path walks the code during a fill.** The fill above also showed that the CDR keeps its
integral path's rate when a pattern gives it no votes. Every decision adds the integral count to the drift
register, so in `service_alternating_fills` the code walked 10 codes in the 20 µs of 0101 (the count stayed at
+2). The count was −6 after the traffic had pulled the code back, and the code then walked 32 codes, a whole UI,
in the 20 µs of 1010. The lane held `locked`, and the traffic after each fill had no errors, because the loop
found an eye again. This is left open for the rework of the integral path (DR-32). Holding the drift when a
window has no votes would stop the walk, but it would also give up the frequency that the loop must keep through
a fill under an offset, so the count's own residual at 0 ppm has to shrink instead.

**A stale "level at an end" failed the level search on entry (DR-35).** Training stopped in the level search with
the level at 127 (+300 mV on the error slicer). After the offset was removed and `restart` written, the
calibration passed and the level search failed two cycles after it was entered. A retry was counted and the PI
walked 16 codes from 48 (`restart_after_stop_in_level`). In service, an override of `lev_e` to 127 for one cycle
caused the correct loss of signal, but the search that followed failed the same way and jumped the PI 16 codes from
8 (`level_override_at_end_in_service`). The level's end flags are loaded with the seed on the edge after the load
cycle, and `at_end` is registered from them a cycle later, so it still shows the old level during the load
cycle and the one after. The sequencer's entry mask hides only the events judged in the old state. Now the level
clears `at_end` on the cycle after a load, and the sequencer does not read it during the load. This adds no
flip-flops. Both tests now train with no retry and the PI where it was. The same hazard had cut short the first
attempt of `level_above_full_scale`: a loss in the level state reseeded a level at 127 and failed on the stale end
(with `lev_e` at 87). That attempt now fails when the level really reaches 127, 65 cycles later, and the test
passes as before.

**Clearing PRBS test mode in the sync state did not return the lane to service (DR-36).** In service on random
traffic, PRBS test mode drops `locked` and puts the sequencer in sync, as it must. When the mode was cleared there,
the sequencer waited out the sync time-out, counted a retry, jumped the PI 16 codes and locked again 556 cycles
after the write (`prbs_test_cleared_in_sync`). Only the track state skipped sync in service outside the test mode,
and the sync state's own pass test was the checker alone. It now passes in service outside the test mode as well.
`locked` returns 6 cycles after the write, with no retry and the PI unmoved.

**A restart at the end of a calibration took the old search's pass (DR-37).** `restart_at_end_of_cal` writes
`restart` at each of 12 consecutive cycles around the end of a 633-cycle calibration, one calibration after
another. At one of them the sequencer entered cal on the edge where the old search reported done with a pass, so
the cal state lasted 2 cycles. The search that `restart` had started then ran on live data through level and
acquire, moving `trim_d1` 64 → 96 → 80 → 88 → 92 → 94 → 95 → 91 → 99, and the lane locked with `trim_d1` at 99, 35
codes from the 64 to 67 that whole calibrations give. `cal_start` replaces a search on the same edge that would
have registered its done, so the only stale done is the one in the cycle of `cal_start`. The sequencer now
ignores `cal_done` in that cycle. Every restart of the sweep now gives one whole calibration with `cal` = 1, and
the last one ends within one code of the first and holds.

**Releasing a trim override left a meaningless code (DR-38).** With `trim_d0_set` = 20 held through training
and released in service, `trim_d0` jumped from 20 to 127, and `flags` still said that d0 had passed
(`override_trim_release`, seed 3). The search runs for an overridden slicer too, on decisions taken at the held
code, which lies 44 mV from the offset, so every trial read ones and the result was 127. The held code now
replaces the search's result while the override is on, so that a release keeps it. Two new bits of `flags` say
that a slicer's code was held, and they stay set after the release until a calibration searches that slicer
again. This adds two flip-flops. After a release of either trim the code stays at 20 and `flags` keeps that
slicer's held bit (6 for d0, 7 for d1) beside both pass bits. A `restart` then calibrates the slicer again and
clears the held bit.

**The loop lost ±300 ppm with the pipelining (DR-32).** At 300 ppm the data moves about 0.077 PI code a clk250
cycle, about a quarter of a code a decision. The integral path's count stopped at 31 over a drift of 512, 0.06 code
a decision, and the proportional steps made up the rest from a phase pushed toward the eye's edge: on the typical
case 16 and 18 checker errors after lock at +300 and −300 ppm, and the random traffic slipped a bit. The count now
reaches ±248 (0.48 code a decision) and the path runs from acquisition (`doc/interfaces.md`, Integral path). Four
attempts are in `doc/attempts/cdr_frequency_range.md`; the failures met on the way are below.

**The window tests could not pass at a frequency offset.** The acquire and track tests asked for a net move of at
most 2 codes in 16 decisions, the extra steps included. At 300 ppm a window of 16 decisions lasts 30 to 110
cycles, in which the data moves 2.5 to 8 codes, so a window passed only where the loop fell behind, and the lane
locked on a phase that then ran toward the eye's edge. The two tests now count the proportional steps alone. The
loss-of-lock test still counts every step, so a code that runs away is still caught.

**A fast integral path wound up on the pull-in.** With a count that moves by 8 a decision while acquiring, the
pull-in of up to 16 codes after the level search left the count 40 to 100 from zero with no offset at all. At 0
ppm the code then ran 64 codes from start phase 0, and with steps of 1 in lock it took thousands of decisions to
undo, so the tt margin fell to 0.219 UI. While acquiring, the count now starts at the first decision against the
one before, moves no code within 64 of zero, and is dropped by a window that ends where it began and, within 64 of
zero, at the first decision of the track state. At 0 ppm the lane then acquires and locks exactly as before: the
same lock times from all 24 starts of the three corners.

**An early lock left the offset to the small steps.** With the count idle below 64, two of six starts at ±300 ppm
locked in a window where the loop fell behind, and steps of 1 learned the offset too slowly to keep the checker
clean. Steps of 4 on runs of three decisions the same way, from the track state on, learn it within a few windows,
and at 0 ppm such runs are rare in lock.

**The integral path's update missed setup by 1.09 ns, then by 0.33 ns.** The first version chose between `twice`
and `thrice` as the drift's base from a compare of the count, in front of the add; the second zeroed the count's
copy from a compare after its nine-bit add. Both compares now come from registers made a cycle behind the count,
like the compares of `twice`, and the flow reads +0.0185 ns at slow after routing. The logic grew by 62
flip-flops (1232) and to 70 118 µm², mostly the wider count and its registered successors and the second running
sum of the window statistics.

**The one-wire check fired on single steps.** In Icarus 13, `$countones(wires_before ^ {pi_th, pi_pol_i,
pi_pol_q})` returns 2 or 6 for one changed bit, so the DR-6 assertion printed errors on correct updates in random
traffic (two in a 5000-beat run before this work) and could pass a double one. It now counts the toggles bit by
bit. The harness's own check of the wires, which the tests assert, was right throughout.

**`train.py` read negative checker errors.** It subtracted the count at the lock record from the count at the end,
but the first lock clears the count a cycle later, so errors counted in the sync state made the figure negative.
It now adds the count's rises over the run, which leaves the 0 ppm figures unchanged.

## Setup after DR-32 and DR-34 to DR-38

**The merged RTL missed setup by 0.025 ns.** Each change met setup alone (+0.0185 and +0.0674 ns), but together
the worst path ran from the calibration's `result_d0` through the trial's select (with its ±4 adds) and the new
override select back into `result_d0`. The search now sets its trial bit straight into the result, without the
shared trial select.

**Then the window statistics, the checker and the level took turns.** The next placement put the worst path in
the window statistics' `position_sum` (−0.144 ns), and then in the level's step from `level_fast` through the
select between the slow and fast majorities (−0.060 ns), beside the checker's eight-bit error count. The checker
now counts each half of a beat's errors in a cycle of its own (`err_count` follows a beat later), and the level's
fast majority is cleared by the mode when it is registered, so that the step only ORs two registers. Writing
`plus_step` as an explicit carry select gave the same netlist, since synthesis restructures it anyway. The last
run met setup by +0.0571 ns, again within the placement's noise (`doc/attempts/flow_setup_slack.md`).

## Lock, holdover and evidence

The seventh and eighth reviews asked that `locked` come only once the frequency is learnt, that the loop hold
through fills and period-4 patterns, and that the RTL's own checks fail a test. The attempts are in
`doc/attempts/loop_holdover.md`. Figures below are from `rx_core` in Icarus on the typical model case.

**A streak of balanced windows let an unlearnt rate through.** Each window of 16 decisions may net 2 codes, so
four of them in a row passed with a third of 300 ppm still on the proportional path (count 40 where 140 was right).
The streak now also sums its windows' nets and passes only with at most 3 codes over its 200 beats.

**The large run step overshot.** While the loop lags, the third and later stepping decisions of a run moved the
count by 4. The lag test remembers 16 decisions, so the count kept rising for that long after it was right and
overshot by up to 60. A lagging decision now moves the count by one step, with no run step.

**A pull-in was learnt as a rate.** After a 20 µs fill at 0 ppm the loop pulled 10 codes back in within one set of
16 decisions. That netted two codes, so the lag test fired and the count learnt −18. The track state then timed out
and the lane retried. The lag now needs two sets of 16 decisions in a row, each netting two codes or more one way.

**The count and the proportional path shared the rate.** With fine steps only by the side of the vote sum, the
count settles where the decisions lean equally both ways, which is not where the proportional steps net zero. At
300 ppm the count carried 95 to 97 % of the rate. Steps of 1/32 inside the dead zone beside 1/2 for a stepping
decision still random-walked the count, and the dead zone let the phase follow it: at fast the locked code of one
start wandered over 8 codes and the margin fell from 0.223 to 0.201 UI. Below the lag a stepping decision now moves
the count by 1/2 and one inside the dead zone leaves it, and the lag gear does the learning. A whole step for a
stepping decision lost 0.03 UI at slow, and the old tracking run step of 4 below the lag lost it at every corner.

**Byte-wide adds don't fit the slow corner.** The coast's first version added in bytes with registered carries.
At the slow Liberty an 8-bit carry took about 2.8 ns of the 4 ns cycle, and the flow's CTS report showed −0.9 ns on
the lag test's nets and −0.6 ns on the coast's copy. The coast now adds in nibbles, each a cycle behind the one
below with its carry, and the block's sum is taken nibble by nibble as each has seen the block's last beat. The lean
compares, first made by shifting the window's own compares by the dead zone, have registers of their own, the
decision's doubled steps are registered a cycle behind like the count's, the lag's nets take their change a cycle
after the history shifts, and the decision picks one of three candidates by a one-hot class. Five classes, with a
run step while lagging, left the drift's update 0.33 ns short at slow after routing, and three classes 0.35 ns, on
the same path: a registered step into the carry-select add and the pick. The drift's update now comes a cycle after
the decision, from the step and extra step that it registered, and the next extra step is compared in the
decision's cycle against the few offsets a class can have. The RTL's plain form of the integral path, unchanged,
passes on every test, so the loop's figures are those of the one-cycle update.

**The larger logic moved the worst paths into blocks that had not changed.** With the coast, the lag's history
and a second set of the window's compares without the dead zone, `rx_core` grew from 1245 to 1738 flip-flops and
from 67 000 to 107 000 µm². Once the drift's update met its cycle, the worst setup paths at slow after routing were
the checker's error count (−0.25 ns), the coast's subtract (−0.20 ns) and the window's compares (−0.10 ns). The
count's upper bits now take a registered carry, from a successor and a full flag kept in registers beside them, the coast
subtracts from copies that shift down a nibble at a time, and the compares without the dead zone take a pair of
vote registers of their own, so that each pair drives 33 compares as before. That left the integral path's own sums
(−0.16 ns on `thrice`, −0.09 ns on `twice`): their top five bits were one add chosen by the carry below, and now
each group of three bits makes both sums ahead of its carry. Two other ways were tried and not
kept: the window without its dead zone while the loop lags (no second set of compares) locked in 17.6 µs at fast,
−300 ppm, and left `relock_only_with_phase` without lock in 20 µs; and learning from the stepping decisions alone
while lagging counted 17 to 38 checker errors after lock at ±300 ppm from start 8 (logic bench).

**The filter still missed its cycle after routing.** With the three-bit carry selects, ten flow runs still missed
setup at slow by 0.16 to 0.37 ns, and every worst path ran through `rx_cdr_filter`, then 680 flip-flops. Most of
the growth was the second set of window compares: 198 flip-flops and their nine-way shifts, there only to tell
the side the window's sum leans on without the dead zone. That side is now a seven-bit running sum that starts at
minus the bias's threshold and adds each fresh beat's vote, read at the last beat by a compare per vote value.
It gives the same decisions (the same trainings, bit for bit), and the filter fell to 503 flip-flops and the
block from 102 000 to 89 000 µm². The paths left were launched by flip-flops with a reset or an enable, whose
clock to output at slow is 0.82 to 0.93 ns on a falling edge against 0.63 ns for a plain one, so the registers
that only matter in a known cycle now load every cycle without a reset: the drift's step, `thrice` and its
copies, the decision's class (registered with the decision, a check in the RTL compares it with the decision and
gear it stands for) and the beat's sums. The next extra step picks its offset first and then one compare of
`twice`, each pair of window thresholds is a negation and a complement of one registered sum, and the checker's
upper count takes its carry a cycle later. The runs are in the attempts on the flow's setup slack, eighth round.

**The rate test read the integral register as six bits.** `loop_flags_in_service` compares the sign of the rate
copy with that of the `integral` register, and it reported a copy of −21 against an integral of +175 at +300 ppm.
The register holds the count's top six bits sign-extended to a byte (it read 0xEF, −17), and the test decoded it as a
six-bit number. It now reads the signed byte, and the copy and the count agree in sign.

**Icarus takes no queue as a function argument.** A check that passed the decisions' queue to a function printed
"function argument steps type=8?!" and stopped every group of the logic bench. The sums are now made inline.

**A dead zone of 0 could not hold a streak.** `loop_latency` sets the dead zone to 0, so every decision steps and
the code spans three or four codes. The streak's windows had to be steady (spread at most 2 codes) as well as
balanced, and the test found no lock in 20 µs. The streak now asks only for the net, which the spread doesn't
change.

**A simulation error passed its test.** The RTL's checks ended in `$error`, which Icarus prints and goes on. Each
module with checks now counts them in `sim_errors`, `rx_core` adds them up, and the harness fails the test in which
the count rose (and fails any test if the count is missing). The planted fault `integral_lag_step` moves the count
by two steps while the loop lags. Only the plain form of the integral path sees it, and the logic bench fails.

**The loop slipped bit after bit after a frequency step in service.** In `service_fill_after_frequency_step` the
data steps from +300 to −300 ppm in service. The phase then runs 0.154 code a beat against the sample, and the
count, still about −125, adds 0.07 code a beat more. With the dead zone of 3 votes, a window of two fresh beats
rarely passes it: in the first 100 beats after the step the loop stepped once while the sample fell 15 codes
behind. Even a step at every decision, one code per five skipped and two fresh beats, moves at most 0.14 code a
beat. So the sample slipped one bit every 200 beats or so, the proportional steps of a slipping loop nearly
cancel, the lag test (two sets of 16 decisions each netting two codes) held only now and then, and the count
learnt a few units in a thousand beats: 10 000 beats after the step it read +38 of about +143, 39 230 of 79 904
bits differed from the traffic and `locked` stayed high (trace of the typical case, scratch probe on the logic
harness). The fix turns the dead zone off while a locked loop lags: each decision then steps by the side its
votes lean, the side the gear already teaches the count, so once the lag holds it holds on, and the count went
from −124 to +117 in about 4 800 beats, with three bits slipped before the lag first held. Turning it off in
training as well stopped `loop_flags_in_service` from locking at +300 ppm, since the streak that passes track
needs the quiet windows the dead zone gives, so it applies only once `locked` is high. The trainings at 0 ppm
from eight starts gave the same lock times, spreads and margins at all three corners, as the lag does not hold
there (doc/attempts/loop_holdover.md, "Relearning after a frequency step").

**Splitting the PI walk made the spec stage longer.** Six decks of 10 or 11 codes in place of three of 21 or 22
cut `pi_q_polarity`'s serial model runs from 1029 to 617 s of the faults stage, but the spec stage grew from 1750
to 2042 s in the CI run of b0f2389. Each deck repeats the 22 ns start, so the walk costs about 25 % more CPU
time, and in the spec stage six model measurements ran at once beside the flow, the logic and the block benches:
the machine was full, each PI deck took about 183 CPU s against about 100 alone, and the lane transients, which
wait for their measurement, started 19 minutes in. The cause is the stage's total work, and nearly half of it was
the same measurement made twice at each corner, once by the `model` bench and once by the `lane` bench. The fix
shares it between the two benches (`doc/ci.md`).

## Calibration with the DCOC settled, and the model's estimates

**Shunting the DCOC's sense resistors alone could not settle it in 2 µs.** The plan gives each DCOC wait 2 µs, and
the DCOC in its normal mode needs up to 7.25 µs at slow and 85 °C to bring a 15.9 mV pair step within 0.5 mV at the
slicer (`dcoc`). The first fast mode only shunted the 2.2 MΩ sense resistors. With the measured loop (gain 10 to 28,
two preamplifier poles near 1.1 MHz) a scratch model settled no faster than about 2.3 µs at any shunt value, since
moderate shunts ring and a near-total one would pass data into the preamplifier. We added a 23 kΩ resistor in
series with each sense capacitor, shorted in normal mode, which puts a zero near 0.7 MHz in fast mode. The fast
mode now settles in 0.79 to 0.94 µs at every corner and both temperatures, with a damping of 0.42 to 0.78.

**The shunt's switch first sat on the slicer-input side.** Its gate edge coupled a 0.29 mV glitch, a nanosecond
long, onto the slicer input at the release in one tt mismatch sample. The switch now sits on the low-pass side of its
resistor, and the kick fell to 0.022 mV. The kick after the fall of `cal` (up to 0.21 mV, row
`dcoc_release_kick_fall`) is not the switches but the S2D's copy node, which takes a 0.45 mV step when `cal` falls
and recovers over its own 2.6 µs.

**The pulse fit counted one unit past the last bit.** `fit_pulse` took the record's UIs less one, which held one
unit with no bit, so the fit's residual read 5.36 / 5.15 / 5.32 mV at tt / slow / fast. It now fits exactly the
units that the bits and their taps reach, and the residual is 1.09 / 1.64 / 0.66 mV (`modelparams`).

**The PI table read clk_ib after the next code change.** With 5 ns slots clk_i was read in the slot's last period,
so clk_ib, about 500 ps later, could fall after the next change, and at fast codes 40 to 42 read it 2 to 4 ps long.
Slots of 5.5 ns alternated the phase at which each change lands between adjacent codes, and with it the sign of the
C2C's kick, so the tables were 0.52 to 0.64 ps off a 12 ns reading at tt. Slots of 6 ns (six whole periods), read
4.3 to 5.3 ns after each change, are within 0.31 / 0.32 / 0.38 ps of 12 ns slots at tt (clk_i, clk_ib, clk_e;
`make pi-slots`). At fast the tables sit 0.18 to 0.51 ps below the 12 ns reading, a common shift that the first
deck's lead-in code shows before any change, so it is not settling.

**The loop's chain first drew the integral path's extra steps at random.** A step each decision with a chance of
count / 512 bunched the steps, which the RTL spaces evenly, and the stationary margin read 0.220 / 0.138 / 0.138 UI.
Holding the drift register in eight bins gives the RTL's spacing, and the chain's mean code, code rms and count rms
then agree with 262 144 to 524 288 beats of the RTL at each corner. A fixed range of ±15 codes also crossed into the
neighbouring lock point's basin at slow, so the chain now stops at the unstable zeros of the loop's own pull.

**The model carried the chain's start-up offset at every swing.** The pulse fit holds the S2D's output offset of
the transient that starts from the operating point (3.7 mV at tt), which the settled lane does not have, and the
model added it to every swing. It now serves only the comparison with the lane's short transistor run, and the
settled model's offsets are the drawn slicer and S2D pair offsets with the DCOC's residual. At tt the best-phase
sensitivity on the same case moved from 14.2 to 11.3 µApp.

**The DCOC waits' own counter cost the routed logic 0.3 ns of setup.** A 12-bit counter of its own for the waits
put buffers into the CDR filter's worst path, and the routed logic missed setup by 0.297 ns at slow. The waits now
run on the sequencer's time-out counter, loaded from `dcoc_wait` at each wait's start and afresh from `timeout_cal`
for the search (−0.023 ns). Twelve more runs moved single paths by up to 0.3 ns either way. The filter's next extra
step now reads registered masks and a plain copy of `twice`, and the sequencer keeps which wait runs in registers
of its own, which gave −0.0009 ns (`doc/attempts/flow_setup_slack.md`, ninth round).

**A restart's old search ended inside the new first wait.** A calibration cut short by `restart` can report its end
while the next calibration's first wait runs, and a failing verdict there started a retry. The sequencer now
ignores a search's end in the first wait, and `restart_at_end_of_cal` fails without that mask.

**Without the waits the typical case still locks, on a retry.** With `dcoc_wait` at 0 the first search ends at
code 47 with the DCOC still moving, leaving 18.1 mV, fails its pass test, and the retry on a nearly settled DCOC
leaves 4.06 mV. So `residual_after_training` judges the first search's codes rather than the trained ones.

**The remade typical case moved the holdover tests across their limit.** The fills at 0 ppm and the period-4
patterns coast on the rate copy, which at 0 ppm is right to within about the 8-code walk that the tests allow over
20 to 40 µs. On the remade case the fills walk 9.5 and 23.4 codes and the patterns 24.4 and 70.5, and the RTL of
0986c7d on the same case with the offsets at zero walks 5.2 and 6.4 and fails the 0011 pattern at 8.8 codes. Any
change of the case or of the lock time moves these tests. On the cases of 6a60803 the fills pass again (3.8 and 6.3
codes) and the patterns fail (26.3 and 16.5, `logic` bench at 3da7025), listed while the rate copy stays as it is.

**The slicers' trim DACs gave two thirds of their steps at the LA's common mode.** The trim pair's gates sat at the
DAC's 0.75 vdd (1.35 V at tt) while the LA holds the slicer inputs at vdd − 0.12 V (1.59 to 1.78 V), so the input
pair took most of the tail and the trim pair ran near threshold. With the inputs there the data DAC reached ±40 to
±55 mV and the error DAC ±168 to ±211 mV at tt, slow and fast at −40 and 85 °C, against ±64 and ±320 mV (`slicerdac`
on the cell of 6340ac3, 2 ps steps), and at fast the level that the search needs sat a few codes from 127: on a
fast case made from that cell (steps of 0.93 and 3.33 mV, read by the first `slicerdac` deck with 10 ps steps; the
2 ps deck reads 0.72 and 2.75 mV) the lock test with the error slicer's threshold 30 mV low never locked (level 124
to 126, `error_offset_fast_30mv`), and with it 14 mV low the level ran to 121. The slicer, slicertime and slicer-offset decks drove the slicer at 1.45 V, and the
model took its steps from the interface rules. The DAC's pull-ups are now about R/7, which puts its common mode at
vdd − vdd/16, the LA's level, and the trim pair works at the input pair's gate-source voltage, so its step is the
width ratio: 2.3 µm for 1 mV and 11.5 µm for 5 mV. The data DAC now gives ±66 to ±78 mV (1.05 to 1.22 mV a step)
and the error DAC ±344 to ±373 mV. The cost, both cells at the LA's common mode: the data slicer's raw spread at
code 64 grows from 11.3 to 14.8 mV sigma at tt (`slicer`, 30 samples) and the error slicer's reads 21.9 mV
(`slicerdac`, 30 samples); at tt each data slicer draws 14 µA more and the error slicer 57 µA more, and at slow the
decisions take 3 ps (data) and 13 ps (error) longer (`slicertime`). The model now takes each corner's steps from the
`slicerdac` deck.

**The slicer benches' default time step decided some mismatch samples the wrong way.** Read at 0.58 ns instead of
0.45 ns, the slicer bench's raw threshold spread at fast grew from 11 to 35 mV sigma and its trim search hit code 0
and 127, with the old cell as with the new one. Tracing one sample showed the latch resolving the other way 40 mV
from the threshold when only the run's length (and so ngspice's default 9 or 10 ps step ceiling) changed; with a
2 ps ceiling the threshold moves 0.4 mV against 1 ps, the same at either read time. The slicer, slicerdac and
slicertime decks now step at 2 ps at most.
