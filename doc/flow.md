# Logic layout

`rx_core` is placed and routed by the stock OpenROAD flow on sky130hd. One script, `flow/run.py` (`make flow`), runs
the flow into `build/flow/`, times the routed block at the library's slow and fast corners, counts DRC markers and
compares the layout with the netlist. It prints its figures as `name = value` lines and exits non-zero when a step
fails or a report can't be read.

## Flow settings

The design configuration is `flow/config.mk` and the constraints are `flow/constraint.sdc`.

| setting | value |
|---|---|
| platform | sky130hd |
| RTL front end | `read_slang` with `SYNTHESIS` defined, top `rx_core`, `SYNTH_ARGS = -noabc` (the flow maps with its own ABC pass) |
| synthesis library | the slow one (`LIB_FILES` overridden), ABC's delay target 2400 ps, no full adder cells (`ADDER_MAP_FILE` empty) |
| corners | `slow`: `sky130_fd_sc_hd__ss_100C_1v60`, `fast`: `sky130_fd_sc_hd__ff_n40C_1v95` |
| floorplan | `CORE_UTILIZATION = 40`, `PLACE_DENSITY = 0.60` |
| placement | one site of padding on each side of every cell, in global and in detailed placement (`CELL_PAD_IN_SITES_*`) |
| global routing | met1 at 60 % of its tracks (`flow/global_route_layers.tcl`, run before global routing), the other layers at the platform's 80 %; placement's own routing estimate keeps 80 % |
| repair margins | setup 0.05 ns, hold 0.1 ns, `TNS_END_PERCENT = 100` |
| cells left out | `a2111oi_0`, `buf_16`, every `clkdlybuf4s*`, every `or3`, `or3b`, `or4`, `or4b`, `or4bb`, `nor4`, `nor4b`, `nor4bb`, `o41a` and `o41ai`, every `maj3`, `a222oi_1`, and the flip-flops with a set input (`dfstp`, `dfsbp`, `dfbbp`, `dfbbn`), beside the platform's own list |
| `NUM_CORES` | 4 (`FLOW_CORES` overrides it) |

The flow's synthesis maps with the platform's typical library unless told otherwise. At typical an OR4 or a ripple
carry through a few majority gates looks cheap, and ABC took them, but at the slow library, where setup is closed,
an `or4_4` takes up to 1.1 ns and each majority gate of a carry 0.65 ns. We therefore give synthesis the slow
library, with a delay target of the 4 ns period less the flip-flops' own delays and the 0.3 ns of margin we aim
for, and leave out the OR and NOR gates with three or four PMOS in series, and the OR4-into-AND gates (`o41a`,
`o41ai`), one of which took 0.95 ns in the window's control. The platform's full adder cells are left
out as well (a full adder's sum takes 1 ns at slow). A flip-flop with a set input takes 0.3 ns longer from clock
to output than one with a reset input, so a register that resets to 1 is mapped to a reset flip-flop between two
inverters, and ABC folds the inverters into the logic around it. The delay buffers are left out because the port
buffers took them, which put half a nanosecond in front of the logic that the deserialiser's inputs feed. Hold is
repaired with the `dlygate` cells instead.

The padding, the missing `a222oi_1` and met1's smaller share in global routing are for detailed routing (DR-31,
"Detailed routing" below).

## Constraints

clk250 is a 4 ns clock on the `clk250` port with 0.1 ns of uncertainty. Every cell and net delay is derated by 5 %,
early and late.

Each DES4 changes `q` on the falling edge of clk250 and holds it for at least 3 ns of every 4, centred on the rising
edge (see the interface description, Deserialiser). The data inputs `des_d0`, `des_d1` and `des_e` therefore get an
input delay of 2.5 ns max and 1.5 ns min against the rising edge at the port, so the registers must sample within
1.5 ns either side of it. The clock tree's own latency counts against that window, because the DES4 launches from
the same net before the tree. The input register, and the CDR's per-sample votes and the level's majority vote that
are registered beside it, sample at the end of the tree, about 1.3 ns after the port at slow, which leaves their gates
about 2 ns.

