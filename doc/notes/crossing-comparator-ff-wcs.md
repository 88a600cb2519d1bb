# Comparator: wrong decision after an input step at ff with wcs passives

## 1. Failure

At the crossing of ff transistors with wcs passives (1.2 V, 27 C) the
comparator testbench gave no rising output at the clock edge after its input
stepped from -20 mV to +20 mV at the source. The output stayed low through
all three decided edges and first rose at the ramp's flip, 338 ns later, so
clk_to_out_ps read 3.378e+05. The ramp gave an offset of -0.08 mV and a flip
latency of 1800 ps, as at the other corners.

## 2. Cause

A copy of the run's deck with a 40 ns transient and probes on the inner
nodes gave the values below just before the clock edge at 12 ns, which
should decide high.

| Node | Value |
|---|---|
| inp - inn at the pins | +4.7 mV |
| a1 - a2 (preamplifier output) | +13.0 mV |
| a1 | 0.343 V |
| a1 at 13.9 ns, after the edge | 0.565 V |

The preamplifier inverts (a1 - a2 is about -6 times the input), so +13 mV is
the sign of the -20 mV input of the cycle before. Two things combine. The
input network (10 kOhm onto a 13 um x 13 um cap_cmim) is slower with wcs
capacitors, so only 4.7 mV of the source's +20 mV had arrived. The
preamplifier outputs carry a common-mode kick of more than 0.2 V from the
latch at every edge and recover through the rppd loads, which are highest
at wcs, so the differential output has not reached the new input by the
next edge. Which of the two dominates was not separated.

## 3. Fix

None yet. The comparator or its testbench input network is to be rerun at
this crossing with the preamplifier load and the latch kick checked against
one CKR period. The calibration reads the comparator only after at least
four cycles of a steady detector output, which this run decided correctly.

## 4. Runs

`make crossing/comparator/ff_wcs` (schematic, run folder
build/crossings/comparator-ff_wcs, 32.3 s of CPU), and ngspice on a copy of
its run.sp with a 40 ns transient and probes on inp, inn, a1, a2, o1, o2 and
out (2.2 s of CPU, copy not kept).
