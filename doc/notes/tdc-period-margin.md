# TDC period readings at the ends of the word

## 1. Failure

With the step resistor moved to the slow inverter's input (0.6 um) and the
offsets left as they were, the sel 2 reading saturated at 40 at ss_hot and
read 39 at tt, so P would have been clipped. Shortening the stop-side delay to
8.5 um a resistor and the matched delay to 1.5 um (step resistor 0.65 um)
overshot, and the sel 3 reading fell to 0 at ff_cold. Both come from a
five-cycle scratch deck (build/tdc/gen/runs/v0-CORNER and v1-CORNER,
schematic).

| Netlist | Corner | zero | sel 2 | sel 3 |
|---|---|---|---|---|
| resistor 0.6 um, offsets unchanged | ss_hot | 21 | 40 | 16 |
| resistor 0.6 um, offsets unchanged | ff_cold | 21 | 37 | 7 |
| resistor 0.65 um, 8.5 and 1.5 um | ss_hot | 17 | 30 | 6 |
| resistor 0.65 um, 8.5 and 1.5 um | ff_cold | 18 | 27 | 0 |

## 2. Cause

FBR2 arrives 250 ps after FBR, so sel 3 reads 250 ps / step codes below
sel 2, and sel 2 must sit near the top of the word. The window for sel 2 is
from P + 3 to 37. At a small step P is large and the window narrow: at 8 ps,
P is 31 and sel 2 must read 34 to 37. The stop-side delay also spreads more
over the corners than the step, so sel 2 reads 2 to 3 codes higher at ss_hot
than at ff_cold.

## 3. Fix

The step was raised (resistor 0.73 um), which brings P at ff_cold to 28, and
the stop-side and matched delays were set to 11.5 and 3 um. The tdc bench
prints both readings and their least distance from an end
(period_end_margin_lsb), which is 7, 5, 5 steps at tt, ss_hot and
ff_cold.
