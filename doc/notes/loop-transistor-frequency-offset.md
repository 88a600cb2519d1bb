# Closed loop: presets from a deck lighter than the whole one

## 1. Failure

In the first whole sign-off run the transistor run at ff_cold started at the
preset codes (coarse 19, fine 527), which the open-loop DCO runs had put at
4.0000 GHz. In the whole deck the DCO ran at 4.0159 GHz, measured from CK0
between 10 and 30 ns, so FBR drifted by about 25 ps a reference cycle and the
first TDC readings ran from 40 to 0 steps.

## 2. Cause

The open-loop DCO runs load the tank with the divider, the peak detector and
the bias alone, and leave the divider's outputs unloaded. In the whole deck the
divider drives two pre-drivers, eight lane drivers through them, four
converters and their wire loads, and the tank sees about 0.8 % less
capacitance through it.

## 3. Fix

Open. The open-loop runs must carry the divider's real loads (pre-drivers,
lane drivers, lane loads and converters, a few hundred transistors at most), or
the transistor run must correct its codes from the frequency of its own
phase-finding run before the run that counts.
