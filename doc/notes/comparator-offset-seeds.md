# Comparator: offset sigma above its budget in 30 seeds

## 1. Failure

Thirty mismatch seeds of the comparator on a short input ramp
(`make amplitude-mc`, benches/comparator_mc.sp, schematic) gave an offset
sigma of 1.51 mV at tt and 1.87 mV at ss_hot. The amplitude budget allows
2 % of the target at 3 sigma, which is about 1.6 mV of sigma at tt and
1.4 mV at ss_hot, where the detector slope is 0.32 V/V. The eight-seed run
of the comparator datasheet had given 1.24 mV.

## 2. Cause

Eight seeds fix a sigma only to about 25 %, and the first estimate was low.
The offset is the preamplifier pair's (about 0.9 mV from the kit's delvto)
plus the latch's, divided by a preamplifier gain of only about 6.

## 3. Fix

Not applied. The larger detector followers brought the detector's own part
to 3.0 % at 3 sigma at ss_hot, so the comparator now weighs nearly as much.
A larger preamplifier gain or an auto-zero of the comparator during the
detector reset would cut it; either needs the kickback and latency runs of
the comparator testbench again.
