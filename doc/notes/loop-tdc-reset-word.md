# Closed loop: the TDC register's reset word enters the loop filter

## 1. Failure

The transistor run at tt with the final loop bench (band 32, fine 339,
bias 0, res 595, presets from the whole deck, REF from 47.22 ns) logged a
count of 40 at the first two CKR edges (48.48 and 56.47 ns). The fine code
went from 339 to 488 at the first edge and to 190 after the count fell to 0,
so the run did not start in lock and the DCO ran away from REF.

## 2. Cause

A count of 40 is the output register's all-ones word, held until the TDC
completes its first conversion. The loop is enabled from the first CKR edge,
so the filter takes that word as an error at its clamp (half a DCO period)
and the proportional path alone moves the fine code by about 150 codes,
about 4 MHz. The readings then saturate the other way.

## 3. Fix

Open. The loop must be closed only once the TDC holds a real conversion: the
sequencer enables it after the zero and period readings, and the loop deck's
wrapper must likewise enable it after the first conversions, or the decoder
must ignore the all-ones word after a reset. The DCO itself started and ran
at 4.004 GHz with 0.65 V at 50 ns in the phase-finding run, slower than in
the open-loop run that set the presets, because the code lines have no
defined level in the loop deck's operating point (note loop-ss-hot-dco-stops).
