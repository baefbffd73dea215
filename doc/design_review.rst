Second review of the plan
=========================

A second reading of the plan and the specification found three cases. Each holds for the plan as written. None
is in a built part yet, because the logic comes with the next piece of work, so each rule below goes into that
part's description and each case stands on ``signoff/pending`` until a test shows it fixed. The first review's
findings (DR-1 to DR-11) and the runs that cover them are tabled in ``doc/design-notes.md``.

.. list-table::
   :header-rows: 1
   :widths: 22 40 8 30

   * - Case
     - Failing case
     - Severity
     - Fix, and the test that will cover it
   * - Offset calibration pass window narrower than a trim step
     - With the TIA noise filtered out by ``cal = 1``, about 1 mV rms reaches the slicer. A slicer offset that
       falls between two codes (20.5 mV with a 1 mV step) gives about 177 or 79 ones in 256 at the two nearest
       codes, both outside 96 to 160. ``cal_fail`` is set on every retry and the lane never locks, although the
       residual is far below the 12 mV limit. Quieter parts fail more often.
     - high
     - ``rx_offset_cal`` passes when the majority is ones a few codes to one side of the final code and zeros a
       few codes to the other, the final code is not at a range end, and the residual stays within 12 mV. A
       cocotb case with a half-step offset and 1 mV rms of noise must pass; the +80 mV case must still fail.
       Pending as ``review_offset_cal_window``.
   * - The retry jump of 16 PI codes can double-clock the logic's clock
     - At code 8 (I = +8, Q = +8) a retry loads code 24 (I = −8, Q = +8), so ``pol_i`` flips at weight 8. The new
       phase rises 250 ps after the old one; a flip between the two edges gives DIV4 an extra edge and one
       clk250 cycle of about 3.25 ns in logic timed for 4 ns.
     - high
     - Every PI code change, a retry or a register override included, walks one code a clk250 cycle, and a
       polarity flips only in an update of its own at its side's zero weight (``doc/interfaces.md``). The
       transistor bench ``pistep`` simulates such a walk across every quadrant boundary with ±30 ps of skew
       between the wires; an RTL assertion that one wire toggles per update comes with the logic. Pending as
       ``review_pi_walk``.
   * - Resetting the divider can stop the clock that the logic needs for its own reset
     - If the divider's ``rst`` is tied to the inverse of ``rst_n`` and ``rx_core`` resets synchronously on
       clk250, clk250 has no edges while reset is held, and the first edge after release already sees reset
       gone, so no register is initialised.
     - high
     - The divider's ``rst`` is the lane port ``rst``, a power-on pulse of the clock path that is never driven
       from ``rst_n`` (the lane bench pulses it for the first 2 ns). ``rx_core`` resets asynchronously and
       releases through a two-stage synchroniser on clk250. A reset test with clk250 stopped while reset is
       asserted comes with the logic. Pending as ``review_reset_sync``.
