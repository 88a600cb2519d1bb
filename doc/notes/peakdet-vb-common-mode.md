# Peak detector: a tank common-mode step moves the reference

## 1. Failure

In the dead-tank check testbench at ss_hot (run folder
build/signoff/deadcheck-ss_hot, schematic), vref of the detector on the
stopped tank rose by about 31 mV within 8 ns of the stop, from 0.383 V to
0.414 V, and then decayed through its bleed. vpk of the same detector kept
falling, so the comparator still read 0, one clock edge later than vpk alone
would have allowed.

## 2. Cause

The stop moves the tank's common mode. The step couples through both 600 fF
coupling capacitors and the two 6 kOhm gate resistors into vb, the
reference divider's midpoint, which has no capacitor of its own. The whole
divider moves with vb, and the replica follower charges vref quickly upward
while only the bleed brings it back. The first cut's 23 kOhm gate resistors
coupled a quarter as much.

## 3. Fix

Not applied. A cap_cmim of about 1 pF from vb to vss would hold the divider
against such steps and against the tank's common-mode ripple. It needs a run
of the peak detector testbench at the three corners, because the replica
sees vb directly. In lock the tank's common mode does not step, so the check
in lock is not affected.
