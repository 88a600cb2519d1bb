# Calibration read high after a restart kick

## 1. Failure

Mismatch sample 2 of the calibration bench at ss_hot ended at bias 0 and
res 767 with the swing 12.9 % below its target (limit 5 %), where the
nominal run ends at res 946 and +0.37 %. The run was `signoff sim
benches/calibration.toml calibration --corner ss_hot -j 2 --samples 2` on a
clone of commit 5a7e6fa (schematic, 4,281 s of CPU).

## 2. Cause

The SAR's first trial (res 512) stopped the tank, as in the nominal run.
The logic counted it as below and opened the next trial (res 768) with three
cycles at the start codes, which restarted the tank at a large swing. The
swing then fell slowly towards its value at res 768 (design review D4). The
cycle peaks of that trial are listed below, against a target of 0.684 V.

| Time after the code change (ns) | 20 | 50 | 80 | 104 | 112 | 120 | 150 |
|---|---|---|---|---|---|---|---|
| Differential peak (V) | 0.833 | 0.749 | 0.699 | 0.663 | 0.653 | 0.644 | 0.620 |

pd_rst fell 56 ns after the code change, when the swing was about 0.74 V.
The detector's hold node follows a falling swing only through its bleed, so
vpk still stood above vref at the reads of 104 and 112 ns although the swing
was already below the target, and the third read (120 ns) came out low. The
2-of-3 vote read above, the SAR cleared bit 256, and every later trial read
below, so the search ended just under 768, where the settled swing is
0.595 V. In the nominal run the same trial read below at all three reads.

## 3. Fix

Open. The trial after a restart must not read until the swing has fallen to
its value at the trial's code, which takes well over 150 ns at ss_hot with
the present DCO. Two repairs are possible: a DCO that settles within a trial
(D4, note dco-bias-step-redesign), or a logic that holds pd_rst longer in a
trial that opens with the kick, which costs lock time only after a stopped
tank. Either needs the calibration bench's samples to be run again.
