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

A second trial estimated the band at the calibrated codes from a reading
300 ns after they were written, where the swing has settled, and otherwise
ran as the first. At tt it chose the same centre band (31) and ended with the
same check error. At ss_hot and ff_cold the check runs were 170 kHz low and
80 kHz high. The trial runs were stopped after the presets, before their
closed-loop runs.

## 2. Cause

The presets run reads band c - 1, c and c + 1 at mid fine code and then the
fine codes 256 and 768 in band c, 9 ns apart, each read 4 ns after its code
change. With the centre band c at 31, the step from band 32 back to band 31
before the fine code 256 flips all six coarse bits, and the bank's nodes
take about 20 ns to settle (note dco-coarse-settling). The read at fine code
256 came out about 2.8 MHz low and the fine gain 20 % high, and the check
run's correction was scaled by that gain. The bench's own search puts the
centre at band 32 at tt (46 at ss_hot, 14 at ff_cold), where the same step
flips one coarse bit. The DCO also still settles at the readings (design
review D4): the frequency at the calibrated codes moves by roughly 1 MHz each
10 ns near 70 to 110 ns, so the readings carry some drift as well.

## 3. Fix

Open. The presets run has to read the fine gain in band c before any coarse
step, or after the bank has settled, and the DCO has to settle within a
trial (D4). Until then the loop bench runs its own search. The table of
calibrated codes stays, and the dco bench's step run uses it.
