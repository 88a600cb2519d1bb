# Power: DCO swing still settling in the window

## 1. Failure

The first power run averaged REF edges 1 to 4 (82 to 106 ns) of the
transistor deck, started as the loop bench's transistor run starts. The DCO
was within 0.003 % of 4.0 GHz there, but its differential peak fell from
0.787 V to 0.761 V across the window and its own supply power fell from 5.39
to 5.19 mW a reference cycle. The swing target of the calibration is 0.72 V.

## 2. Cause

The DCO starts at the start codes (bias 7, res 1023) and takes the
calibrated codes (bias 0, res 595) at 7 ns. The frequency settles with a
time constant of about 12 ns, but the swing and the core current follow the
gate-bias DAC's output node, which is much slower (review D4). From 58 to
106 ns the DCO's power fell by 0.160, 0.140, 0.123, 0.108 and 0.094 mW in
successive reference cycles, a ratio of about 0.875 a cycle, or a time
constant of about 60 ns. Summing the rest of that series, the settled DCO
power is about 0.66 mW below the last cycle, near 4.5 mW. Every other block
changes by less than 0.01 mW a cycle.

## 3. Fix

Waiting the 250 ns or more that the swing needs would triple the run's CPU
(about 8 s a simulated ns). The window was moved to REF edges 4 to 7 (106
to 130 ns), where the DCO's power falls by under 0.09 mW a cycle, and the
DCO's figure is given as measured, so it lies a few tenths of a mW above
its settled value.

The power is now read in the loop bench's transistor run over REF edges 5 to
9, and the bench prints the DCO's power in the first and last cycle of the
window beside the swing's slope. In the run at tt of commit 78f12c5
(`signoff sim signoff/osarq.toml loop --corner tt -j 1`, schematic) the
window lay from 114.3 to 146.3 ns, the swing fell by 0.36 % each 10 ns there
and the DCO's power by 0.04 mW across the window (power datasheet, section 2).

## 4. Run

`signoff sim signoff/osarq.toml power --corner tt -j 1 --out
build/signoff/power-tt` at commit c1216a1, schematic, table from
`python3 scripts/power_bench.py --cycles
build/signoff/power-tt-first/spec/power/tt/power/power_probe.txt` (the run's
folder was renamed after it ended).
