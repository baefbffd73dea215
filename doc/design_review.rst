Design review
=============

The plan was reviewed by reading and by working concrete cases through it: before any circuit existed (DR-1 to
DR-11), after the first lane carried data on transistors (DR-12 to DR-19), after the lane trained itself on its
model (DR-20 to DR-25), and with the logic at 250 MHz and the cost of CI (DR-31 and DR-34 to DR-38 of the fifth
round). A separate reading of the plan against the specification found three more cases. Each finding was fixed in
the plan, and every row below names the test or run that shows the fix and what it gave.

Runs are ``signoff sim signoff/rx.toml BENCH --corner C`` on the schematics with estimated wire loads. The cocotb
tests are the ``logic`` bench on the typical model case. The ``model`` figures come from that bench at each
corner, and the training sweeps of ``doc/attempts/timing_margin.md`` used the same parameters. These figures were
taken before the TIA was drawn, on schematics alone; the row of DR-17 also gives the drawn TIA's, from its
capacitance-only extraction. tt / slow / fast are the locked corners (tt 1.8 V 27 °C; ss 1.71 V 85 °C with R and C high; ff
1.89 V −40 °C with R and C low).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 22 39

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - DR-1
     - The transient starts from the sources' values at t = 0. A PRBS that opens on ones starts at 110 µA, the S2D
       copy and the DCOC sit about 100 mV off, and every bit reads 0 for microseconds.
     - high
     - The photocurrent is the PRBS7 mean (60.39 µA) plus a zero-mean PWL that is zero for the first 5 ns, with no
       ``uic``.
     - ``lane`` prints the mean of the S2D's low-pass copy over the first and last 20 ns: 1086.71 / 1086.77 mV at
       tt with the reworked S2D, and within 0.05 mV at every corner on the first lane. The copy started at 10 µA
       was not run.
   * - DR-2
     - With ``lev_e`` at its reset value the MM votes average to zero at every phase, so acquisition is a random
       walk and the level is then searched at a crossing.
     - high
     - Order offset calibration, level search with the PI held, then acquisition with the level still adapting,
       with the level seeded from a register.
     - ``model``: ``rx_core`` in cocotb against each corner's model from eight start phases (0, 8 … 56 codes),
       the worst lock time being the ``lock_time`` row. Every start locks at its first attempt with no checker
       error, in at most 3.81 µs at tt, 3.81 µs at slow and 4.34 µs at fast (CI at 1e9a39f). The plan's "within
       ±2 codes of the eye centre" is met at tt (0.008 UI early) and missed at slow (0.11 UI early) and fast
       (0.14 UI late), open as ``cdr_lock_point``. The fault ``old_order`` (the sequencer acquiring before the level
       search) failed ``lock_from_reset`` and ``level_ramping_swing`` in CI at c89bfb7. Since ``lock_from_reset``
       fails without it (the dither budget), its row can't catch it, and the fault is listed in
       ``signoff/pending``.
   * - DR-3
     - A hard-limited post-amplifier leaves the d = 1 samples on the rail over about 0.3 UI, so the MM detector
       is blind there and the loop parks at a wall.
     - high
     - Gain for the detector instead of overdrive, 300 to 400 mVppd at the slicer input.
     - ``model`` prints the S-curve over 64 codes: one zero a UI at every corner, 0.137 / 0.034 / 0.208 UI
       after the eye centre at tt / slow / fast. ``lane`` at tt reads 297 mVppd and y(011) − y(110) = −0.01 mV at
       the code found, so the loop sits on the detector's zero. The chain compresses 2.3 / 2.4 / 3.9 dB
       (``post``) against the plan's 1 dB (``la_compression`` in ``signoff/pending``); scaling the model's LA
       limit up to tenfold at fast left the S-curve's zero in place, so the late zero comes from the pulse's
       postcursor, not the compression (``doc/attempts/timing_margin.md``, attempt 4; DR-14 for the fix).
   * - DR-4
     - The limited swing is unbounded, so at slow the error level leaves the ±256 mV DAC range and ``lev`` sticks
       at 127.
     - high
     - Swing ceiling 500 mVppd, error DAC ±320 mV in 5 mV steps, and a search that ends at a range end fails.
     - ``la``: limited swing 478 / 493 / 456 mVppd at tt / slow / fast (551 at ff, −40 °C with R and C high, open
       as ``la_swing_ceiling``). The settled level code is 91 / 93 / 97 at tt / slow / fast (``model``, start phase 0). cocotb
       ``level_above_full_scale`` reports ``level_fail``.
   * - DR-5
     - A +80 mV slicer offset beyond the ±64 mV trim ends the binary search at 127 and still locks, and a
       deterministic retry repeats the failure.
     - high
     - Every state has a pass test apart from its time-out, and a retry starts 16 codes on with a fresh level.
     - cocotb ``offset_beyond_trim``: ``cal_fail`` after 10.0 µs and never ``locked``. ``forced_first_failure``
       retries 16 codes on and locks within 20 µs. Both pass.
   * - DR-6
     - A binary PI code glitches on its carries, and a runt edge double-clocks DIV4.
     - high
     - The logic decodes 16 thermometer wires and two polarity bits, one wire toggling a step.
     - ``pistep`` at three corners with ±30 ps between wires: phase step 1.21 / 1.32 / 1.20 codes, no runt, no bad
       DIV4 period. In the RTL, cocotb ``pi_walk_one_wire`` passes, and the harness fails any cycle of any test
       that moves more than one PI wire.
   * - DR-7
     - The model and the transistors share no timing reference, so a code found on the model lands near the wall
       on the transistors.
     - high
     - The model carries measured absolute delays (photocurrent to slicer-input crossing, ck0 to sampling
       instant per code with the lane's clock load).
     - ``lane`` at tt runs the transistors at code 53, found by the logic on the model: eye centre 372.1 ps after
       ck0 on the model and 380.2 ps on the transistors (0.016 UI apart), 0 errors in 144 bits.
   * - DR-8
     - The d0/d1 order and the 250 MHz boundary are races.
     - high
     - Each DES4 loads on its own 1 GHz edge, q changes on clk250's falling edge.
     - ``des`` 0 errors at three corners; ``lane`` compares in the logic's order with one alignment. The
       cold crossing is DR-18.
   * - DR-9
     - With 3 to 5 beats from sample to PI, a loop that steps every beat dithers over 7 to 9 codes.
     - medium
     - Vote, and step once per window after the stale beats (DR-13).
     - cocotb ``loop_latency``: L = 5 beats from a phase step to the code's move, and the 3 beats still in the
       pipeline are skipped after each move. The locked code spans up to 4 codes at tt (``model``, eight
       starts), against the plan's 2 (``cdr_dither``).
   * - DR-10
     - The margin budget does not close, and d1 is never corrected.
     - medium
     - The margin is written term by term for d0 and d1, with the measured d1 skew.
     - ``model`` prints every term for d0 and d1 with the measured d1 skew (−9 to +1 ps), and the smaller margin:
       at tt from start phase 0, 0.200 UI for d0 and 0.216 UI for d1. ``pi``: clk_i duty within 50 ± 1 % at
       every locked corner (48.84 % at ss, −40 °C, open as ``c2c_duty_cold``). A planted duty skew was not run.
   * - DR-11
     - PI input edges too fast to interpolate at fast.
     - medium
     - Near-sinusoidal PI inputs.
     - ``pi`` and ``pi2``: INL 2.63 / 4.66 / 3.57° with one load, 5.21° at slow with two. ``pi2`` ran at slow only
       (DR-19 asks for three corners).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 22 39

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - DR-12
     - A settled sign-sign level loop walks a few codes, so a "no net drift over 64 beats" test fails 13 to 32 %
       of lock attempts.
     - high
     - Pass when the net change over 64 beats is at most 4 codes and the level never reaches 0 or 127.
     - ``model``: the eight start phases with noise on pass the level search at their first attempt at every
       corner. cocotb ``level_ramping_swing`` fails the level test as it must (with the error slicer's
       instant at the eye centre the level moves 88 to 115 in three windows, each failing its pass test).
   * - DR-13
     - A PI move lands L beats after its votes, so the next window holds stale beats and the code cycles over
       4 codes.
     - medium
     - Discard the votes of the L beats after each move, then sum a few fresh beats.
     - cocotb ``loop_latency`` measures L = 5 on the RTL. ``lock_from_reset`` checks the 2-code budget over the
       1000 cycles after lock and fails on the typical case made on the TIA's extraction (3 codes from start
       phase 24, listed in ``signoff/pending``). ``model``: the locked code spans up to 3 / 3 / 6 codes at tt /
       slow / fast over 2048 beats (worst of eight starts, CI at 1e9a39f), against 2 (``cdr_dither``). The stale votes are gone;
       what is left is the S-curve's width with noise, and three attempts on the loop filter
       (``doc/attempts/cdr_dither.md``) kept none.
   * - DR-14
     - The postcursor puts the sign-sign S-curve's zero 0.11 to 0.18 UI after the eye centre, leaving 0.14 UI of
       margin at fast.
     - high
     - A signed bias register on each window's vote sum, its default set on the model. Built, it could not move
       the zero: the sign-sign S-curve is a step, and a bias moved the lock point only with more dither, so its
       default is 0. The fix kept is ``rx_edly``: the error slicer samples one inverter delay after the data
       slicers, so the loop holds the error samples at the step and d0 and d1 sit that much earlier. On the TIA's
       extraction the inverter was made faster (1.5/12 um, 25 to 28 / 37 to 40 / 46 to 49 ps at fast / tt / slow).
     - ``model`` prints the S-curve zero, the eye centre, the locked code and each margin term at every corner.
       Margin, worst of eight starts: 0.305 / 0.185 / 0.189 UI at tt / slow / fast with the schematic TIA, against
       0.15 (0.200 / 0.285 / 0.143 before ``rx_edly``). On the TIA's extraction slow fell to 0.108 UI with the
       first inverter (45 / 62 / 77 ps). With the faster one, 0.320 / 0.213 / 0.183 UI at tt / slow / fast
       (``model`` bench at each corner, TIA extracted). Six attempts are recorded in
       ``doc/attempts/timing_margin.md``.
   * - DR-15
     - A PI table folded into one period has a 1 ns step, so the model repeats or skips bits where the hardware
       does not.
     - medium
     - Phases carried unwrapped as the running sum of the measured per-code steps.
     - cocotb ``walk_128_codes``: 133 codes each way through the 63 to 0 wrap with no checker error and lock held.
       A model unit test checks that 64 steps add up to one period with no 1 ns step.
   * - DR-16
     - At ss, 1.71 V, −40 °C the S2D's pass gate turns off and the eye at the slicer input closes.
     - high
     - The switch leaves the signal path: ``cal`` steers the input pair's tail between the signal device and a
       copy device.
     - ``frontend`` rows at every corner with ``at = {temp = [-40, 85]}``, driven by the real TIA, met in CI (eye
       width at least 0.75 UI, opening at least 45 mV). ``make crossed-corners`` (TIA
       extracted) reads 0.940 to 0.986 UI and 124.9 mV or more at the four crossings of ``doc/corners.md``. The old S2D
       at ss, −40 °C closes the eye (0.43 kΩ at 1 GHz). The swing and transimpedance rows miss the plan's budgets
       when hot, and are open.
   * - DR-17
     - The TIA's bandwidth was read into 30 fF, not into the S2D that it drives.
     - high
     - The ``tia`` bench loads the TIA with the real S2D; the TIA is retuned with its layout.
     - Locked row ``tia_bandwidth`` on the ``tia`` bench, loaded by the S2D and one LA stage: 2.21 / 1.72 /
       2.86 GHz at tt / slow / fast on the schematic, because the reworked S2D loads the TIA with 14 fF instead of
       45 to 55 fF. On the drawn TIA's capacitance-only extraction the same row reads 2.08 / 1.61 / 2.74 GHz
       (``signoff/tia.toml`` and ``signoff/rx.toml``), and 1.32 GHz at ss, 1.71 V, −40 °C (1.41 on the
       schematic, open as ``tia_cold_bandwidth``).
   * - DR-18
     - The DES4 load strobe's half-cycle setup falls to 110 ps at ss, 1.71 V, −40 °C.
     - medium
     - The ld latch's slave opens on clk1g itself, one stage earlier, and two skewed inverters hold ldf back for
       hold at ff cold; every boundary flop is in the ``des`` summary.
     - Rows ``des_errors`` and ``des_ld_setup`` (at least 130 ps) at every corner at −40 and 85 °C, met in CI at
       1e9a39f: strobe setup 210 ps at worst (slow, −40 °C), worst flop setup 152 ps and hold 164 ps over the six
       runs, 0 errors (``des``, schematic).
   * - DR-19
     - The clock benches carry lighter loads than the lane, and the buffer swing at slow with two PI loads is
       296 mVppd.
     - low
     - Benches carry the measured clock-input loads and wires; the buffer's tails went from 12 to 14 units.
     - ``clockloads`` measures each clock input's charge (slicer 34.2 fF, DES4 6.5, DIV2 3.2, ``rx_edly``
       15.7 at tt); pi, pi2 and pistep carry those loads and 40 fF of wire a lane. Row ``pi2_buffer_swing``
       (at least 300 mVppd, two interpolators) at every corner: 364 / 327 / 390 mVppd at tt / slow / fast
       (``pi2``, schematic, CI at 1e9a39f). The model's PI table carries the lane's clock loads as the same
       measured charges.

