# Cell interfaces

Every leaf cell is one `.subckt` in `cells/NAME.spice`, with exactly the ports below, in this order. Buses are
written bit by bit with the index appended (`th15 … th0`, `code6 … code0`, `q3 … q0`), most significant first.
Supplies are `vdd` and `vss`; the bodies of NMOS devices go to `vss`, of PMOS devices to `vdd` unless a comment
says otherwise. Logic levels are 0 and vdd.

| cell | ports |
|---|---|
| `rx_bias` | `vdd vss iref nb_tia nb_s2d nb_la nb_dcoc nb_clk nb_pi` |
| `rx_tia` | `vdd vss in out nb` |
| `rx_s2d` | `vdd vss in cal outp outn nb` |
| `rx_la_stage` | `vdd vss inp inn outp outn nb` |
| `rx_dcoc` | `vdd vss senp senn fbp fbn nb fast` |
| `rx_slicer` | `vdd vss inp inn clk code6 code5 code4 code3 code2 code1 code0 q qb` (parameter `lsb`, volts) |
| `rx_clkbuf` | `vdd vss ck0 ck90 ck180 ck270 ip in qp qn nb` |
| `rx_pi` | `vdd vss ip in qp qn th15 … th0 pol_i pol_q op on nb` |
| `rx_c2c` | `vdd vss inp inn out` |
| `rx_edly` | `vdd vss clkb clk_e` |
| `rx_div2` | `vdd vss clk clkb q qb rst` |
| `rx_des4` | `vdd vss din clk1g ld clk250 q3 q2 q1 q0` |

## Bias

`rx_bias` takes 50 µA into `iref` and gives one NMOS gate voltage per consumer. Each `nb_*` line is the gate of a
diode-connected `nfet_01v8` at a current density of 12.5 µA per µm of width at L = 1 µm, so a tail of N × 50 µA is
`sky130_fd_pr__nfet_01v8 W=4 L=1 m=N` (or any W/L at that density) with its gate on `nb`. A block that needs a
PMOS bias or a cascade makes it from its own `nb`.

## Signal path

| node | level at tt, 60 µA average | sense |
|---|---|---|
| TIA `in` | set by the TIA (CG source) | photocurrent flows into `in` |
| TIA `out` | 0.8 to 1.3 V | rises with photocurrent, Z_T ≥ 2 kΩ |
| S2D `outp − outn` | CM suits an NMOS pair (about vdd − 0.3 V) | positive when `in` is above its low-pass copy |
| LA stage | CM in = CM out, so stages cascade | non-inverting, `outp − outn` follows `inp − inn` |
| slicer input | 300 to 400 mVppd at 100 µApp, ≤ 500 mVppd limited | a logic 1 (110 µA) is positive |

