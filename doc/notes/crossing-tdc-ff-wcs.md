# TDC: lock bin at ff with wcs passives

## 1. Failure

At the crossing of ff transistors with wcs passives (1.2 V, 27 C) the tdc
testbench gave a widest code bin of 18 ps across the lock point, against the
16 ps of the row tdc_lock_bin, with a mean step of 11.65 ps and one reversal
in the 2 ps sweep. The fine sweep did not reach both ends of the word, so
span_ps was not printed and the row tdc_span was not measured. The step
(under 12 ps), the period margin (7 steps) and the bubble count (0) were met.

## 2. Cause

The step is the largest of any run (11.65 ps against 9.07 to 10.36 ps at the
corners), because the wcs rhigh resistor at each slow-line inverter is high
at 27 C and the fast process does not offset it. A bin of paired codes is
about two steps wide, so 18 ps follows from the step. The sweep range of the
testbench was set for the corner steps and does not reach the top of the
word with this step, which is the likely reason that no span was printed
(not confirmed). The reversal was not examined.

## 3. Fix

None yet. It has the same root as the step at ff_hot_low (note on the TDC
step at ff_hot_low): the step follows the resistor corner, which the
specification's corners pair with temperature and the crossings do not.

## 4. Run

`make crossing/tdc/ff_wcs` (schematic, run folder build/crossings/tdc-ff_wcs,
590.0 s of CPU).
