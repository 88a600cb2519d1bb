# Bias: unit current spread with an rsil-only resistor

## 1. Failure

With the core resistor made of rsil alone (500 squares, w = 1 um, l = 500 um)
and M1/M2 at 40 um and 320 um, the unit current was 96 uA at tt, 80 uA at
ss_hot and 122 uA at ff_cold, which is -17 % and +27 %.

## 2. Cause

M1 and M2 sit in weak to moderate inversion, so the core current is close to
n Ut ln(K) / R. The rsil temperature coefficient (3100 ppm/K) cancels the
PTAT rise on its own, but the resistor process corners move the same way as
temperature in the specification's corners (wcs with 125 C, bcs with -40 C)
and the sum overshoots.

## 3. Fix

The resistor is split by value into 30 % rsil (w = 1 um, l = 150 um) and 70 %
rppd (w = 1 um, l = 9 um), which has almost no temperature coefficient. The
share was set from operating-point runs of the core at the three corners.
The bias bench then gave 96.8 uA, 96.7 uA and 100.0 uA (section 2 of the bias
design note).
