# TDC: step too small for one period at ff, 125 C and 1.14 V

## 1. Failure

At the fast-and-hot crossing at low supply (ff, 1.14 V, 125 C, passives bcs)
the tdc testbench gave a mean step of 6.40 ps against 9.07 to 10.36 ps at the
corners. Forty stages then span about 250 ps, one DCO period, and the fine
sweep did not reach both ends of the word, so span_ps was not printed and the
row tdc_span was not measured. The period reading at tdc_sel 3 was 0, so the
row tdc_period_margin read 0 steps against at least 3, and P read 35 steps
with one of its two readings saturated. The step row (under 12 ps), the lock
bin (12 ps), the bubble counts (0) and the read errors (0) were met.

## 2. Cause

The step is set by the rhigh resistor at the input of each slow-line
inverter. Its negative temperature coefficient was chosen so that, with the
resistor corner paired as in the specification's corners (wcs with 125 C,
bcs with -40 C), the two effects cancel. At this crossing the bcs resistor
is low and the hot temperature lowers it further, and the fast process
speeds up the inverter that the resistor drives, so all three shrink the
step. The other way round, at ss with -40 C and wcs, all three lengthen it:
16.27 ps there, over the 12 ps of tdc_step (note on the TDC at ss and
-40 C).

## 3. Fix

None yet. The step must stay under 12 ps at ss_cold and give at least 250 ps
of span with 3 steps of margin at ff_hot_low. Either a step whose resistor
tracks the inverter delay rather than the corner pairing, or more stages,
is needed.

## 4. Run

`make crossing/tdc/ff_hot_low` (schematic, run folder
build/crossings/tdc-ff_hot_low, 737.2 s of CPU).
