# Loop presets at the calibration bench's codes

## 1. Failure

The loop bench was run at tt with its own amplitude search replaced by the
codes that the calibration logic kept in the calibration bench (bias 0,
res 618, `osarq/calibrated_codes.json`), to save the search's 820 s of CPU a
corner. The coarse gain and the band estimate were taken at those codes from
67 ns on, as every run at calibrated codes is. The check run at the chosen
codes (band 32, fine 415) then ran 3.71 MHz above 4.0 GHz, against 150 kHz
with the bench's own search, and the fine gain read 26.5 kHz per LSB against
22.2 kHz. The transistor run stood 0.78 MHz above 4.0 GHz before the shift
and agreed with the model within 16.2 %, against 2.2 % in the sign-off run
of dd9f02a. The run was `signoff sim signoff/osarq.toml loop --corner tt -j 1`
on a trial commit (schematic, 4,237 s of CPU on a loaded machine). It was
not adopted, and the loop bench keeps its own search.

## 2. Cause

The DCO is still settling when the preset runs read it (design review D4).
The five readings of the presets run lie 9 ns apart from 71 to 111 ns, and
the frequency at calibrated codes still moves by about 1 to 2 MHz each 10 ns
there, as the swing falls towards its final value (about 200 ns to settle
within 0.5 % at tt, dco bench). The fine gain comes from two readings 9 ns
apart, so the drift entered it, and the fine correction of the check run was
scaled by the wrong gain. The bench's own search ended with a reading about
900 ns after the start, where the DCO had settled, and the band estimate from
that reading put the chosen band in the same place of the presets run as in
the runs that the lock rows were signed off with.

## 3. Fix

Open. The presets can be taken at the calibration bench's codes once the DCO
settles within a trial (D4); until then the loop bench runs its own search.
The table of calibrated codes stays, and the dco bench's step run uses it.