Third review
------------

The third round read the trained lane against its logic and model. DR-20 and DR-25 are fixed in ``rx_core``;
DR-24 (the front end at 15 µApp and the post-amplifier's gain when hot) is fixed in ``rx_la_stage``. DR-21 to DR-23
(the DCOC's settling during calibration, the dither term at BER 1e-12 and the settled offset) are fixed with DR-54
and DR-57 and are in "Calibration and the model's estimates" below. Figures are from the ``logic`` bench
(cocotb on Icarus against the typical model case ``tests/cases/model_tt.json``) on the pipelined RTL.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 22 39

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - DR-20
     - Once trained, random traffic makes the PRBS7 checker lose sync, and the sequencer times out in sync,
       retries three times and stops with the CDR off.
     - high
     - The checker's sync gates only the first ``locked`` after reset or ``restart``. In service ``locked``
       falls, and training restarts from the level search with the PI where it is, only on a loss of signal
       (the level window's counts of d0 = 1 and d0 = 0 samples above the level, or the level at an end) or a
       loss of lock (``lol_windows`` windows in a row whose net move exceeds ``lol_net`` codes). Control bit 3
       (PRBS test mode) makes the checker's loss of sync count too. Definitions and reasons in the interfaces
       description, "Service".
     - cocotb ``service_random_traffic``: 100 µs of fixed-seed random traffic after lock with the data phase
       drifting 8 codes, ``locked`` held, no retry or restart, the code moved 8 → 17, 0 errors in 199 872 bits
       of the recovered words. ``loss_of_signal``: with the swing at zero ``locked`` falls after 0.36 µs (test
       limit 1 µs); 60 µs dark without a stop or a retry; the light's return retrains (level, acquire, track,
       locked) in 0.84 µs and the lane stays locked. ``loss_of_lock``: with ``lol_net`` = 0 a drift trips it
       after 1.22 µs, and the lane relocks in 2.18 µs. ``prbs_test_lock_falls_with_sync``: in PRBS test mode
       the checker's loss of sync drops ``locked``. All pass.
   * - DR-24
     - The 15 µApp budget was read only at 100 µApp, and each LA stage's gain fell when hot and at the low
       resistor corner, because its replica held only the limited swing (I·R), so the gain followed gm/Id.
       ``frontend`` read 251 mVppd and 2.93 kΩ at tt 85 °C, and 179 mVppd and 1.92 kΩ at fast 85 °C.
     - high
     - Each stage has a narrow and a wide pair on one load. The swing loop holds the sum of their tails times R,
       and a gain loop moves current into the wide pair until a half-size replica's step equals a reference
       (12/18 of its input step, plus a share that doesn't follow the resistor corner). ``frontend`` also runs
       15 µApp (extinction ratio 11, its own operating point and eye centre). The plan's 0.25 UI margin budget is
       listed while it misses.
     - ``frontend`` at tt, slow and fast at −40 and 85 °C (``signoff sim``, TIA extracted, commit ac7ed19):
       320 to 356 mVppd at the slicer input, 4.76 to 6.67 kΩ, 68.6 to 99.0 mVppd at 15 µApp (row
       ``frontend_swing_15``), at most 3.29 mV with cal = 1. The limited swing reads 458 / 496 / 481 mVppd
       at fast / slow / tt (``la``). Mismatch and the attempts before it are in ``doc/attempts/la_gain.md``.
   * - DR-25
     - A register override stops training: an overridden trim fails its calibration, and with the PI
       overridden the window statistics add unapplied steps, so acquisition times out.
     - medium
     - An overridden trim passes its calibration at once (with both overridden the cal state ends at once);
       with the PI overridden every decision counts as no step, so training goes on around the held code.
     - cocotb ``override_trims``: with ``trim_d0`` overridden training locks after 4.17 µs; with both trims
       overridden the cal state lasts 3 cycles and the lane locks after 1.55 µs. ``override_pi``: with the PI
       held on an open eye training locks there, and held at the crossing it ends stopped with sync as the failed
       state. Both pass.

Fifth review
------------

The fifth round read the logic at 250 MHz, the lane in service and the cost of CI. DR-31, DR-32 and DR-34
to DR-38 are fixed here, and DR-33's budget is listed. The round's other findings are open and are the next work on the logic and the
model. The results of DR-34 to DR-38 come from the logic bench on 4b2f182 (typical model case), and each of
their tests fails on the RTL of 3a7e8e3 with the failing case given.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 22 39

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - DR-31
     - The flow's detailed routing spends half its time on its last 38 violations, on CI's critical path: in
       the clean-clone CI run of e5d6c54 eight passes took the violations from 4258 to 38 in about 9 minutes,
       and two "stubborn tiles" passes took about 10 more. The flow's rows were last in the locked limits file,
       so the bench started 7 minutes in.
     - medium
     - The locked file lists the logic's and the flow's rows first. Every region of the last violations held an
       ``a222oi_1`` (six li1 inputs about 0.48 µm apart) in the CDR window's select rows: that cell is left out,
       every cell has one site of padding in global and detailed placement, and global routing gives met1 60 %
       of its tracks (design notes, Logic layout). The level search reads its own copy of the sequencer's
       integral flag, which the padding's placement made its worst path. No rule or check was eased.
     - ``flow`` on a clean clone of 823b5e1 (four threads, routed netlist): detailed routing passes
       2343, 686, 575, 35, 0 violations, then 15, 10, 7, 0 after the antenna repair, with no stubborn-tiles
       pass; setup +0.0283 ns and hold +0.1073 ns at the worse library corner, DRC 0, LVS 0. The CI run of
       58b4295 (clean clone, empty HOME, 8 cores) gave the same passes and figures, its detailed routing took
       4.6 minutes and the flow bench 16.1, and the whole run 23.2 minutes (``doc/ci.md``). Sixteen other placements and routings are in
       ``doc/attempts/flow_setup_slack.md``, fifth round.
   * - DR-32
     - The pipelining narrowed the loop's frequency range: on the typical model ±200 ppm between the data and the
       bench clock tracked, but at +300 ppm (start phase 8) and −300 ppm (start 40) the checker counted errors
       after lock, and at −300 ppm in service the lane lost lock and retrained. The integral path's count stopped
       at 31 over a drift of 512, about 0.06 code a decision against the quarter that 300 ppm takes.
     - high
     - The lane model has a ``ppm`` option. The integral path's count reaches ±248 (0.48 code a decision) and
       runs from acquisition, with large steps on runs of decisions (8 acquiring, 4 tracking) and the pull-in kept
       out of it; the acquire and track tests count the proportional steps only (``doc/interfaces.md``, Integral
       path; four attempts in ``doc/attempts/cdr_frequency_range.md``). No limit or test was eased.
     - cocotb ``frequency_offset_faster`` (+300 ppm, start 8) and ``frequency_offset_slower`` (−300 ppm, start 40)
       on the typical case: no checker error in 16 384 bits after lock, ``locked`` held and 0 word errors in
       39 872 bits of random traffic; both fail on the previous RTL. ``make frequency-range`` on the parameters of
       the CI run at 32c74f9: +300 / −300 ppm at tt, +300 / −400 at slow, +400 / −400 at fast (``doc/sweeps.md``).
       The ``model`` bench's training at 0 ppm on the same parameters, eight starts: lock 5.10 / 4.41 / 4.79 µs,
       locked code 5 / 4 / 4 codes peak to peak, every lock time as before; worst margin 0.3144 / 0.2209 / 0.1631 UI
       against 0.3127 / 0.2211 / 0.1635 before. ``logic``: 0 failures in 21 tests, ``dither_in_lock`` 4 codes
       (3 before). ``flow``: setup +0.0185 ns at slow after routing, DRC 0, LVS 0.
   * - DR-33
     - The logic met setup by less than its placement noise, and the plan's slack budget was not listed: +0.053 ns
       at slow after routing against the plan's 0.3 ns, while small RTL changes moved the slack by tenths of a
       nanosecond.
     - medium
     - The budget is listed in ``signoff/pending`` (``logic_setup_slack``) while it reads short. The RTL of DR-32
       and DR-34 to DR-38 went through ten flow runs (``doc/attempts/flow_setup_slack.md``, sixth round); the
       paths that failed were moved (the calibration's trial, the checker's error count, the level's mode select),
       which took about 1400 µm² out. No logic was removed for size beyond that. The loop of DR-49 to DR-60
       missed setup in ten runs of the seventh round; in the eighth the gear's second set of window compares
       gave way to a running sum (the same decisions), and the registers read in a known cycle became plain
       flip-flops.
     - ``flow/run.py`` on 835dd01: setup +0.0571 ns and hold +0.101 ns at the worse library, DRC 0, LVS 0,
       69 697 µm², 42.5 mW, no stubborn-tiles pass; −0.144 to +0.057 ns across the runs of this round.
       ``flow/run.py`` on 3a40a07 (the loop of DR-49 to DR-60): setup +0.0081 ns, hold +0.107 ns, DRC 0, LVS 0,
       88 320 µm², 50.1 mW; −0.41 to +0.008 ns across the runs of the eighth round.
   * - DR-34
     - A sustained 0101 fill in service reads as loss of signal. Typical model, seed 5, start phase 24, locked on
       the PRBS7, then ``[0, 1]`` repeated with every d0 sample a zero: no d0 = 1 sample lies above the level,
       ``locked`` falls at cycle 1413 and the sequencer goes round level, acquire and track 37 times while the
       fill lasts.
     - high
     - The level window is empty only when at least 8 of its beats hold a d0 = 1 sample under the level and at
       most ``los_ones`` hold one above it, so a fill with no d0 ones is a signal. The level and the CDR hold
       while the fill gives them no votes (interfaces description, "Service").
     - cocotb ``service_alternating_fills``: 20 µs of ``[0, 1]`` and 20 µs of ``[1, 0]``, each followed by 4 µs
       of random traffic, hold ``locked`` with no state change, and the traffic has 0 errors in 7872 bits after
       each. ``loss_of_signal`` still trips (0.36 µs). Passes. Open, in the CDR: its integral path keeps
       stepping during a fill, and the code walked 10 codes in the ``[0, 1]`` fill and 32 in the ``[1, 0]`` fill.
   * - DR-35
     - A stale "level at an end" fails the level search just after it is entered. Training stopped in level with
       ``lev_e`` at 127, offset removed, ``restart``: the level search fails two cycles after entry and the PI
       walks 16 codes from 48. In service, ``lev_e_set`` = 127 with ``override`` 0x08 then 0x00: after the
       correct loss of signal, the same failure jumps the PI 16 codes from 8.
     - medium
     - The level clears its end flag on the cycle after a reseed, and the sequencer does not read it during the
       reseed.
     - cocotb ``restart_after_stop_in_level``: the restart calibrates and locks with no retry and the PI
       unmoved. ``level_override_at_end_in_service``: locked, level, acquire, track, locked, with no retry, the
       PI unmoved in level and ``restarts`` = 1. Both pass.
   * - DR-36
     - Clearing PRBS test mode while the sequencer waits in sync does not return the lane to service. Seed 5,
       random traffic, ``control`` = 0x08 then 0x00 100 cycles later: the sync time-out, a retry and a 16-code
       jump follow, and the lane locks 556 cycles after the write.
     - medium
     - In service and outside PRBS test mode the sync state passes without the checker.
     - cocotb ``prbs_test_cleared_in_sync``: ``locked`` returns 6 cycles after the write, with no retry and the
       PI unmoved. Passes.
   * - DR-37
     - A ``restart`` one cycle before a calibration ends takes the old search's pass. Seed 3, ``restart`` at the
       cycle that re-enters cal on the edge of the old search's done: cal lasts 2 cycles, and the new search runs
       on live data through level and acquire, so the lane locks with ``trim_d1`` at 99 against 64 to 67.
     - medium
     - The sequencer ignores ``cal_done`` in the cycle of ``cal_start``, so it takes only the done of the search
       that the present cal state started.
     - cocotb ``restart_at_end_of_cal``: ``restart`` at each of 12 cycles around the end of a 633-cycle
       calibration, one calibration after another, meets the old done once and gives a whole calibration with
       ``cal`` = 1 every time. The last one ends within one code of the first and holds. Passes.
   * - DR-38
     - Releasing a trim override leaves a meaningless code. Seed 3, ``trim_d0_set`` = 20 held through training,
       then released in service: ``trim_d0`` jumps 20 → 127 and ``flags`` still says that d0 passed.
     - medium
     - The held code replaces the search's result while the override is on, so the slicer keeps it on release.
       ``flags`` bits 6 and 7 say that a trim was held, until a calibration searches it again.
     - cocotb ``override_trim_release``: on release of either trim the code stays at 20 and ``flags`` stays at
       0x43 (d0) or 0x83 (d1). A ``restart`` then calibrates it to 64 and clears the held bit. Passes.

Seventh and eighth reviews
--------------------------

The seventh round ran the loop of DR-32 and DR-34 to DR-38 at limits and traffic patterns, and the eighth fixed its
rules for lock, holdover and evidence (the plan's §5, "Lock, holdover and evidence"). The loop was split by
function (``rx_cdr_votes``, ``rx_cdr_filter``, ``rx_cdr_coast``, ``rx_pi_walker``, ``rx_cdr_stats`` under
``rx_cdr``) while it changed. The results below are the ``logic`` bench on 4c87380 (three Icarus simulations, the
typical, slow and fast model cases) and eight trainings a corner on the ``model`` bench's own parameters at
4c87380 (``train.py`` and ``model.report`` as the bench runs them). Where the loop departs from the plan's rules it
is said in the row, and the attempts are in ``doc/attempts/loop_holdover.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 22 39

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - DR-49
     - ``locked`` rose before the count held the offset: at −300 ppm from start 24 on the typical model, 4 checker
       errors after lock; on the fast model two of three starts counted errors.
     - high
     - While the loop lags, every decision moves the count a whole step by the side its vote sum leans. The lag
       needs the last 16 decisions' steps to net two codes or more and those of the 16 before them too (one set
       took a pull-in after a fill for a rate). ``track`` passes after a streak of windows with evidence spanning
       200 beats, each netting at most 2 codes and at most 3 over the streak.
     - ``frequency_offset_tt``, ``_slow``, ``_fast``: ±300 ppm from starts 8, 24, 40 and 56 on each case, 24
       trainings: lock in 4.8 to 11.0 µs and 0 checker errors in 16 384 bits counted from the record where
       ``locked`` rises, in every run. Passes.
   * - DR-50
     - The holdover through a fill coasted on the count of the moment: at +300 ppm the fills walked 4 and 11 UI
       and slipped the traffic by whole bits.
     - high
     - In holdover the window stands still and the code coasts on a rate per beat (``rx_cdr_coast``), a copy of
       the count's sum over 128 beats, seeded at the tracking pass and reloaded in service.
     - ``service_alternating_fills`` at 0 ppm: 20 µs of [0, 1] and of [1, 0] from 300 beats after lock walk 3.6
       and 4.9 codes, ``locked`` held, the fill and the traffic after it received where they were. Passes. At
       ±300 ppm (``_faster``, ``_slower``) the copy is as far off the rate as the count at lock, up to 12 %, and a
       20 µs fill needs 1.6 %: the sample reaches the eye's edge after about 1500 beats and ``locked`` falls.
       Fails, listed in ``signoff/pending``.
   * - DR-51
     - A retraining in service passed level, acquire and track with no vote and claimed ``locked`` blind.
     - high
     - One phase-evidence signal decides whether a window may pass or time out: a level, acquire or track window
       without it neither passes nor times out.
     - ``relock_only_with_phase`` at +300 ppm: after 10 µs dark, 10 µs of [0, 1], [1, 0] or 1100 give no
       ``locked``, no state change and no retry while they last; then the lane relocks within 20 µs with no checker
       error. Passes.
   * - DR-52
     - A period-4 pattern held ``locked`` while the sample wandered 0.6 UI with bit errors.
     - high
     - Votes of one kind are no evidence, so 1100 puts the loop in holdover with the level.
     - ``service_period_four_patterns``: 40 µs of 1100 and of 0011 in service at 0 ppm walk 26.3 and 16.5 codes
       with bit errors, and ``locked`` falls on 0011 (logic bench at 3da7025). Fails, listed in
       ``signoff/pending``.
   * - DR-53
     - The RTL's checks printed ``ERROR`` and passed; the fill test did not judge walk or stream position; the
       frequency tests ran two starts.
     - high
     - Each module with checks counts them in ``sim_errors``, and the harness fails the test in which the count
       rose. The fill tests align the stream once and judge the walk against the data's phase. Four starts in CI,
       eight in ``make frequency-range``.
     - The planted fault ``integral_lag_step`` (a lagging decision moves the count by 2) fails the logic bench
       through the plain form's check (``faults`` in CI). A scratch test forcing the count after lock logged 329
       ``ERROR`` lines and failed. ``make frequency-range`` was not run for this review.
   * - DR-56
     - Learning from every decision would make the count noisy and cost margin.
     - medium
     - Whole steps only while the loop lags; otherwise a stepping decision moves the count 1/2 and one inside the
       dead zone leaves it. The plan's fraction below the dead zone (1/8, and 1/32 tried) settles the count where
       the decisions lean equally both ways, not where the steps net zero, and cost 0.022 UI at fast.
     - Count at 0 ppm, tt, eight starts, 20 000 beats after lock (``benches/frequency_range.py --count-spread``):
       0.56 rms, largest peak to peak 4, the code 0.81 rms and 6 peak to peak, against 2.95, 22, 1.04 and 7 on
       ef9195f. Worst-of-eight margin: 0.319 / 0.256 / 0.224 UI at tt / slow / fast against 0.258 / 0.257 / 0.223
       before; slow reads 0.0015 UI lower.
   * - DR-58
     - An evidence test on one window calls half of PRBS7 phase-free, and one-kind votes counted as evidence.
     - high
     - Evidence is votes of both kinds within the last 32 beats, one signal for holdover, the windows and the
       streak.
     - Every frequency test counts 0 cycles of holdover on PRBS7 and random traffic; ``service_random_traffic``
       (100 µs of random traffic) shows none. ``loop_flags_in_service`` reads evidence and holdover back. Passes.
   * - DR-59
     - The holdover copy was wrong at lock, stale after a relock or a frequency step, and per decision.
     - high
     - A rate per beat, seeded at each tracking pass, reloaded when a block leaves it by more than 32 (of 65 536 a
       code), frozen in holdover and under a PI override; a holdover longer than ``holdover_limit`` drops
       ``locked``.
     - ``holdover_limit_drops_lock``: with the limit at 2 µs a 10 µs fill drops ``locked`` and the lane relocks
       on PRBS7. Passes. ``service_fill_after_frequency_step`` (+300 to −300 ppm, then a fill 40 µs later):
       with the dead zone off while a locked loop lags, the loop relearns the count (−124 to +117 within about
       4 800 beats, slipping 3 bits on the way, ``locked`` held) and the fill walks 4.8 codes with no bit error
       and no slip after it (logic bench on the typical case, RTL of this change). Passes. Before it the loop
       slipped bit after bit and the words aligned with the traffic nowhere 40 µs after the step. The fills at
       ±300 ppm right after lock still fail, listed.
   * - DR-60
     - The held level with the old loss-of-signal test dropped ``locked`` on a 1010 fill.
     - medium
     - Without evidence the level stands still and a window that held gives no "empty" verdict; the zeros-above
       test and the level at an end still trip a dark lane.
     - ``service_alternating_fills`` (0 ppm) holds ``locked`` through [1, 0] and [0, 1]; ``loss_of_signal`` still
       drops it 0.36 µs after the light goes off. Pass.

Calibration and the model's estimates
-------------------------------------

DR-21 to DR-23 of the third round, DR-54 of the seventh and DR-57 of the eighth made the lock time, margin and
sensitivity kinder than the lane. They are fixed together: the DCOC has a fast-settle mode, the sequencer waits for
it after each change of ``cal``, and the model carries the S2D's pair step, a first-order DCOC, drawn slicer offsets,
the settled offset and the loop's stationary dither. Model figures are the ``model`` bench
(``signoff sim signoff/rx.toml model --corner tt,slow,fast``, schematic netlists with the TIA extracted, commit
0e6725a); before this work the same bench gave lock 4.96 / 5.84 / 5.28 µs and margin 0.318 / 0.253 / 0.224 UI at
tt / slow / fast (CI run of 0986c7d).

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 22 39

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - DR-21
     - Offset calibration measured while the DCOC was still settling from the S2D's pair swap, so the trims nulled
       part of the step instead of its settled seventh.
     - high
     - ``rx_dcoc`` gains a ``fast`` pin: a 275 kΩ shunt across each 2.2 MΩ sense resistor and a 23 kΩ zero
       resistor in series with each sense capacitor, shorted in normal mode. The sequencer raises ``dcoc_fast``
       and waits ``dcoc_wait`` × 64 cycles (default 6, 1.54 µs) after ``cal`` rises and again after it falls. The
       model switches the path offset between the drawn signal-pair and copy-pair offsets and runs a first-order
       DCOC with the corner's measured time constants.
     - ``dcoc`` at tt, slow and fast, −40 and 85 °C (schematic, branch dcoc at f61abbf): normal mode settles the
       15.9 mV step to 0.5 mV in up to 7.25 µs (slow, 85 °C), fast mode in 0.79 to 0.94 µs (rows
       ``dcoc_fast_settle_rise`` and ``_fall``, at most 2 µs), release kick at most 0.21 mV, damping at least
       0.43. cocotb ``dcoc_waits`` and ``residual_after_training``: on a 20 mV test step the residual is 3.06 mV
       against the bound of k·step plus two trim steps (4.66 mV); with ``dcoc_wait`` = 0 the first search leaves
       18.1 mV. ``model`` bench: the largest residual at a data slicer after training is 1.96 / 2.42 / 0.98 mV
       for drawn pair steps of +12.8 / −6.7 / +9.2 mV. All pass.
   * - DR-22
     - The margin's dither term came from a 2048-beat histogram, which cannot see the codes that set BER 1e-12.
     - high
     - ``model/loop.py`` builds the loop's Markov chain (code, integral count, drift register in eight bins, the
       walker's cycles and stale beats, dead zone, bias) from the corner's noisy S-curve and solves for its
       stationary distribution; ``timing_margin`` weights each code by it, and the RTL histogram's margin is
       printed beside it.
     - ``model`` bench: margin 0.276 / 0.228 / 0.203 UI with the stationary dither (11 / 10 / 12 codes above a
       share of 1e-12), against 0.294 / 0.270 / 0.212 UI from the worst of eight 2048-beat histograms. The chain's
       mean code, code rms and count rms agree with 262 144 to 524 288 beats of the RTL at each corner (model
       description, "Stationary dither"). Unit test: a two-code chain gives its closed-form shares and the margin
       of those shares. Pass.
   * - DR-23
     - The model added the chain's start-up offset (3.2 mV at the S2D output) at every swing.
     - medium
     - The settled model has no offset at the S2D output; the offsets at the slicers are the drawn ones with the
       DCOC's residual of the path offset, and calibration's residual after training. The fitted start-up offset
       serves only the comparison with the short transistor run.
     - Unit test: on a flat eye 3 mV of offset moves the sensitivity by the closed-form amount. On the typical case
       of 0986c7d the best-phase sensitivity moves from 14.2 to 11.3 µApp.
   * - DR-54
     - The sensitivity was taken at the best phase with no dither, not where the loop samples.
     - high
     - ``sensitivity_uapp`` is the smallest swing at which the lane reaches 1e-12 at the loop's own lock point at
       that swing, with the stationary dither and the residual offsets that training left; the best-phase figure is
       ``sensitivity_best_phase_uapp``.
     - ``model`` bench: 12.4 / 14.5 / 12.4 µApp at the lock point against 11.3 / 11.6 / 11.6 µApp at the best
       phase. cocotb ``ber_at_lock_point``: at 5.64 µApp, where the estimate is about 2e-4, 23 checker errors in
       65 536 bits after lock (3.5e-4) against the estimate of 2.6e-4 at the lock point taken (typical case,
       start 0). Passes.
   * - DR-57
     - Lock from reset could not hold 20 µs with two DCOC waits at the normal mode's 6.5 µs.
     - high
     - The fast mode during each wait; ``train.py`` prints the lock time term by term and the ``model`` bench
       prints the worst start's terms.
     - ``model`` bench, worst of eight starts: 8.62 / 7.96 / 8.51 µs. At tt the terms are 1.56 µs first wait,
       2.53 µs search, 1.55 µs second wait, 0.79 µs level, 0.40 µs acquire, 1.78 µs track and 0.01 µs sync.
       The search reads 2.53 µs against the plan's 1.9 µs (nine trials of 69 beats), which the plan's 15 µs
       still holds. Row ``lock_time`` met.

Cases from the reading against the specification
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 34 7 41

   * - Case
     - Failing case
     - Severity
     - Fix, test and result
   * - Offset calibration window
     - With about 1 mV rms at the slicer, an offset between two trim codes gives 177 or 79 ones in 256 at the two
       nearest codes, so a one-code pass test fails good parts.
     - high
     - ``rx_offset_cal`` passes when the majority is ones at the code − 4 and zeros at the code + 4, never at 0 or
       127. cocotb ``offset_half_step`` (1 mV rms of noise) passes at the first attempt, and
       ``offset_beyond_trim`` fails as it must.
   * - Retry jump of 16 codes
     - A retry that loads code 24 from code 8 flips ``pol_i`` at weight 8 and gives DIV4 an extra edge.
     - high
     - Every code change walks one code a clk250 cycle, each polarity flipped in an update of its own. cocotb
       ``pi_walk_one_wire`` (a register override) and ``forced_first_failure`` (a retry) pass, with the harness
       failing any update that moves two wires; ``pistep`` walks every boundary on transistors.
   * - Divider reset
     - A divider reset tied to ``rst_n`` stops clk250 while the logic waits for it to reset.
     - high
     - The divider's ``rst`` is the lane's power-on pulse, and ``rx_core`` resets asynchronously and releases
       through two flops on clk250. cocotb ``reset_with_clock_stopped`` holds clk250 still while ``rst_n`` is low
       and fails on any X or Z output. It passes.
   * - Error DAC reach
     - At the LA's common mode the trim DACs gave two thirds of their steps; at fast the level neared code 127.
     - high
     - DAC common mode at the LA's: ``slicerdac`` rows met (±66 / ±344 mV at worst);
       ``error_offset_fast_30mv`` passes.
