# Calibration at ss_hot stops the tank in the first resistor trial

## 1. Failure

The nominal run of the calibration bench at ss_hot (schematic, no mismatch,
`signoff sim benches/calibration.toml calibration --corner ss_hot -j 1
--samples 0`, commit 4d330e5) ended with cal_fail set. Step 1 walked the
bias code from 7 to 0 in eight trials, each read above the target. The first
trial of the resistor SAR (bias 0, res 512) then stopped the tank. Its
differential peak is listed below, from the run's waveforms.

| Time (ns) | Event | Peak (V) |
|---|---|---|
| 1,480 | bias 0, res 1023, end of the last step 1 trial | 0.729 |
| 1,492 | res 512 written | |
| 1,500 | | 0.340 |
| 1,540 | | 0.097 |
| 1,600 | | 0.022 |
| 1,700 | | 0.004 |

The vote read below and the low-threshold read found a dead tank, so amp_cal
set cal_fail and held the start codes (swing +25.6 % against the target).
In the whole logic a dead read restarts the sequence from the start codes,
which repeats the same walk, so the IP would end with cal_fail at ss_hot and
never lock.

## 2. Cause

Step 1 ends at bias 0 at ss_hot (design review D3), where the core has the
least gate drive. At res 512 the class-C core's gain falls below the tank's
loss, and the oscillation decays with a time constant of 30 to 40 ns, so it
is nearly gone by the trial's reads, 104 to 120 ns after the code change.

Three stand-ins hid it. The loop bench's own searches on the light deck read
each trial after 32 or 48 ns, when the decaying tank still held 0.1 to
0.2 V, and the next, stronger code brought it back, so the searches ended at
bias 0, res 903 with the swing on target. The plant of the logic and model
benches has no code at which the tank stops, so both lock at ss_hot. The dco
bench's swing sweep runs at bias 7 only.

## 3. Fix

Open. The bias DAC that repairs D3 must end step 1 above the bias at which
the SAR's low resistor codes stop the tank, and every code that either
search tries must keep the tank oscillating at every corner and band, since
the logic reads a stopped tank as a dead DCO. The plant is to take the codes
at which the tank stops from the dco bench, and the loop bench is to read its
trials as late as the logic does, or to take the calibration bench's codes.

## 4. Runs

The same bench's nominal runs at tt and ff_cold were made alongside (results
in the calibration datasheet). The loop bench was not rerun.
