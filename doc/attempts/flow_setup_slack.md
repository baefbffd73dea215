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
