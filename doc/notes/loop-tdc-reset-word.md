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

The loop deck's logic wrapper boots with the loop disabled and writes the
loop enable through the register port after CKR edge 0, so it takes effect at
edge 1, as the sequencer will enable the loop only after its readings. The
filter loads its integrator at edge 2 and first uses the reading at edge 3,
the conversion of REF edge 2. The first two words (the reset word and a
conversion whose FBR edge came long before REF) are logged and not used.

The DCO in that run started slowly and ran about 4 MHz fast at the presets
for another reason: its code lines had no defined level in the loop deck's
operating point (note loop-ss-hot-dco-stops, cause 3, and its fix).
