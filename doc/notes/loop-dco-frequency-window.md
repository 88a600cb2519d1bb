# Loop bench: DCO frequency from a distorted first cycle

## 1. Failure

In the first whole sign-off run the model bench stopped at tt with a fine gain
of -960 kHz per LSB. The open-loop DCO run read 4.49 GHz at coarse 31, fine
256, where the code was 4.04 GHz.

## 2. Cause

Each window counted its cycles from the period of its first cycle, taken 2 ns
after the code change. A 512-code fine step disturbs the fine-array bias for
a few ns, and that first period read 225.7 ps instead of about 248 ps, so the
window was counted as 20 cycles instead of 18.

## 3. Fix

The guard after a code change is now 4 ns, and the cycle count comes from the
period of two cycles at the settled end of the window
(`window_frequency` in `osarq/loopbench.py`, with tests of a distorted first
cycle). The rerun at tt gave coarse 31, fine 766 and 20.5 kHz per LSB.