`cal = 1` on the S2D moves its tail current from the signal pair (`in` against the low-pass copy) to a copy pair (the copy on both gates), so no signal reaches its outputs. Only bias nodes pass a switch. The DCOC senses the last LA stage and
sinks its correction current from the first LA stage's outputs (`fbp` on stage 1 `outp`, `fbn` on `outn`), so
that a positive output offset pulls `outp` down. Its `fast` input (the lane's `dcoc_fast`, a logic level) widens the
loop for the wait after each change of `cal` and is held at 0 otherwise.

## Slicers

The slicer samples on the rising edge of `clk`; `q` is 1 when `inp − inn > (code − 64) · lsb` (code is offset
binary, code6 the MSB). `q` and `qb` hold through the reset phase (SR latch) until the next decision. Data slicers
use `lsb = 1m`, the error slicer `lsb = 5m`. The trim DAC's common mode sits at vdd − vdd/16, where the LA holds its
outputs (vdd − 0.12 V), so the trim pair works at the input pair's gate-source voltage and the step is set by their
width ratio. With the inputs there, the data DAC gives 1.05 to 1.22 mV a code (at least ±66 mV at codes 0 and 127)
and the error DAC 5.3 to 5.65 mV a code (at least ±344 mV) at tt, slow and fast, each at −40 and 85 °C
(`slicerdac`, schematic; one decision from rest). With the clock running, as in the lane, the error DAC's step is
larger (figures in the datasheet, Results), so `lev_e` does not read the error level in those steps. Driven at a
lower common mode the steps grow.

## Clocks

Bench clocks `ck0 ck90 ck180 ck270` are 0 ↔ vdd trapezoids at 1 GHz with 50 ps 10–90 % edges through 50 Ω.
`rx_clkbuf` gives I = (`ip`, `in`) from ck0/ck180 and Q = (`qp`, `qn`) from ck90/ck270, near-sinusoidal.

The PI code c (0 … 63) delays the output by c × 15.625 ps after code 0, which is the I phase. The logic decodes
it as follows (k = c mod 16):

| codes | units on Q (`th` high, from th0 up) | pol_i | pol_q | phase |
|---|---|---|---|---|
| 0 … 15 | k | 0 | 0 | I → Q |
| 16 … 31 | 16 − k | 1 | 0 | Q → −I |
| 32 … 47 | k | 1 | 1 | −I → −Q |
| 48 … 63 | 16 − k | 0 | 1 | −Q → I |

`th[j] = 1` steers unit j to the Q side; `pol_i = 1` inverts the I side, `pol_q = 1` the Q side. A step of one
code moves one unit. At codes 0, 16, 32 and 48 one side carries no unit, and its polarity is immaterial there; the
logic flips it in an update of its own at that code, so every update toggles exactly one wire. Every change of
the code, a retry or a register override included, walks one code per clk250 cycle.

`clk_i` is `rx_c2c` on (`op`, `on`) and `clk_ib` is a second `rx_c2c` on (`on`, `op`). The data slicer d0
samples on `clk_i`, d1 on `clk_ib`, and the error slicer on `clk_e`, which `rx_edly` (one inverter) makes from
`clk_ib`: clk_ib falls where clk_i rises, so clk_e rises an inverter delay after clk_i. The MM loop settles the
error samples where the pulse's postcursor equals its precursor, so the data slicers sit that delay earlier, nearer
the eye centre (DR-14). DIV4 is two `rx_div2` in cascade from `clk_i`; it gives
`clk250` and `ld`. `rx_div2` toggles `q` on each rising edge of `clk` (`clkb` its complement) and holds `q` low
while `rst` is high. The lane's `rst` is the power-on reset of the clock path; it is never driven from the logic's
`rst_n`, so clk250 runs while the logic is held in reset.

## Deserialiser

Each `rx_des4` shifts `din` on the rising edge of its own `clk1g`, half a cycle after its slicer's edge (d0 and e
use `clk_ib`, d1 uses `clk_i`), loads the last four bits on that edge when `ld` is high, and changes `q` on the
falling edge of `clk250`. `q0` is the oldest bit. The logic samples `q` on the rising edge of `clk250`. In time
order one beat is d0[0], d1[0], d0[1], d1[1] … d1[3].

## Wire loads

Until a cell is drawn, each of its nets that leaves the cell or runs far inside it carries an estimated wire
load, written as a capacitor to `vss` with the comment `wire load`.

## DIV4 and load timing

DIV4 is two `rx_div2` in cascade, both held by the lane's `rst` (high for the first 2 ns). The lane wires it and the
three `rx_des4` as follows.

| net | driven by | goes to |
|---|---|---|
| `clk_i`, `clk_ib` | C2C | DIV4 stage 1 `clk`, `clkb` |
| `div1` | stage 1 `q` | stage 2 `clk`, and `ld` of the d1 DES4 |
| `div1b` | stage 1 `qb` | stage 2 `clkb` |
| `div2` | stage 2 `q` | `ld` of the d0 and e DES4 |
| `clk250` | stage 2 `qb` | `clk250` of all three DES4 and the logic |

`rx_div2` makes both clock phases from `clk` and leaves `clkb` unconnected inside, so `clkb` is wired only to keep
the port list. `rx_des4` samples `ld` on the falling edge of its own `clk1g` and loads the parallel register on the
next rising edge. Every DIV4 output moves a short delay after a `clk_i` rising edge (one divider for `div1`, two for
`div2`), and that delay grows by about 1.7 times from the fast to the slow corner (`div1` 136 to 280 ps, `div2`
280 to 526 ps after `clk_i`). The wiring keeps every `ld` sample at least 100 ps away from those moves:

