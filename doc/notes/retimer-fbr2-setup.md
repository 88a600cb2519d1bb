# FBR2 sampled FBR inside its setup window

## 1. Failure

The first retimer used falling-edge TSPC flops on the inverted CK0 and CK180,
to save the second clock inverter. In the first tt run of the retimer testbench
FBR settled 154 ps (rising) and 199 ps (falling) after CK0, leaving the FBR2
flop 50 to 96 ps before its CK180 edge. FBR2 then followed FBR by 231 ps on
rising edges and 295 ps on falling edges instead of one DCO period (250 ps).

## 2. Cause

A falling-edge TSPC flop evaluates through two series pMOS stacks and is
slower than the rising-edge form. With its output inverter, FBR took most of
the 250 ps that FBR2 has to sample it, and the clock-to-output delay of the
FBR2 flop stretched as its input came closer to the clock.

## 3. Fix

FBR and FBR2 are rising-edge TSPC flops on two-inverter clock buffers, with an
output inverter each. FBR2 samples FBR at the pin, so one inversion sits in the
data path and not in either clock-to-output path. The difference between FBR2
less FBR and CK180 less CK0 at the pins (period_skew_ps) is printed by the
retimer testbench.
