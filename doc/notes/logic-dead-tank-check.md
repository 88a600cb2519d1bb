# Running dead-tank check knocked the locked DCO

## What failed

The low-threshold check while the loop runs raised pd_rst for 4 cycles. A
transistor run of the DCO, coil, divider load, peak detector and comparator
at tt showed the DCO 1.21 MHz slow for the 32 ns of the reset and 0.41 MHz
slow while vpk recharged, a phase hit of 10.1 ps at each check, and the check
could fall inside the fine-gain estimate. The plant gave the detector no tank
load and no lock of the model bench ran as far as a check, so no bench
showed it.

## Cause

A detector reset pulls vpk to 0 V. The detector's followers, coupled to the
tank through 150 fF, then turn fully on and add gate capacitance to each tank
node.

## Fix

The running check raises pd_low alone, waits low_wait cycles (11 at reset,
at least 63.5 ns) for the low threshold to settle and a dead tank's vpk to
bleed below it, and reads comp. A check due during the fine-gain estimate, or
once acquisition has settled, waits for the estimate to end. The plant has a
DCO frequency step while pd_low is high (check_step_hz), 0 until a transistor
run of the repaired check gives its figure. The model bench's locks now run
320 cycles past the lock flag, across the first check, and the bench fails
when a lock loses its flag or sees no check.

## Run

`bash tests/rtl/run.sh` (stop_after_lock_tt and stop_after_lock_ss_hot still
end with dco_dead) and the model bench at each corner (lost_locks and
locks_without_check 0).