- For d0 and e (`clk1g = clk_ib`) the sampling edge is the falling edge of `clk_ib`, which is the next `clk_i`
  rising edge. `div2` therefore has its whole delay as hold and 1 ns minus it as setup.
- For d1 (`clk1g = clk_i`) the sampling edge is the falling edge of `clk_i`, 500 ps after the `clk_i` rising edge.
  Only `div1`, one divider delay, fits before it at the slow corner. `div2` would race it.

`div2` is high for two 1 GHz cycles in four, so the d0 and e registers load twice and the second load is the word.
`div1` is high one cycle in two, so the d1 register loads every 2 ns and holds the word from its second load of the
beat until 2 ns later. Counting from the `clk_i` edge a where `div1` and `div2` both rise:

| time after a (ns) | event |
|---|---|
| 1.5, 2.5 | d0 and e load (`ld` sampled high at 1 and 2) |
| 1, 3 | d1 loads (`ld` sampled high at 0.5 and 2.5) |
| 4 + DIV4 delay | `clk250` falls, `q` of all three DES4 change |
| 6 + DIV4 delay | `clk250` rises, the logic captures `q` |

The word captured at a + 6 ns holds d0 and e from the `clk_i` edges a − 2 … a + 1 and d1 from the `clk_ib` edges
a − 1.5 … a + 1.5, oldest in `q0`, so d1[i] is the sample 500 ps after d0[i]. The first bit of a word reaches the
logic 8 ns plus the DIV4 delay after its slicer edge. `q` changes on the falling edge of `clk250` and is valid for
the whole 4 ns that follows, which centres it on the rising edge.

## Logic

`rx_core` (`rtl/`) runs on `clk250`. Its ports are below; every output leaves a flip-flop and changes only on the
rising edge of `clk250`.

| port | dir | width | use |
|---|---|---|---|
| `clk250`, `rst_n` | in | 1 | clock from DIV4; reset, asserted low, asynchronous assertion |
| `des_d0`, `des_d1`, `des_e` | in | 4 | DES4 outputs, bit 0 oldest, registered on entry |
| `pi_th`, `pi_pol_i`, `pi_pol_q` | out | 16, 1, 1 | PI controls, decoded as in "Clocks" |
| `trim_d0`, `trim_d1`, `lev_e` | out | 7 | slicer DAC codes, offset binary |
| `cal` | out | 1 | S2D calibration input |
| `dcoc_fast` | out | 1 | DCOC fast-settle mode, high during the waits after each change of `cal` |
| `word`, `word_clk` | out | 16, 1 | two beats, `word[0]` oldest; `word` changes on the edge where `word_clk` falls |
| `locked` | out | 1 | training done; in service until the signal or the lock is lost |
| `status` | out | 8 | sequencer state, last failed state and retries (table below), a cycle after the sequencer: the port has registers of its own for the readout's timing; the register `status` reads the sequencer itself |
| `err_count` | out | 16 | PRBS7 bit errors counted while the checker is in sync, saturating |
| `addr`, `wdata`, `we`, `rdata` | in, in, in, out | 6, 8, 1, 8 | register port, registered on entry |

`rst_n` clears every register at once, without a clock edge, and is released through two flip-flops on `clk250`.
The logic therefore ignores the register port for the first two rising edges after `rst_n` rises.

In one beat the bits come in the order d0[0], d1[0], d0[1] … d1[3], and the PRBS7 checker and `word` take them
in that order. The DES4 outputs go into the input register, and on the same edge each sample's Mueller-Muller vote
and the beat's majority for the level search are registered beside it, straight from the ports.

### Loop latency

A control that changes on edge n applies from beat n. Its decisions reach the input register on edge n + 3 (two
beats in the DES4, one to the capture edge). The CDR then sums the beat's votes into a register on edge n + 4,
decides on edge n + 5 when it is the last fresh beat of a window, and the PI walker moves on edge n + 6. The loop
latency from a slicer edge to the PI move is therefore L = 6 beats, as the `loop_latency` test measures. The
level search steps on edge n + 4, from the majority registered beside the input register.

