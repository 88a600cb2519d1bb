# Acquisition: hundreds of cycles to recover the restart's phase lag

## What failed

With the calibration trials lengthened to read after settling, 16 locks from
reset at ff_cold around the plant's corner table (osarq.logicbench trials,
seed 1, the model bench's nominal set) took up to 19.99 us, and up to
18.0 us at tt. Acquisition alone took 380 to 740 cycles.

## Cause

The divider restart leaves FB 0.5 to 2 ns late. The loop closed from fine 512
with the error clamped at half a DCO period, so the proportional term stayed
at its clamp and the integrator ramped by about 0.9 codes a cycle until the
phase came back, then overshot. The ramp took 250 cycles or more whenever the
band's lock code lay above mid-scale, because the DCO then ran slow at 512.

## Fix

Acquisition now waits for the new K first, restarts the divider with the band
search's pull codes (the chosen band plus one, fine 1023), and returns to the
chosen band at fine 512 and closes the loop once the error is no longer late,
that is when the phase reaches the lock point. A pull that has not got there
after band_first + band_span cycles closes the loop anyway. Acquisition then
took 133 to 522 cycles, and the worst lock of 16 took 17.19, 18.02 and
18.02 us at ff_cold, tt and ss_hot in the same trial sets. Ending the pull
at the first reading inside the span instead gave 17.20, 17.57 and 18.23 us,
so the lock point stays the end of the pull.

reset_cycles 6 (pd_rst at least 47.5 ns after the code change, still after
the DCO's 40 ns but with 19 % to spare) took the model bench's worst lock to
17.16 us at tt and 17.47 us at ss_hot. It also moved the slow-library mapping
of scripts/logic_sta.sh so that a loop-filter path (integrator to fine_t)
ended 0.006 ns short, against 0.005 ns to spare at 7, so reset_cycles stays
7.
