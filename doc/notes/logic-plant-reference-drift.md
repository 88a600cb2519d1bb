# Logic bench: the plant dragged REF along with FB

## What failed

Around the plant model the fine-gain estimate came out 94 to 194 % high in
some lock trials (6 of 15 locked trials at tt with seed 1 gave a gain
register of 9348 to 17626 against about 5600), and two trials at tt ended in
cal_fail. The logic's own bench had shown at most 4.8 %.

## Cause

The plant fires events less than 1 ps apart together, at the first one's
time, and it scheduled the next REF edges from that time. Once FB led REF by
under a picosecond and kept drifting earlier, REF was pulled along with FB
every cycle and the phase stood still, so the count moved 2 steps where 10
were due in the raised half of the estimate.

## Fix

REF keeps its own schedule (osarq/plant.py, with a test of a FB edge drifting
across REF). With the plant mended the estimate was still 5.2 % low at
ss_hot, so the fine-code step of the estimate (gain_step) was raised from 16
to 24 codes, which moves the phase 12 to 15 steps each half.

## Run

16 lock trials at tt and at ss_hot (osarq.logicbench.lock_trials, seed 1):
every trial locked, and the worst gain error was -3.67 % and -3.71 %. The
logic bench's Monte Carlo gave 2.89, 3.24 and 2.52 % at tt, ss_hot and
ff_cold.
