# Band search: decisions biased by the divider restart

## What failed

The first band search restarted the divider at each trial's codes and
compared the count at the second conversion with the count 64 cycles later.
In the logic bench (`make rtl`, cocotb cases band_sweep, nearer_band and
lock_ss_hot, around the plant model) 12 of 18 band positions in 0.5 MHz steps
ended more than half a band plus 10 % of mid-scale from the lock code. With
the last two bands 11.2 MHz slow and 1.3 MHz fast the search kept band 42
instead of 41. At ss_hot it kept band 40, 57.6 MHz slow, and acquisition
timed out into cal_fail.

## Cause

After a restart FB lands 0.5 to 2 ns behind REF, beyond the late end of the
TDC span (about 0.2 ns). A band within about 13 MHz of the target stays
saturated late for the whole window, and equal late readings counted as
slow, so the search leaned toward the faster band. A slow band's phase also
slips a cycle of the PFD and comes back into the span at the zero, and that
re-entry read as a falling count, so a slow band was called fast.

## Fix

Each trial first pulls the phase into the span with faster codes (the next
band up, fine code 1023), then restores its own codes and measures the
drift. The first exit from the span after the restore decides, and the drift
between the two readings decides only when the phase stays inside. After
the six decisions the amplitude is calibrated at the lower band of the last
pair, and that band is tried again with the fine code raised by half a band
(band_half, 187 codes) at those codes. The rules are in the register
description, section 5.

## Run

`bash tests/rtl/run.sh` on the fixed logic: band_sweep 0 misses (worst lock
code 194.6 codes from mid-scale against 250.6), nearer_band band 41, band_ends
bands 0 and 63, lock at every corner, failures = 0.
