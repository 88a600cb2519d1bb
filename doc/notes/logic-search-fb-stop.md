# Logic: a trial that stops the tank at ss_hot restarted the sequence

## 1. Failure

At ss_hot the amplitude search's first resistor trial (bias 0, res 512) can
stop the tank (calibration bench, nominal run). A logic bench case with the
plant at ss_hot and the tank stopped at that trial (stop_at_trial_ss_hot)
ended with dco_dead set at CKR cycle 196 and one restart of the sequence.
On transistors the same trial stops the tank on every pass, so after
restart_limit restarts the IP would hold the start codes with cal_fail set.

## 2. Cause

At ss_hot the divider does not run on its own (div2_stopped bench), so CK0
and FB stop with the tank. fb_monitor drops fb_running after four REF
cycles, and the sequencer counted a stopped FB as a dead DCO in every state
but IDLE, STARTUP and FAIL, the calibration states included. amp_cal
already handles a stopped tank inside a search: the trial's read counts as
below, the next trial opens with the start codes for KICK_CYCLES to restart
the tank, and a dead read at the code that the search keeps ends it as dead.

## 3. Fix

In CALIBRATE and RECALIBRATE the sequencer no longer watches FB
(rtl/sequencer.sv, `searching`); amp_cal's own dead report still restarts
the sequence. With the repair the case locks in 2,187 cycles with no
restart, the tank stopped once and restarted once; the cases at tt
(stop_at_trial_tt, stop_at_last_trial_tt) read as before.

## 4. Run

`LOGIC_BUILD=... python3 tests/logic/run_bench.py dco_stops` on the
repaired sequencer and on a copy with the sequencer before the repair and
the same bench (plant model, not transistors).