The register port (`addr`, `wdata`, `we`) comes from a clk250 register next to the block. It is given 1.2 ns max
(that register's clock-to-output and wire at slow) and 0.2 ns min, and it is registered on entry behind the hold
buffers that the fast corner asks for.

`rst_n` only reaches `rx_reset_sync`. It keeps a bound of one period from the port and no hold check.

Every output leaves a register, and each gets the budget of its receiver:

| outputs | max, min (ns) | reason |
|---|---|---|
| `pi_th`, `pi_pol_i`, `pi_pol_q`, `trim_d0`, `trim_d1`, `lev_e`, `cal`, `dcoc_fast` | 0.0, 0.0 | static DAC levels, the S2D's and the DCOC's modes and the PI's current switches; the CDR and the calibration discard the beats around a change, so they need only arrive within the cycle (interface description, Logic) |
| `word`, `word_clk` | 0.0, 0.0 | `word` changes on the edge where `word_clk` falls and the readout takes it when `word_clk` rises a cycle later, so both need only arrive within the cycle |
| `locked`, `status`, `err_count`, `rdata` | 1.0, 0.0 | taken by clk250 logic outside, which gets 1 ns for its set-up and wiring |

## Checks

- Timing: OpenROAD reads `6_final.odb`, the flow's OpenRCX SPEF and its final SDC with one Liberty corner loaded, and
  reports the worst setup and hold slack with propagated clocks. The figures are the worse of slow and fast.
- DRC: the flow's own KLayout deck (`make drc`) and Magic's full deck (`drc(full)`, the kit's `sky130A.magicrc`) on
  `6_final.gds`. The figure is the sum of KLayout's markers and Magic's error count.
- LVS: Magic extracts `6_final.gds` with the kit's `sky130A.magicrc`, and Netgen compares it, with the kit's setup
  file, against a powered netlist that OpenROAD writes from `6_final.odb` and the cells' SPICE. The figure counts
  device, net, pin and property mismatches in Netgen's JSON result, and must agree with its final verdict.
- Area is the cell area from `report_design_area` (fillers excluded). Power is OpenSTA's total at the typical library
  (tt, 25 °C, 1.8 V) with its default switching activity, at 250 MHz.

The flow's own `make lvs` is not used, because it fails as installed.

The flow streams the cells from the platform's copy of the sky130_fd_sc_hd GDS, not the kit's. In that copy, Magic's
full deck finds a poly contact with too little poly overlap (licon.8a) in four cells, which the kit's GDS draws
cleanly. KLayout's deck does not check this case. The first routed block used 118 `clkdlybuf4s15_1` and three
`buf_16` as hold and port buffers, so Magic found 242 errors there while KLayout found none. The four cells are now on
the don't-use list, and the flow picks other delay and buffer cells.

## Results

From `flow/run.py` on two threads in a clean clone of the RTL with the DCOC waits (run W8 of the ninth round,
H12's RTL with hold repaired to 0.08 ns; routed netlist, OpenRCX parasitics). The flow gave the same figures for the
same sources alone and beside CI before (run G6 and the CI run of 925f84e); every round's runs are in
`doc/attempts/flow_setup_slack.md`.

| figure | value |
|---|---|
| setup slack, worse of slow and fast | +0.0127 ns, short of the plan's 0.3 ns (listed as `logic_setup_slack`; +0.0125 ns before the DCOC waits) |
| hold slack, worse of slow and fast | +0.0858 ns |
| DRC (KLayout deck and Magic's full deck) | 0 |
| LVS (Magic and Netgen) | 0 mismatches |
| cell area | 85 680 µm² (utilisation 40 % before padding) |
| power at 250 MHz, typical library, default switching activity | 48.5 mW |
| detailed routing | not read for this run |
| run time | about 13 minutes on two threads beside three other flow runs |

The routed block is in `doc/plots/layout_logic.png` (`make flow-plot`).

## Detailed routing

In the CI run of e5d6c54 the first pass of detailed routing left 4258 violations, and after eight passes 38 were
left, which took two "stubborn tiles" passes and about 10 more minutes of wall time (DR-31). The block is not
congested: global routing used 24.7 % of its resources with no overflow. The violations were met1 shorts and
spacing at pins that sit close together, and every region of the last ones held an `a222oi_1`, whose six li1
inputs lie about 0.48 µm apart in one row; the CDR window's one-hot selects took that cell in rows, including
the rows under the port buffers at the die's top edge. No one change removed the stubborn passes in every
placement (`doc/attempts/flow_setup_slack.md`, fifth round): pins spread along the edge, padding for the
`a222oi` cells alone, padding in detailed placement alone, a density of 0.55 or 0.65, or placement without its
routability mode each still ended in a stubborn pass or missed setup. The committed flow leaves the `a222oi_1`
out, gives every cell one site of room on each side in both placements, and lets global routing use 60 % of
met1's tracks instead of 80 %, so that more signal wire goes to met2 and met3 and less over the li1 pins (with
80 %, in run PN of the attempts, met1 carried 86 mm of wire and met3 9 mm). No design rule, check or limit was changed.

## Closing setup

The first routed block missed setup by 14.6 ns at slow, and the paths were in the RTL: the CDR's decision ran in
one cycle from the input register through the votes, the window sum, the dead-zone compare and the integral path to
the step, and the level search, the PRBS7 checker, the sequencer and the offset calibration each did a whole count
and compare in one cycle. Every module now keeps to a few gates between registers, and the long sums, compares and
decodes are either split over cycles where no loop waits for them, or done ahead of time in registers.

| module | what now takes a register stage of its own |
|---|---|
| `rx_cdr_votes`, `rx_cdr_filter`, `rx_pi_walker`, `rx_cdr_stats`, `rx_cdr_coast` (the CDR, split by function) | each sample's vote (on entry, beside the input register); the beat's sum, as one bit of nine; the window's thresholds kept as compares that each fresh beat shifts, so that the decision is a few gates; the decision and its step; the PI walk, with the code read back from the wires a cycle later; the integral path, whose count candidates are made a cycle ahead and whose drift takes a decision's update the cycle after it; the lag's nets a cycle after the history shifts; the gear's running sum of the window against the bias, from the vote as a signed number; the decision's class, registered with the decision; the window statistics, one step a cycle; the coast's sums in nibbles, each a cycle behind the one below, and its subtract a nibble a cycle from shifting copies |
| `rx_level` | the beat's majority of its error votes (on entry); the level's neighbours and ends, beside it; the window's counts, counted down from their registers; the slow mode's sum and its sign |
| `rx_offset_cal` | the beat's ones; the sum over 64 beats; the majority and the next trial a cycle apart |
| `rx_prbs7` | the comparison of a beat; the sync decisions, a beat behind it; the error count, whose upper bits step a nibble's carry over two cycles from a successor and a full flag made a cycle ahead, and its port's own register |
| `rx_seq` | every event, before the sequencer acts on it; the state also one-hot; the time-out loaded two cycles after a state is entered |
| `rx_regs` | the port on entry, with the read's place in a bank as one bit of eight; the write's target; the read, a bank of eight and then the bank |

After that pipelining, eleven paths still missed or nearly missed after routing, in two rounds, and each was
restructured without changing what the logic does (the `logic` bench prints the same figures, lock times and codes
before and after). The first round:

- The decision and its step: the nine-way select of the last beat's vote came first and the choice of the step,
  its direction and its extra step after it, seven gates in all (−0.12 ns at slow). Each of the nine compares now
  picks its value first, and the vote's one-hot select is the last gate.
- The integral path: the direction of a decision went through the carry of the drift's small add. What a decision
  writes is now made for each of its three possible changes in parallel, from registers, and the decision only
  selects one (−0.013 ns before).
- The window's compares: each bit of the registered vote drove all 66 compares through three buffers, about 1 ns.
  The compares below the thresholds now take a complemented copy of the vote register of their own (−0.057 ns
  before).
- The window's control: whether the window runs came from the sequencer's `cdr_run` and the walker's update
  through a decode and a tree of buffers to the 66 compares (−0.045 to −0.18 ns). It is now one register,
  `window_live`, loaded from the next values of both.
- The status port: it came from the sequencer's state registers, which drive the whole sequencer (−0.115 ns
  against the readout's 1 ns). The port has registers of its own and follows the sequencer a cycle late.

That left −0.035 ns. Each change of the second round moved the placement, and with it the worst path, so the misses
below came one after the other (worst slack after routing at slow, from `flow/run.py` in a copy of the project):

- The PI code read back from the wires: a priority search over the 16 unit wires and an add of the quadrant's
  offset (−0.035 ns). The unit wires are a thermometer (a step adds a unit at the bottom or takes one off the
  top), so the count of units on, and of units off, is a few gates of its edge, and the quadrant picks one of the
  two counts with its two top bits.
- The level's step: the majority of the beat's four error votes was summed from registered pairs in the cycle of
  the step and then fanned out to the level's three registers and its ends (−0.111 ns). The majority is now taken
  on entry, beside the input register, where the deserialiser's inputs leave about 1 ns of the cycle unused.
- The integral path's running sum `thrice` (−0.059 ns): its add reads complemented copies of `twice` and of the
  count that drive nothing else; it has no clear of its own, since `integral_en`, once low, stays low for far
  longer than the cycle `thrice` takes to follow the cleared registers. (Since the seventh review `twice` takes a
  decision's update a cycle after it, and the compares that give the next extra step are made in the decision's
  cycle.) Simulation checks in `rx_cdr_filter` assert each of these conditions every cycle.
- The register read: the low address bit drove the 64 eight-way selects of the banks through a tree of buffers
  (−0.005 ns). The place within a bank is registered on entry as one bit of eight, beside the address.
- The error count's port: the count's register drove the port, its adder and the read-back (−0.073 ns before
  detailed routing against the readout's 1 ns). The port has a register of its own, loaded with the same value.
- The window statistics' sums of the steps (−0.0004 ns): each step of −2 to 2 is added with a three-bit carry and a
  select of the four bits above, as the integral path's small add does.
- The window's control: an `o41a_1` (an OR4 into an AND, four PMOS in series) took 0.95 ns in `window_live`'s
  path; the `o41a` and `o41ai` gates are left out like the OR4s. With that, the routed block meets setup by
  +0.053 ns at slow, on the running sum `thrice`.

The CDR's loop gained one beat: the loop latency is 6 beats instead of 5 (interface description, Logic), and
the stale-vote skip is 5 beats instead of 3. We measured what that costs on the model with `tests/logic/train.py`
from the eight start phases at each corner (block runs of `modelparams`, the worst margin of the eight, from
2048 beats of tracking each). A latency of 6 with the integral path as it was let the code slip a UI when a data
phase ramp turned round (`walk_128_codes`, two of eight starts), so the integral path's gain was halved (its drift
register has 10 bits instead of 9), which `doc/attempts/cdr_dither.md` had found to cost no margin.

On the `model` bench (the blocks' runs at the corner, schematics with the TIA's extraction, eight start phases),
the pipelined RTL gives:

| corner | lock, worst of eight | margin, worst of eight | locked code, peak to peak | before (loop latency 5) |
|---|---|---|---|---|
| tt | 5.28 µs | 0.294 UI | 5 codes | 3.81 µs, 0.310 UI |
| slow | 4.41 µs | 0.191 UI | 5 codes | 3.80 µs, 0.222 UI |
| fast | 4.43 µs | 0.164 UI | 4 codes | 4.34 µs, 0.164 UI |

Runs: `signoff sim signoff/rx.toml model --corner C` on the pipelined RTL (before the restructures of the
decision, the integral path, the window and the status port above, which change no figure of the `logic`
bench). Lock stays well inside the 20 µs and the margin above 0.15 UI at every corner; the slow corner lost
0.03 UI, the most.
