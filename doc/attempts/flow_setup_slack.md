# Logic setup slack after routing

The row `flow_setup_slack` asks for a setup slack of at least 0 ns after routing, at the worse of the slow
(ss, 100 °C, 1.60 V) and fast (ff, −40 °C, 1.95 V) libraries, with the 5 % derate and 0.1 ns of clock uncertainty
of `flow/constraint.sdc`, clk250 at 4 ns. Every figure below is the worst setup slack that OpenROAD reports on the
routed block (`6_final.odb` with the flow's SPEF, one library loaded, propagated clocks), from `flow/run.py` or
the same script in a copy of the project with the change that the row names; all at the slow library, which is
always the worse. Runs were on four threads unless a row says otherwise. The `logic` bench was run on each RTL
change and printed the same figures (lock times, codes, service and override results) as before it.

| attempt | change | worst slack after routing | worst path |
|---|---|---|---|
| before | one clk250 cycle for each decision, count and compare | −14.57 ns | the CDR's decision |
| 1 | every module pipelined (doc/flow.md, "Closing setup"); synthesis at the slow library, slow gates left out | −0.37 ns, then −0.0855 ns | the CDR's decision (`step_forward`) |
| 2 | the decision's nine-way select made last (`chosen`) | −0.057 ns | window compares from the vote register |
| 2 | and the integral path's writes made for each of the three changes; a complemented copy of the vote register for the compares below | −0.045 ns (−0.136 ns before detailed routing, the same on two threads) | window compares from the walker's `queuing` |
| 3 | the walker's update registered for the window (`updating_r`) | −0.115 ns | the status port from the sequencer's state |
| 3 | and the status port registered on its own | −0.184 ns | window compares from the sequencer's `cdr_run` |
| 3 | the window's control one register, `window_live`, from the next values of `cdr_run` and of the update | −0.45 ns before detailed routing (run stopped) | the integral path's running sum through two `maj3` |
| 3 | and the `maj3` cells left out | **−0.035 ns** | the PI code read back from the wires (`code`), then the running sum `thrice` (−0.011 ns) |
| 3 | the same with `CORE_UTILIZATION` 45 instead of 40 | −0.097 ns | the running sum `thrice` |

Flow settings tried on the way, each against the run before it, and dropped:

| setting | effect |
|---|---|
| cell padding 2 sites in global placement, 1 in detailed placement | −0.389 ns before detailed routing against −0.301 ns (run stopped) |
| `PLACE_DENSITY` 0.45 | −0.337 ns before detailed routing against −0.301 ns (run stopped) |
| global routing capacity of met1 cut to 0.4 of its tracks | −0.477 ns before detailed routing against −0.240 ns; fewer first-iteration violations, the same routing time |
| setup repair margin 0.2 ns instead of 0.05 ns | −0.245 ns before detailed routing against −0.136 ns, and 240 s of repair instead of about 100 s |
| ABC's delay target 1.8 ns instead of 2.4 ns | the same netlist |
| the running sum `thrice` updated at each decision from a sum made for each change | −1.35 ns before detailed routing (the count becomes a variable operand of the small add) |
| the same with the count's three sums registered a cycle ahead | −1.30 ns before detailed routing |

At the third attempt the row stayed open at −0.035 ns, on two paths that the pipelining had left in one cycle:
the code read back from the PI wires and the integral path's running sum. Between small RTL changes the placement
moved the worst path by ±0.1 ns, so a figure within 0.1 ns of zero was not a margin either way.

## Fourth round

Each run below starts from the one above it. The figures before detailed routing are OpenROAD's worst setup
slack on the globally routed block with placement parasitics (a script of our own on `5_1_grt.odb`); those after
routing are `flow/run.py`'s `setup_slack_ns`, or the same report on `6_final.odb` with the flow's SPEF where the
run was stopped after routing. The `logic` bench printed the same lock times, codes and service results
(failures = 0, tests = 19) on the RTL of 4a, 4b, 4d and 4e; 4f has the RTL of 4e. 4c's RTL, as it went through
the flow, read module signals inside functions, which Icarus does not follow (design notes), and its corrected
form was not run through the flow.

| run | change | before detailed routing | after routing | worst path after routing |
|---|---|---|---|---|
| 4a | the code from the thermometer's edge instead of a priority search | −0.097 ns | −0.111 ns | the level's step (`level_down`) from the pair votes |
| 4b | the level's majority taken on entry | −0.079 ns | −0.0588 ns | the running sum `thrice` |
| 4c | `thrice` without a clear, compares of `twice` registered, the read's place in a bank one-hot, the error count's port a register of its own, and the decision's select shared as three direction bits | −0.224 ns (run stopped) | | the window's control (`window_live`) from `above` |
| 4d | the same without the shared direction bits, and `thrice`'s add from complemented copies of `twice` and the count | 0.000 ns | −0.0004 ns | the window statistics' sum `position_sum` |
| 4e | the window statistics' sums with a three-bit carry and a select | −0.018 ns (run stopped) | | |
| 4f | and `o41a`, `o41ai` left out | +0.043 ns | **+0.0525 ns** | the running sum `thrice` (then the window's compares at +0.078 ns) |

With 4f the row is met: +0.0525 ns at slow after routing, hold +0.1072 ns, DRC 0, LVS 0 (`flow/run.py` on four
threads in a copy of the project at the committed RTL and flow settings, routed netlist). A margin of 0.05 ns is
within the placement's noise, so a later RTL change can move it either way.

## Fifth round: detailed routing without stubborn-tiles passes (DR-31)

The CI run of e5d6c54 met setup by +0.053 ns, but its detailed routing left 4258, 2421, 2178, 467, 114, 86, 38 and
38 violations in its first eight passes and then spent two "stubborn tiles" passes (about 10 minutes of wall
time) on the last 38 (design notes, Logic layout). The runs below changed the placement or the routing to remove
that cause, and each change moved the placement and with it the worst setup path. Every figure after routing is
`flow/run.py`'s `setup_slack_ns` (slow library, routed parasitics) in a copy of the project; "global routing" is
the last worst slack of the flow's own repair after global routing (placement parasitics); the violations are
those of each pass of detailed routing, with S for a stubborn-tiles pass (the later, shorter rounds that follow
the antenna repair included). Runs B to J ran on four threads beside other work, the rest on three or four
threads on an otherwise idle machine; the flow gives the same figures on a rerun of the same sources (run E
twice: −0.0056 ns, hold +0.1018 / +0.102 ns, 68 197 µm² both times).

| run | change against the committed flow of e5d6c54 | passes of detailed routing | global routing | after routing | worst path after routing |
|---|---|---|---|---|---|
| B | pins at least 6 tracks apart (`PLACE_PINS_ARGS`) | stubborn passes, 18 violations left (run stopped) | | | |
| C | `a222oi_1` left out | one stubborn pass, 3 violations at `a22oi` select nets | | −0.115 ns | the running sum `thrice` |
| E | one site of padding in global and in detailed placement | 3401 1617 1391 360 100 19 11 0, then 13 0 | −0.217 ns | −0.0056 ns | `thrice`, from the copy of `twice` |
| F | padding for the `a222oi` cells alone (a hook before detailed placement) | stubborn passes (run stopped) | | | |
| G | padding in detailed placement alone | stubborn passes (run stopped) | | | |
| H | E with `PLACE_DENSITY` 0.65 | no stubborn pass | | −0.0741 ns | |
| I | E with `PLACE_DENSITY` 0.55 | one stubborn pass, 1 violation | | −0.0829 ns | |
| J | E without routability-driven global placement | one stubborn pass, 1 violation | | −0.0103 ns | |
| K | E, and the copies of `twice` and the count and `thrice` without a reset (the plain flip-flop's clock to output is up to 0.2 ns shorter on a falling output at slow) | 3548 1491 1416 329 99 8 7 5 5 S 0 | −0.313 ns | −0.2286 ns | the level's step (`level_down`) from the sequencer's `cdr_integral` |
| L | E with clock-tree clusters of at most 10 sinks and 50 µm | (run stopped: the clock skew doubled, 0.52 ns against 0.24) | −0.204 ns | | |
| M | K and L together | (run stopped) | −0.286 ns | | |
| N | E and `a222oi_1` left out | 2654 1053 944 66 0, then 67 11 6 0 | −0.142 ns | −0.0076 ns | the level's step from `cdr_integral`, which reaches it through two buffers |
| PE | E, and the level reads a copy of `cdr_integral` of its own (`level_fast`) | 3059 1442 1303 187 51 8 0, then 25 0 | | −0.3341 ns | |
| PN | N with `level_fast` | 2726 976 858 24 1 1 S 0, then 111 13 15 0 and 4 0 | −0.077 ns | +0.0376 ns | the window's control (`window_live`) |
| R1 | PN with met1 at 40 % of its tracks for global routing and placement | 2182 464 409 27 5 5 S 0, then 25 11 1 0 | −0.206 ns | −0.0716 ns | |
| R2 | PN with met1 at 60 % for global routing and placement | 2220 794 677 73 0, then 20 1 1 0 and 13 0 | −0.263 ns | −0.1214 ns | the level's step from `level_fast` |
| R3 | PN with met1 at 40 % and met2 at 60 % | 2002 338 316 29 0, then 67 6 10 0 | −0.213 ns | −0.1288 ns | the level's step from `level_fast` |
| S1 | PN, met1 at 40 % for global routing only (placement as PN) | 2073 395 277 21 3 3 S 0, then 0 | −0.089 ns | +0.0450 ns | |
| **S2** | PN, met1 at 60 % for global routing only (placement as PN) | 2343 686 575 35 0, then 15 10 7 0 | −0.125 ns | **+0.0283 ns** | the CDR's decision (`step_forward`), then the level's step (+0.05 ns) |

S2 is committed (823b5e1): `a222oi_1` left out, one site of padding in both placements, met1 at 60 % of its
tracks for global routing, and the level's own copy of the integral flag. Its detailed routing ends in five
passes with no stubborn-tiles pass, and setup is met by +0.0283 ns, hold by +0.1073 ns, with DRC 0 and LVS 0.
The same flow on a clean clone of that commit is the figure that the README and `doc/flow.md` give. The margin is
again within the placement's noise: across these runs the same RTL gave −0.33 to +0.045 ns, which DR-33 takes up.

## Sixth round: the RTL of DR-32 and DR-34 to DR-38 (DR-33)

The integral path of DR-32 and the sequencer and service fixes of DR-34 to DR-38 changed the RTL again. Each run
below is `flow/run.py` on the RTL named, with the flow settings of 823b5e1 unchanged, on three or four threads beside
other work (the figures do not depend on it). "Stubborn" says whether detailed routing ran a stubborn-tiles pass.

| run | RTL | setup after routing | hold | stubborn | worst path after routing |
|---|---|---|---|---|---|
| A1 | the first integral path of DR-32 alone | −1.02 ns | +0.100 ns | yes, one | the count into `twice` through the idle select |
| A2 | and the count's near-zero flag registered | −0.33 ns | | | |
| A3 | and the count after each direction registered a cycle behind the count (194f9df) | +0.0185 ns | +0.096 ns | | `rx_prbs7` |
| B | DR-34 to DR-38 alone (4b2f182) | +0.0674 ns | +0.100 ns | yes, one of 9 s | |
| M1 | both merged | −0.0252 ns | +0.095 ns | yes, one | the calibration's `result_d0` through the trial's select and the override's |
| M2 | M1, the search's trial bit set on its own | −0.144 ns | +0.095 ns | no | the window statistics' `position_sum` |
| M3 | M2, the checker's error count by half beats | −0.0597 ns | +0.104 ns | yes, 2 violations through many passes | the level's step from `level_fast` through the mode's select |
| M4 | M3 with `plus_step` written as a carry select | the same netlist as M3 | | | |
| M5 | M2, the level's fast majority gated by the mode a cycle early, the error count as before | +0.0259 ns | +0.096 ns | no | |
| **M6** | M3 and the level's gate of M5 (835dd01) | **+0.0571 ns** | +0.101 ns | no | |

M6 is committed: setup +0.0571 ns and hold +0.101 ns at the worse library, DRC 0, LVS 0, 69 697 µm², 42.5 mW, with
detailed routing at 2222, 662, 580, 49, 0 violations and then 9, 2, 0 after the antenna repair. The same RTL gave
−0.144 to +0.057 ns as single paths were moved, which is the placement noise that DR-33 names, and no run reached
the plan's 0.3 ns. The budget stays listed in `signoff/pending` (`logic_setup_slack`). The calibration's change took
about 700 µm² out (M1 to M2) and the level's gate about as much (M3 to M6), while the integral path of DR-32 and
the fixes of DR-34 to DR-38 added about 70 flip-flops (1242 in all against 1170, Yosys's generic synthesis). Making the logic smaller where it is largest, the CDR's window (six 33-bit compare
vectors) and the register file, is the way to a real margin and was not attempted here.

## Seventh round: the loop of the seventh and eighth reviews (DR-49 to DR-60)

The loop's lock, holdover and evidence rules add about 500 flip-flops (1738 against 1245 after synthesis) and take
the routed logic from about 67 000 to 102 000 µm². Each run is `flow/run.py` with the flow settings of 823b5e1 on
four threads, beside other work; setup is the worst slack at the slow library after routing.

| run | RTL | setup | worst paths after routing |
|---|---|---|---|
| F1 | five count classes, the drift's update in the decision's cycle (4c87380's loop with five classes) | −0.335 ns | `twice` from the doubled step through the carry select and the pick |
| F2 | three classes (4c87380) | −0.346 ns | the same path |
| F3 | the drift's update a cycle after the decision (d1b7556) | −0.176 ns | `twice[10]` from `thrice`; `thrice` −0.06 ns |
| F4 | F3 with the extra step folded into the top's values | −0.248 ns | the checker's error count (−0.25 ns), the coast's subtract (−0.20 ns), the window's compares (−0.10 ns) |
| F5 | F4 with `SETUP_SLACK_MARGIN` 0.2 | −0.372 ns | |
| F6 | F4, the checker's successor ahead, the coast's shifting subtract, vote copies for the second compares (52082de) | −0.162 ns | `thrice` (−0.16 ns), `twice` (−0.09 ns) |
| F7 | F6 with `PLACE_DENSITY` 0.65 | −0.228 ns | |
| F8 | F6 with the sums as carry selects over three bits (b8ee6b8) | −0.264 ns | the checker's upper count (−0.26 ns) |
| F9 | F8 with `CORE_UTILIZATION` 45 | −0.214 ns | the checker's carry (−0.21 ns), the filter's next extra step (−0.18 ns) |
| F10 | F8 with the checker's carry registered (6ecdd66, the CI run) | −0.2225 ns | |

No run met setup, so the locked row `flow_setup_slack` fails on this RTL and the loop stays off `main`. Every
run moved the worst path to another block that the growth pushed apart, while each fixed path held: the spread
between runs of the same RTL (F6, F7) is about 0.07 ns, and the misses are 0.16 to 0.37 ns. The way forward is to
make the logic smaller rather than to move single paths: the second set of window compares (198 flip-flops), the
lag's 64-bit history (a count per set of 16 decisions would do) and the coast's 16-bit sums, or the clock gating
and reset cuts that the issue on the logic's power plans.

## Eighth round: a smaller filter and plain flip-flops (DR-33, DR-49 to DR-60)

The seventh round's RTL missed setup by 0.16 to 0.37 ns, always in `rx_cdr_filter`, which had grown to 680
flip-flops and 5500 cells (Yosys's generic synthesis). Each run below is `flow/run.py` with the flow settings of
823b5e1, four threads, beside other work, on the RTL of the run before plus the change named. Every change keeps
the loop's behaviour (except G4, below): four trainings on the typical case (starts 24 and 40 at ±300 ppm, `train.py`) gave the same
lock times, counts and histograms as 6ea8080, with no simulation error.

| run | change | setup after routing | worst paths after routing |
|---|---|---|---|
| G1 | the gear's lean as a running sum of the window's votes against the bias, in place of the second set of 33-bit compares (503 flip-flops and 3600 cells in the filter) | −0.198 ns | `twice` from the registered step (−0.20 ns), the vote's signed value (−0.14 ns), `thrice` (−0.14 ns) |
| G2 | the step, the extra step, the count's copy and `thrice` in plain flip-flops that load every cycle; the vote's value added from the samples rather than encoded from the one-hot sum | −0.257 ns | the next extra step (`moves_down`, `extra_up`) from `twice` through its compares |
| G3 | the next extra step reads the compares at the class's offset alone; `twice`'s copy in a plain flip-flop | −0.264 ns | the next extra step from the gear's flag through the class; the thresholds (`low_less`, −0.23 ns); the checker's count (−0.12 ns) |
| G4 | the decision's class registered with the decision; each pair of thresholds a negation and a complement of one registered sum | −0.091 ns | the vote's value (−0.09 ns), then paths within 0.03 ns |
| G5 | the checker's upper count a cycle after its registered carry, the port pairing it with the low nibble before; the threshold sums take the dead zone and the bias from their sources (in G4 they took them from registers, which put the dead zone a cycle later and moved one of the four trainings) | −0.036 ns | the window's compares below (`below[21]`) from the vote's copy |
| G6 | the beat's sums (`vote_is`, `vote_taken`, `vote_left`, `vote_value`) in plain flip-flops | +0.0081 ns | the next extra step (`extra_any`, +0.008 ns) from `twice`, `thrice` (+0.03 ns); every other path +0.05 ns or more. Hold +0.107 ns, DRC 0, LVS 0, 88 320 µm², 50.1 mW |
| G7 | G6 with `twice` itself a plain flip-flop that holds by loading its copy (both cleared synchronously) | −0.408 ns | `thrice` (−0.41 ns) and `twice` (−0.32 ns), through the synchronous clears that synthesis put in front of the plain flip-flops |

G6 is kept (3a40a07): setup +0.0081 ns and hold +0.107 ns at the worse library after routing, DRC 0 and LVS 0. G7
shows how little that margin is worth: one more register moved the placement, and the integral path's sums lost
0.4 ns. The plan's 0.3 ns (DR-33) stays listed.

## Ninth round: the DCOC waits (DR-33)

The integration branch's DCOC waits (the sequencer's waits on the time-out counter, the `dcoc_wait` register and
the `dcoc_fast` output) left setup at −0.023 ns at slow after routing (`flow/run.py` on that RTL, hold +0.099 ns,
89 560 µm², DRC 0, LVS 0, not rerun here), on the next extra step (`extra_any` from `twice`), which had set the
+0.0125 ns of the integration branch before the waits. Each run below is `flow/run.py` with the flow settings of
823b5e1 on two threads (`FLOW_CORES=2`) in a clean clone of the commit named, three runs side by side beside other
work. "Global routing" is the last worst slack of the flow's own repair after global routing (placement
parasitics). Setup is the worst slack at the slow library after routing and hold the worst at the fast library.
Every completed run had DRC 0 and LVS 0. Every commit gave the same four trainings on the typical case (starts 24
and 40 at ±300 ppm, `tests/logic/train.py`) as the branch head 0e6725a, line for line (lock times, codes,
counts, histograms, no simulation error), passed the sequencer tests of the `logic` bench (`lock_from_reset`,
`dcoc_waits`, `restart_at_end_of_cal`, `registers`: failures = 0) and `make rtl-check`.

| run | commit | change | global routing | setup after routing | hold | cell area | worst paths after routing |
|---|---|---|---|---|---|---|---|
| H1 | 0ec1d5d | the window's compares at the threshold one vote less are the plain compares one place up, so each pair is one register and a bit beyond the span (77 flip-flops fewer) | −0.520 ns | −0.2921 ns | +0.0966 ns | 85 271 µm² | the next extra step (`extra_up`, `moves_up`, `moves_down`, `extra_down`) from `twice` (−0.29 to −0.25 ns), the decision's `step_double` from the window's `above` (−0.25 ns) |
| H2 | 40ccbe8 | H1, and the next extra step's compares read a copy of `twice` of their own (`twice_compared`) | −0.422 ns | −0.2140 ns | +0.0973 ns | 85 975 µm² | the sequencer's `in_state` from `dcoc_fast` (−0.21 ns) |
| H3 | 8fecc78 | H1, and the next extra step's five registers take the compares of `twice` through masks made from registers (the class's offset, the extra step's case, the idle count, the drop and the hold folded in), with no select after the compares | −0.291 ns | −0.0829 ns | +0.1003 ns | 86 140 µm² | `extra_any` from `twice` (−0.083 ns), the walker's `queued` from the PI override (−0.050 ns), `extra_down` from `twice` (−0.044 ns) |
| H4 | 75c29cc | H3 and H2's copy of `twice` | −0.311 ns | −0.1036 ns | +0.1035 ns | 86 125 µm² | the calibration's `ones_d0` from its `phase` (−0.10 ns), `thrice` (−0.048 ns), the sequencer's `level_fast` (−0.024 ns); the next extra step met |
| H5 | b4e2446 | H3, and the filter takes the PI override from a complemented copy of its register in the register file that drives the filter alone | −0.394 ns | −0.2342 ns | +0.1023 ns | 85 975 µm² | `extra_any` from `twice` (−0.23 ns) |
| H6 | 4dc0342 | H4 and H5's copy of the override | −0.565 ns | −0.3786 ns | +0.1005 ns | 86 996 µm² | `thrice` (−0.38 ns), `twice` from the step (−0.33 ns) |
| H7 | 4ed7f4f | H4, and whether the calibration's search runs kept in a register of its own beside its phase (`active`) | −0.257 ns | **−0.1167 ns** | +0.1013 ns | 86 520 µm² | the window's control `window_live` (−0.117 ns), `twice_copy_n` (−0.073 ns); every other path +0.010 ns or more |
| H8 | 59034f2 | H3 and H7's calibration register | −0.437 ns | −0.2482 ns | +0.0997 ns | 86 597 µm² | `thrice` (−0.25 ns), the calibration's `ones_d1` (−0.15 ns), the sequencer's `state` (−0.14 ns) |
| H9 | 1b59712 | H7 with the compares' copy of `twice` held complemented | −0.548 ns | (stopped in detailed routing) | | | |
| H10 | e570bfb | H7, and the DCOC wait that runs kept in a register for each wait (`first_wait`, `second_wait`) beside `dcoc_fast` and `cal` | −0.352 ns | −0.1830 ns | +0.1006 ns | 87 003 µm² | `twice_copy_n` (−0.18 ns), the `locked` port (−0.15 ns), `twice_compared` (−0.12 ns), `window_live` (−0.11 ns) |
| H11 | 1c7d336 | H7 and H5's copy of the override | −0.380 ns | −0.1989 ns | +0.0953 ns | 86 183 µm² | the sequencer's `cal_start`, `in_state` and `state` (−0.20 to −0.14 ns), `window_live` (−0.14 ns) |
| H12 | 1831c57 | H4 and H10's wait registers (without H7's calibration register) | −0.192 ns | **−0.0009 ns** | +0.1001 ns | 85 715 µm² | the sequencer's `state[2]` (−0.001 ns), then `thrice` (+0.018 ns) and the `locked` port (+0.042 ns) |

| W1 | H12 | `SETUP_SLACK_MARGIN` 0.1 | | −0.0524 ns | +0.0999 ns | 86 447 µm² | |
| W2 | H12 | `PLACE_DENSITY` 0.62 | | −0.1211 ns | +0.1000 ns | 86 048 µm² | |
| W3 | H12 | `SETUP_SLACK_MARGIN` 0.08 | | −0.0448 ns | +0.0996 ns | 85 954 µm² | |
| W4 | H12 | `PLACE_DENSITY` 0.58 | | −0.1461 ns | +0.0997 ns | 86 146 µm² | |
| W5 | H12 | `SETUP_SLACK_MARGIN` 0.06 | | −0.0427 ns | | | |
| W6 | H12 | `SETUP_SLACK_MARGIN` 0.15 | | −0.0279 ns | | | |
| W7 | H12 | `PLACE_DENSITY` 0.61 | | −0.0140 ns | +0.0998 ns | 85 882 µm² | |
| **W8** | H12 | **`HOLD_SLACK_MARGIN` 0.08 instead of 0.1** | | **+0.0127 ns** | **+0.0858 ns** | 85 680 µm² | |

No RTL run met the row. The closest, H12 (1831c57), misses by 0.0009 ns on one endpoint of the sequencer's state,
with hold +0.1001 ns, DRC 0, LVS 0, 85 715 µm² and 48.5 mW; it is the head of the branch. Two changes fixed what
they aimed at in every placement that followed. The masks of H3 took the select after the compares of `twice`
out of the next extra step's path, which went from −0.29 ns (H1) to −0.08 ns. The copy of `twice` of H4 gave
those compares a register of their own, and after it no run's next extra step was among its failing paths. Each
change moved the placement, though, and the worst path moved with it, to the calibration's count, the
sequencer's state decode, `thrice` or the window's control. The same four changes in other combinations gave
−0.08 to −0.38 ns. The override's copy (H5, H6, H11) was worse in each of its three placements. Sharing the
window's compare pairs (H1) took out 77 flip-flops and about 4300 µm² of the 89 560 µm² before it, but H1
alone was 0.27 ns worse than the branch it started from. The 0.3 ns of the plan (DR-33) stays listed.

The W runs keep H12's RTL and change one flow setting each (`flow/run.py`, two threads, four at a time, DRC 0 and
LVS 0 in each that finished; W5 and W6 were read before their DRC and LVS). The repair margins and the density
again moved the figure by about 0.1 ns either way. Repairing hold to 0.08 ns instead of 0.1 ns (W8) puts fewer
delay cells on paths that are also near their setup limit, and it is the only run of the round that met: setup
+0.0127 ns at slow, hold +0.0858 ns at fast, DRC 0, LVS 0, 85 680 µm², 48.46 mW. It is kept. The hold row's
limit (0 ns) is unchanged, and its slack stays above the 0.08 ns that repair aims at.
