# Loop bench: a zero crossing misread just after a window's start

## 1. Failure

The first check of the search deck against the light deck at tt (bias 0,
res 605, band 35) read the search deck's frequency 7 MHz apart in two
consecutive 3 ns windows, where the tank's period varied by under 0.1 ps
from cycle to cycle. The first window's first two rising crossings lay
257.35 ps apart against 253.0 ps for every other pair.

## 2. Cause

`meas tran ... when v=0 rise=1 from=T` misplaces a crossing that lies in the
first steps after T. In the check run (20 ps step) the samples sat at
37.9939, 38.0139 and 38.0339 ns, the crossing at 38.01512 ns, and meas with
`from=38n` returned 38.01073 ns. A sine at 3.95 GHz with its crossing 12 ps
after `from=5n` read 2.6 ps early, and one 3 ps after it was skipped. The
search's last reading and the light deck's frequency windows take their
first crossing the same way, so any of them can carry this error, which
grows with the step.

## 3. Fix

The amplitude readings (`crossing_lines` in `osarq/loopbench.py`) take the
second and third crossings after the window's start and the second after
the start of the last 2.5 periods, so no crossing is read in the first
period after a `from`. A test places a crossing 3 ps and 12 ps after the
window's start. The frequency windows of the light-deck runs (`dco_frequencies`)
still take their first crossing after the guard and were not changed here.