After a PI update on edge n the CDR discards the beat in its vote register and the four after it, which were all
sampled before the update (`stale_beats` = L − 1 = 5). The offset calibration counts ones in a register at the same
stage, and after a trim change it skips the four beats sampled before it (L − 2). A window of two fresh beats then
gives one proportional step every 7 beats at most. A window that ends without a step starts the next one at once,
except that a one-beat window decides at most every second beat, because the integral path takes a cycle to update.

### Integral path

The integral path carries the frequency offset between the data and the bench clock. It adds a count to a drift
at every decision and takes one extra code step each time the drift passes 512 either way, so a count of c moves
the code c/512 of a code a decision. The count saturates at ±248, nearly half a code a decision. On the typical
model 300 ppm takes a count of about 135.

While acquiring, a decision that steps the PI moves the count by 1, or by 8 on the third and later decisions of a
run the same way. The count starts at the first decision against the one before, it moves no code until it is at
least 64 from zero (about 140 ppm on the typical model), and a window whose code ends where it began drops it. The
first decision in the track state also drops a count still within 64 of zero, so with no offset the lane acquires
as it would without the path.

From the track state on, the count learns with a gear. The loop lags when the proportional steps of the last 16
decisions net two codes or more one way and those of the 16 before them did as well. While it lags, every decision
moves the count a whole step the way its vote sum leans (the window's sum against the bias with no dead zone, kept
as a running sum beside the window's compares). Otherwise a decision that steps the PI moves the count by 1/2, in a
fraction bit below the count, and one inside the dead zone leaves it. A pull-in after a holdover or a phase step
nets its codes within one set of 16 decisions, so it does not teach the count a rate. A held PI holds the path as
well. Once `locked` is high, a lagging loop also drops its dead zone, so that every decision steps the PI the way
its votes lean. This is what lets the loop relearn a frequency step in service: from +300 to −300 ppm the count
went from −124 to +117 within about 4 800 beats on the typical model, the sample slipping 3 bits before the lag
first held. In training the dead zone stays, since the track state's streak needs its quiet windows. The `integral` register reads the count's top six bits, in 1/64 code a decision.

### Phase evidence and holdover

Phase evidence means votes of both kinds within the last 32 beats: a d0 = 1 sample between a rising pair of
neighbours and one between a falling pair. PRBS7 and random traffic always have it. A fill ([1, 0] or [0, 1]) and a
period-4 pattern (1100, 0011) give one kind or none at any phase, so they can't tell the loop where the eye is.
While the CDR runs without evidence it is in holdover:

- the window stands still, so the loop takes no proportional step and the count holds;
- the code coasts on a rate per beat, a copy of the count's sum over a block of 128 beats (the code the integral
  path moved in that block, in 1/512 code). The copy is seeded at the tracking pass from the streak's last block
  and reloaded in service from a block that leaves it by more than 32. Blocks are taken only with evidence and
  without a PI override;
- the level search stands still, and a level window that held neither passes nor gives the "empty" verdict. The
  zeros-above test and the level at an end still run, so a dark lane, whose noise gives votes of both kinds,
  still trips loss of signal;
- the level, acquire and track states neither pass nor time out (their time-out counts only beats with
  evidence), so light that returns carrying a fill or 1100 relocks only once the data carries phase.

In service a holdover longer than `holdover_limit` (units of 256 cycles, default 48, about 49 µs) counts as a loss
of signal. The default lies above the 40 µs of 1100 and of 0011 that the logic tests send in service. At 0 ppm the
copy does not hold those: the sample walks 26.3 and 16.5 codes, off the eye, with bit errors, and `locked` falls on
0011 (`logic` bench at 3da7025, listed in `signoff/pending`).

The analog controls get the whole cycle to reach the DACs and the PI (see the flow description), so the first
samples of beat n may still see a control settling. A PI step is one code (15.6 ps) and a trim step is 1 mV, which
moves none of the CDR's decisions, and the calibration's 256-sample majority can't be turned by the one or two
samples concerned.

### Training

