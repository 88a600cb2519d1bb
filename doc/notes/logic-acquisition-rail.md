# Acquisition: a rail with the word saturated, and a tank stopping in lock

## What failed

In the logic bench (`make rtl`, cocotb case loss_of_lock, tt) a 13.4 MHz step
of the DCO in lock railed the fine code at 0 about 450 cycles later, still
0.43 MHz fast, and acquisition timed out into cal_fail without stepping the
band. In case stop_after_lock_tt the tank stopped in lock, loss of lock fired
after 21 cycles because the divider kept FB running, and dco_dead never rose
within 2000 cycles.

## Cause

A rail counted only after 16 cycles out of TDC saturation, which keeps the
transient after a divider restart from stepping a good band. A loop railed a
band away never leaves saturation, so that count never completed. The
low-threshold check of the tank ran only in the locked state, and loss of
lock moved the sequencer into acquisition before the next check.

## Fix

The first rule stays. A rail held for 16 times rail_wait cycles (256 at
reset) also counts, as long as no word in that time is saturated on the side
opposite the rail, so the late transient of a restart still cannot count a
low rail. The low-threshold check runs every check_interval cycles in
acquisition, the fine-gain estimate, the lock wait and lock.

## Run

`bash tests/rtl/run.sh`: loss_of_lock steps from band 31 to 30 and relocks
1586 cycles after the loss. stop_after_lock_tt finds the stopped tank 167
cycles after the stop, restarts once and relocks in 2144 cycles.
