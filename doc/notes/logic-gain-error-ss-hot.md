# Logic bench: fine-gain error at ss_hot on the redesigned DCO's plant

## Failure

With the plant fixture made from the model bench's runs on the redesigned DCO
(commit 3b5dace, scripts/plant_table.py), the logic bench's case lock_ss_hot
locks in 16.6 us but the gain that the logic forms is 5.65 % under the
plant's true fine gain, against the case's 5 % tolerance (`signoff sim
signoff/osarq.toml logic --corner tt -j 1`, commit b757347, model). The
same case gave -0.0 % and +0.51 % on the earlier fixture. The Monte Carlo
locks at ss_hot stay within 3.8 %.

## Cause

Not identified. The new plant's calibrated codes shift the frequency by
34.0 MHz at ss_hot (24.5 MHz in the earlier fixture), and the case locks at
band 47 with the fine code 114 codes from mid range, so the two fine-gain
readings sit on a swing and a frequency that move with the code more than
before.

## Fix

Open. The case stays in and fails the row logic_bench, which is pending
with this figure.