The sequencer steps through the states below. Each state ends on its own pass test or on its time-out, which is
the register value times 64 cycles of `clk250` (256 ns). A value of 0 times out at once. The sequencer acts a cycle
after each event.

| code | state | the PI | pass test | fails on |
|---|---|---|---|---|
| 0 | start | walks (retry) | the walk is over | |
| 1 | cal | held | both slicers: majority ones at code − 4, zeros at code + 4, code not 0 or 127, then the second DCOC wait | that test, time-out |
| 2 | level | held | a 64-beat window with evidence and a net level change of at most 4 codes, never at 0 or 127 | level at 0 or 127, time-out |
| 3 | acquire | loop and integral path, no dead zone | 16 decisions with evidence whose proportional steps move the code at most 2 codes net | level at 0 or 127, time-out |
| 4 | track | loop with dead zone and integral path | a streak of windows with evidence, each of 16 decisions whose proportional steps move at most 2 codes net, spanning 200 beats with at most 3 codes net over the streak | level at 0 or 127, time-out |
| 5 | sync | loop | PRBS checker in sync (16 error-free beats); in service outside PRBS test mode, none | level at 0 or 127, time-out |
| 6 | locked | loop | | see "Service" |
| 7 | stopped | held | | |

Each change of `cal` steps the path offset, since `cal` swaps the S2D's pair, and the DCOC takes about 6.5 µs to
remove the step in its normal mode at slow. The cal state therefore raises `cal`, waits `dcoc_wait` × 64 cycles
with `dcoc_fast` high, and only then starts the search, so that the trims null the offset the data path will have
once the DCOC has settled. When the search passes, `cal` falls and a second wait of the same length, again with
`dcoc_fast` high, comes before the level search. `dcoc_fast` is high for 64 × `dcoc_wait` + 3 cycles each time and
low at all other times. The time-out's counter times each wait from `dcoc_wait` and is loaded afresh from
`timeout_cal` for the search, so the cal time-out bounds the search alone. A
`dcoc_wait` of 0 leaves out both waits, and so does an override of both trims, with which the cal state ends at
once. A search cut short by a restart may still report its end during the next first wait, and the sequencer
ignores it there.

The level adapts every beat from the level state to the acquire state, and once per 8 beats from the track state
on. A failure in any state retries up to three times: the PI walks 16 codes on, the level is seeded again from
`level_seed`, and training starts again at cal (after a cal failure) or at level. After the third retry the
sequencer stops. The first lock after reset or `restart` needs the checker's sync, so the link must carry PRBS7
then. It clears the retry count and `err_count` and puts the lane in service.

### Service

Once in service the CDR tracks whatever the traffic carries, and the checker's sync no longer bears on `locked`.
`locked` falls, and training starts again from the level search with the PI where it is and no retry counted, only
on a loss of signal or a loss of lock. Such a retraining goes from track straight to locked, without the sync
state, and counts in `restarts`. In PRBS test mode (`control` bit 3) the checker's loss of sync also drops
`locked` and returns the sequencer to the sync state, and `err_count` is then the link's bit-error count. When the
mode is cleared while the sequencer waits there, the sync state passes at once and `locked` returns a few cycles
after the write (6 on the typical model), with no retry: outside the test mode the lane needs nothing from the
checker in service.

A pattern without phase evidence is still a signal. With an alternating fill whose ones fall on d1 (0101 … with d0
on the zeros) every d0 sample is a zero, so neither the level nor the CDR gets a vote. With the fill the other way
round (d0 on the ones), or with 1100, the CDR gets votes of one kind only. The loop and the level then hold in
holdover (see "Phase evidence and holdover"), while the code coasts on the learnt rate. How far the sample walks in
a long fill depends on how well the copy matches the data's rate: 40 µs of 1100 or 0011 at 0 ppm walk it off the
eye, with bit errors, and `locked` falls on 0011 though not on 1100. The figures are in the datasheet.

The level search reports every 64 beats how many of them held a d0 = 1 sample above the level, how many held one
under it, and how many held a d0 = 0 sample above it. The signal counts as lost when

