# Peak detector: settling after reset with a 490 fF hold capacitor

## 1. Failure

With 490 fF hold capacitors (cap_cmim, 18 um by 18 um) on vpk and vref, the
0.72 V detector at tt was still 1.9 mV below its final vpk - vref 35 ns after
rst fell, and it entered a 1.5 mV band only after 35 ns. The final approach
had a time constant of about 7 ns, leaving little margin in the 40 ns that a
calibration trial allows.

## 2. Cause

Near its final value the follower charges the hold node only at the tank
peaks, with a current close to the 4 uA bleed, so the approach is set by the
hold capacitance, the bleed and the follower's subthreshold slope.

## 3. Fix

Both hold capacitors were reduced to 250 fF (13 um by 13 um). The ripple at
4 GHz grows to about 2 mV on each node, but vpk - vref entered the 1.5 mV band
30 ns after rst fell, and the tt trip error went from +0.22 % to +0.02 %. The
comparator preamplifier keeps the kickback on the smaller capacitors small.
