# Comparator: latch kickback moved the detector trip point

## 1. Failure

The first comparator was a StrongARM latch with its PMOS input pair
(w = 16 um, l = 0.75 um, four fingers) on vpk and vref directly. In the peak
detector testbench at tt, with one comparator clocked at 125 MHz on each
detector, both hold nodes of the 0.72 V detector jumped by about 80 mV at
every clock edge. Just before a rising clock edge vpk - vref was -5.9 mV,
while its 5 ns average was +1.2 mV. At the detector slope of 0.34 V/V that is
a 2.5 % shift of the trip amplitude, more than the whole detector budget.

## 2. Cause

Each evaluation forms and removes the inversion charge of the large input
pair, about 50 fC a side, on hold nodes of 490 fF. The kick is common mode,
but the two nodes recover differently: vpk through the follower only at the
tank peaks and through its bleed, vref through a static follower and a bleed
1.7 times stronger. A common-mode kick therefore leaves a differential error
at the next sampling instant.

## 3. Fix

A static PMOS preamplifier (rppd tail and loads, gain about 6) now takes the
inputs, and the StrongARM pair behind it shrank to w = 8 um, l = 0.5 um. The
preamp pair keeps the 12 um2 area for matching, but it carries a constant
current, so its gates see no switched charge. In the same testbench the
common-mode ripple on the hold nodes fell to about 5 mV peak-to-peak and the
trip error at tt to +0.22 % (latch pair then w = 4 um, l = 0.25 um).
