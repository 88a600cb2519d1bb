# Calibration: comparator read before the detector settles

## 1. Failure

In the calibration bench at tt (nominal run with the planted comparator fault,
start codes, band 34, schematic), vpk averaged over 1 ns came within 1 mV of
its final value 23.9 ns after pd_rst fell. At the register block's reset
values the comparator decisions that amp_cal reads are taken 8, 16 and 24 ns
after pd_rst falls, so the first read came 15.9 ns before the detector had
settled (read_margin_ns = -15.9). The nominal run at tt (band 34, no
mismatch) gave the same margin, a worst swing settling of 54 ns after a code
change against a first read 40 ns into the trial, and a search that ended at
bias 0 and res 632 with the swing 4.9 % above the target, at the edge of the
specification's ±5 % before any mismatch.

## 2. Cause

A trial resets the detector for reset_cycles (4) and waits amp_wait (4)
cycles before its reads, and the comparator decision reaches amp_cal three
CKR edges after it is taken (the comparator latches on one edge and two
synchroniser flops follow). The wait therefore leaves only 8 ns between the
release of vpk and the first decision.

## 3. Fix

The trial waits are the logic's registers, and their reset values are being
reworked with the detector's settling. The bench reads them from the register
block and prints read_margin_ns and trial_min_ns, so a reset value that
leaves the first read before settling shows as a negative margin at every
corner.
