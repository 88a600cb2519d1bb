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

Open. Every code that either search can try must keep the tank running
above the low threshold at every corner and band, or the logic must not end
the calibration on a low read inside the SAR and must check the tank at the
codes found instead. The bias DAC that repairs D3 is the first part. The
plant is to take the codes at which the tank stops or falls under the low
threshold from the dco bench, and the loop bench is to read its trials as
late as the logic does, or to take the calibration bench's codes.

## 4. Runs

The same bench's nominal run at tt was made alongside (results in the
calibration datasheet). The loop bench was not rerun.
