# DCO: fine step at one carry with ss transistors and bcs passives

## 1. Failure

At the crossing of ss transistors with bcs passives (1.2 V, 27 C) the dco
bench gave fine_step_khz = 74.0 against the specification's 40 kHz (row
fine_step). Every other row of the bench was met there. The mean fine gain
was normal: kdco_khz = 20.3, lsb_khz = 23.6 and lsb_direct_khz = 29.9,
against 20.7, 21.8 and 26.6 at tt.

## 2. Cause

Not confirmed. fine_step_khz is the largest of the steps at the six kinds of
carry of the fine code, each the measured weight of a bit less the sum of the
bits below it, and the thermometer unit less the whole binary part. The three
smallest bits are taken from the fitted LSB, and the 8 and 16 LSB bits and
the thermometer unit from their own 4 ns windows of the tuning run. A step of
74 kHz with a mean LSB of 23.6 kHz means that one of those larger weights
departs from the sum of the bits below it by about two LSBs. The weights
were not printed, so which carry it is, and whether the array or the
window's resolution causes it, was not read.

## 3. Fix

None yet. The weights of this run are to be read from its tuning segments
(run folder below) and the carry checked in a direct sweep across it.

## 4. Run

`make crossing/dco/ss_bcs` (schematic, run folder build/crossings/dco-ss_bcs,
1,238 s of ngspice CPU by the bench's cpu_s, 1,245.0 s for the whole process).
