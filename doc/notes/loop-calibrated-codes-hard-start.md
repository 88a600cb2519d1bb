# Closed loop: the DCO stops when the whole deck starts at calibrated codes

## 1. Failure

The phase-finding run of the transistor run at tt (repaired DCO, bias 0,
res 591, band 32, fine 348, whole deck) kicked the tank to 0.49 V, after
which the differential peak fell to 34 mV by 4 ns and 2 mV by 12 ns, and the
DCO stayed stopped. The same codes held 0.713 V in the light deck, where
the searches had brought the DCO down from the start codes.

## 2. Cause

At a calibrated bias the class-C core conducts only near the peaks, so its
gain is low at small swings and it starts hard: a swing below some level
decays where a larger one sustains itself. The logic also held its reset
codes, res 0, for the first 100 ps, so the operating point had the core
nearly off when the kick came.

## 3. Fix

The resistor register now resets to 1023, so the reset codes are the
calibration's start codes (bias 7, res 1023), where the DCO starts from a
20 mV kick in 1.5 to 4.5 ns at every corner and end band (dco bench). The
loop deck's wrapper writes the calibrated codes through the register port at
7 ns, once the DCO has started, as the calibration does after start-up, and
REF starts after 67 ns, once the output level and the frequency have settled
(note loop-transistor-settling-drift). The light-deck runs that set the
presets follow the same sequence, so both runs settle to the same state.
