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

The presets come from a light deck that holds the DCO and
`benches/tank_loads.sp`, which hangs on the tank what the whole deck hangs on
it: peak detector, comparator, divider, pre-drivers, lane drivers with their
sixteen lane loads, converters and wire loads. At tt (bias 0, res 595) its
frequencies at three bands and two fine codes lay 10 to 30 kHz below those
of the whole deck with the loop open, at a sixth of the CPU. With it the
ten-cycle run started within 2 ps of lock at every corner; what was left is
in note loop-transistor-settling-drift.