- at most `los_ones` beats of a window held a d0 = 1 sample above the level while at least 8 held one under it
  (from the acquire state on; `los_ones` defaults to 0, so a window with none above). With a signal the level sits
  at the median of the d0 = 1 samples, so about half of them lie above it and nearly every beat holds one. When
  the light goes off the swing falls well below the level within one window, and the d0 = 1 samples that noise
  still gives (about half of them) all lie under it. A fill with no d0 = 1 samples at all is therefore not a loss,
  nor are a few decision errors in it. The level search itself may start above a small signal, so it does not
  judge this.
- more than `los_zeros` beats of a window held a d0 = 0 sample above the level (from the level state on; default
  7). No open eye puts a zero near the median of the ones, so with a signal the count is 0. Without one the level
  walks down into the noise, where on the typical model about two beats in three hold such a sample. This is what
  keeps a dark lane from training on noise.
- a holdover in service lasts longer than `holdover_limit`.
- the level stands at 0 or 127 while locked. A level that has just been reseeded is judged only once the seed has
  reached the end flags, so a search entered with the level still at an end (after a stop in the level state, or
  after an override of `lev_e` to an end) starts afresh and does not fail at once.

The loss of lock is taken from the CDR's windows of 16 decisions: `lol_windows` windows in a row (default 4) whose
net move, the integral path's extra steps included, exceeds `lol_net` codes (default 12). With no offset a locked
window moves at most 2 codes net (the track state's own test), and on the typical model it moves at most 3 while
tracking 0.3 UIpp of 1 MHz jitter, which reverses within a window or two. At 300 ppm it moves about 4 codes, all
one way. The loop can move 32 codes in a window, so a code that keeps running one way for 4 windows, about 1.8 µs
at one step a decision, has lost its lock point. Note that a data phase that drifts faster than the loop follows
does not run the code away: the loop slips and its windows look like lock, and only the traffic can tell. After a
step of the data's frequency in service the loop slips so until its lag holds and the count has relearnt the rate
(see "Integral path"); `locked` stays high meanwhile, and the stream may come out a few bits from where it was.

On the typical model, `locked` falls about 0.4 µs after the photocurrent's swing goes to zero (the
`loss_of_signal` test allows 1 µs). A dark lane waits in the level search: every window reseeds the level, and
neither the time-out nor a retry is counted, so the lane never stops for want of light. When the light returns it
trains again and locks, in about 1 µs on the typical model.

### Overrides

A set bit of `override` replaces that code by its `*_set` register at once. An overridden trim passes its
calibration at once while the other slicer is still calibrated; with both overridden the cal state ends at once.
When a trim's override is released, its slicer keeps the held code and `flags` keeps its pass bit and its held bit
(bits 6 and 7), so the flags still say that the code was set and not searched. The next calibration (after a retry
in cal or a `restart`) searches that slicer again and clears its held bit. For example, with `trim_d0_set` = 20
held through training and released in service, `trim_d0` stays at 20 and `flags` reads 0x6F (both pass bits and the
held bit 6, with sync, `locked` and in service) until a `restart`.
With the PI overridden the walker goes to `pi_code_set` one code a cycle, the loop's decisions still run but move
nothing, and the window statistics count each decision as no step, so training goes on around the held code. It
locks where the held code samples an open eye, and otherwise the checker can't sync and training ends stopped with
sync as the failed state.

## Registers

The register port is registered on entry. A write takes effect on the second rising edge of `clk250` after the one
that samples `we` high, and `rdata` gives the register at `addr` on the second rising edge after the one that
samples `addr`. Unlisted addresses read 0.

