# TDC: reversals across the lock point with ss transistors and bcs passives

## 1. Failure

At the crossing of ss transistors with bcs passives (1.2 V, 27 C) the tdc
testbench counted 6 reversals in the 2 ps sweep of 31 points across the lock
point (a reading more than half a code below the reading before it, while
REF moves the same way). The corners and ff_hot_low gave none. Every row of
the bench was met there, with a step of 8.35 ps, a span of 326 ps, a widest
lock bin of 10 ps and no bubble.

## 2. Cause

Not found. The readings of the sweep were not printed, so whether one code
pair alternates near a single stage or the reversals are spread over the
sweep was not read. The widest bin (lock_bin_max_ps) is computed from the
count of readings per code and does not see the order of the readings, so
that row cannot catch this.

## 3. Fix

None yet. The sweep's readings at this crossing are to be printed and the
arbiters near the lock point checked. The loop reads one code a reference
cycle near lock, so a reversal there acts as a local sign error of up to one
step.

## 4. Run

`make crossing/tdc/ss_bcs` (schematic, run folder build/crossings/tdc-ss_bcs,
803.5 s of CPU).
