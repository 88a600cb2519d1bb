# Calibration reads a dead tank in a resistor trial at ss_hot and ff_cold

## 1. Failure

The nominal runs of the calibration bench at ss_hot and ff_cold (schematic,
no mismatch, `signoff sim benches/calibration.toml calibration --corner C
-j 1 --samples 0`, commit 4d330e5) ended with cal_fail set. At both corners
step 1 walked the bias code from 7 to 0 in eight trials, each read above
the target, and a trial of the resistor SAR at bias 0 then read below with
the low-threshold read finding no tank. amp_cal set cal_fail and held the
start codes, so the swing stayed 25.6 and 42.7 % above the target. In the
whole logic a dead read restarts the sequence from the start codes, which
repeats the same walk, so the IP would end with cal_fail at both corners.
The differential peak in the failing trial is listed below, from the runs'
waveforms.

| Corner | Trial codes | Peak before (V) | Peak 60 ns after (V) | Peak at the low read (V) | Low threshold (V) |
|---|---|---|---|---|---|
| ss_hot | bias 0, res 512 | 0.729 | 0.058 | 0.004, stopped | 0.285 |
| ff_cold | bias 0, res 256 | 0.858 | 0.298 | 0.295, running | 0.353 |

At ss_hot the tank stopped, with a decay time constant of 30 to 40 ns. At
ff_cold it kept running at 39 % of the target, under the low threshold of
47 %, so a live tank was read as dead.

## 2. Cause

Step 1 ends at bias 0 (design review D3), so the SAR runs over the whole
resistor range at the weakest gate bias, and its early trials (res 512, then
256 or 768) move the swing far from the target. At ss_hot res 512 is already
below the code where the class-C core can sustain the oscillation. At
ff_cold res 256 sustains it at a swing that the low threshold, set between a
stopped tank with divider ripple and the target less 5 %, cannot tell from a
dead one. A bias step that did the coarse part would leave the SAR a narrow
range around the target, where neither happens.

Three stand-ins hid it. The loop bench's own searches on the light deck read
the tank directly and count a small or dying swing as below, and their
32 and 48 ns trials read the ss_hot tank while it still held 0.1 to 0.2 V, so
the next, stronger code brought it back; they ended at bias 0, res 903 and
436 with the swing on target. The plant of the logic and model benches has
no code at which the tank stops or falls under the low threshold, so both
lock at every corner. The dco bench sweeps the swing at bias 7 only.

## 3. Fix

The logic now follows the rule that a trial which stops the oscillation
counts as below. A dead read inside either search counts as below, and the
next trial holds the start codes (bias 7, res 1023) for the first three
cycles of its detector reset, which restarts the tank before the trial's
own codes are applied. A class-C tank stopped by a weak code need not start
again at a stronger one, so the restart is not left to the next code. A dead
read at the start codes, or at the last resistor trial, whose code the SAR
keeps, still counts as a dead DCO and restarts the sequence. The logic bench
covers both (stop_at_trial_tt and stop_at_last_trial_tt), and so do two
tests of the calibration wrapper around a swing model that stops under a set
swing.

The nominal runs of the calibration bench with this logic (schematic,
`signoff sim benches/calibration.toml calibration --corner C -j 1 --samples
0`, commit 78fe0b4) ended on the target at every corner, as listed below.

| Corner | Dead reads in the SAR | Codes found | Swing error (%) |
|---|---|---|---|
| tt | none | bias 0, res 618 | +1.10 |
| ss_hot | res 512, tank stopped | bias 0, res 946 | +0.37 |
| ff_cold | res 256, under the low threshold | bias 0, res 445 | +1.40 |

At ss_hot the trial after the stop (res 768) found the tank running again,
below the target. The cause behind it stays open. Step 1 still walks to
bias 0 (design review D3), so the SAR spans the whole resistor range at the
weakest gate bias, and ss_hot ends at res 946, outside the resistor window
of 154 to 869. The plant of the logic and model benches still has no code
at which the tank stops or falls under the low threshold, so the restart
path is exercised there only by the injected stop.

## 4. Runs

The runs of section 1 were made on commit 4d330e5 and the runs of section 3
on commit 78fe0b4. Neither set ran a mismatch sample. The loop bench was not
rerun.