| addr | name | access | bits | reset | function |
|---|---|---|---|---|---|
| 0x00 | `control` | W, R | 0 `restart`, 1 `clear_count`, 2 `loopback`, 3 `prbs_test` | 0 | `restart` and `clear_count` act once when written as 1 and read as 0. `loopback` feeds the checker from the PRBS7 generator. `prbs_test` makes the checker's loss of sync drop `locked` in service. |
| 0x01 | `override` | W, R | 0 PI, 1 `trim_d0`, 2 `trim_d1`, 3 `lev_e` | 0 | a set bit replaces that code by its `*_set` register |
| 0x02 | `pi_code_set` | W, R | 5:0 | 0 | PI code under override; the PI walks there one code a cycle, the short way round |
| 0x03 | `trim_d0_set` | W, R | 6:0 | 64 | `trim_d0` under override |
| 0x04 | `trim_d1_set` | W, R | 6:0 | 64 | `trim_d1` under override |
| 0x05 | `lev_e_set` | W, R | 6:0 | 64 | `lev_e` under override |
| 0x06 | `level_seed` | W, R | 6:0 | 88 | level at the start of each level search (120 mV) |
| 0x07 | `vote_bias` | W, R | 7:0 signed, quarter votes | 0 | added to each window's vote sum, the fraction carried to the next window; positive moves the lock point earlier |
| 0x08 | `cdr_config` | W, R | 1:0 fresh beats (0 means 4), 4:2 skipped beats, 6:5 dead zone | 0x76 (2, 5, 3) | a window sum must exceed the dead zone to move the PI while tracking |
| 0x09 | `timeout_cal` | W, R | 7:0 | 12 | in units of 64 cycles |
| 0x0A | `timeout_level` | W, R | 7:0 | 8 | |
| 0x0B | `timeout_acquire` | W, R | 7:0 | 16 | |
| 0x0C | `timeout_track` | W, R | 7:0 | 32 | the streak needs 200 beats with evidence |
| 0x0D | `timeout_sync` | W, R | 7:0 | 4 | |
| 0x0E | `los_ones` | W, R | 7:0 | 0 | loss of signal when at most this many beats of a 64-beat window hold a d0 = 1 sample above the level, and at least 8 hold one under it |
| 0x0F | `los_zeros` | W, R | 7:0 | 7 | loss of signal when more than this many beats of a window hold a d0 = 0 sample above the level |
| 0x10 | `status` | R | 2:0 state, 5:3 last failed state, 7:6 retries | 0 | state codes as in "Training"; cal_fail reads as state 7 with failed state 1 |
| 0x11 | `pi_code` | R | 5:0 | 0 | present PI code |
| 0x12 | `trim_d0` | R | 6:0 | 64 | present codes |
| 0x13 | `trim_d1` | R | 6:0 | 64 | |
| 0x14 | `lev_e` | R | 6:0 | 64 | |
| 0x15 | `err_count_low` | R | 7:0 | 0 | `err_count`; read the low byte first, the two reads are not atomic |
| 0x16 | `err_count_high` | R | 15:8 | 0 | |
| 0x17 | `flags` | R | 0 d0 cal pass, 1 d1 cal pass, 2 checker sync, 3 `locked`, 4 no signal, 5 in service, 6 `trim_d0` held, 7 `trim_d1` held | 0 | no signal is the verdict of the last level window; a held bit stays set after its override is released, until a calibration searches that slicer |
| 0x18 | `integral` | R | 7:0 signed | 0 | CDR integral path's count, in 1/64 code a decision |
| 0x19 | `restarts` | R | 7:0 | 0 | retrainings in service, saturating; cleared by reset and `restart` |
| 0x1A | `loop_flags` | R | 0 phase evidence, 1 holdover, 2 lagging, 3 rate copy valid | 0 | the CDR's state, as in "Phase evidence and holdover" |
| 0x1B | `rate` | R | 7:0 signed | 0 | holdover rate copy, top eight bits, in 1/256 code a beat |
| 0x20 | `lol_net` | W, R | 6:0 | 12 | loss of lock when a window's net move exceeds this many codes ... |
| 0x21 | `lol_windows` | W, R | 3:0 | 4 | ... in this many windows in a row; 0 turns the test off |
| 0x22 | `holdover_limit` | W, R | 7:0 | 48 | in service, a holdover longer than this many units of 256 cycles is a loss of signal; 0 turns the test off |
| 0x23 | `dcoc_wait` | W, R | 7:0 | 6 | each DCOC wait after a change of `cal`, in units of 64 cycles (256 ns); 0 leaves the waits out. The default, 1.54 µs, is the DCOC's fast-mode settling time at its worst corner and temperature (1.04 µs to 0.5 mV at the slicer, tt at 27 °C) with 0.5 µs of margin |
