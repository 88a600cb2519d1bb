# Fine gain 5.5 % off at ss_hot from the period readings

## 1. Failure

With the plant given the peak detector's measured settling and the bias stop
of the present DCO (bias 0), the logic bench's case lock_ss_hot read the fine
gain 5.51 % high against its 5 % tolerance. The period P read 3.27 % high and
K, which the loop uses, 2.16 %.

## 2. Cause

G is formed in fine codes per DCO period, so it carries the error of P. P came
from 32 dithered readings a select, and its error moved from 0.3 to 3.3 % as
small changes of the sequence's timing moved the dither and reference phases
at which the readings fell. The same case passed with the earlier plant
figures, so the margin, not a wrong formula, was the fault.

## 3. Fix

read_shift resets to 6, 64 readings a select. The zero and period phase takes
96 cycles more, about 0.8 us. In the same case P then read 1.42, 2.08 and
1.20 % high and G 3.44, 2.75 and -0.14 % off at tt, ss_hot and ff_cold.

## 4. Runs

`LOGIC_BUILD=... python3 tests/logic/run_bench.py lock_from_reset` on copies
of the tree with each plant variant and read_shift 5 and 6 (RTL around the
plant model).
