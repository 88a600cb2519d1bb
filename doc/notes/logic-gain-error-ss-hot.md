# Logic bench: fine-gain error at ss_hot on the redesigned DCO's plant

## Failure

With the plant fixture made from the model bench's runs on the redesigned DCO
(commit 3b5dace, scripts/plant_table.py), the logic bench's case lock_ss_hot
locks in 16.6 us but the gain that the logic forms is 5.65 % under the
plant's true fine gain, against the case's 5 % tolerance (`signoff sim
signoff/osarq.toml logic --corner tt -j 1`, commit b757347, model). P read
2.68 % low and K 3.07 % low. The same case gave -0.0 % and +0.51 % on the
earlier fixture.

## Cause

The dither was two bits of the 15-bit LFSR. Consecutive values share a bit,
so over 64 readings the four values are far from equal in number, and which
one is short depends on the LFSR's phase when the readings start. In this
case the tdc_sel 3 set held many more readings at dither 0 than the tdc_sel 2
set, so P read about half a step low. The fine-gain windows have the same
fault: the slope sum read about 3 % high, which put K 3 % low. G = K × P
carries both errors. K already cancels P, because the slope sum is in TDC
steps and G is multiplied by P before K = G / P divides it out again. The
fixture only moved the band and the fine code, which moved the phase at
which the readings fell.

The earlier fix of note logic-period-readings (64 readings a select) made the
error smaller on average but did not remove its dependence on the phase.

## Fix

The TDC decoder has a 2-bit count beside the LFSR. The sequencer selects the
count in READ and GAIN, so every reading set and every fine-gain window holds
each dither value the same number of times. The tracking loop keeps the
LFSR. The windows are whole periods of the count: 64 readings a select
(read_shift 6, and never fewer than 4), 40 samples a fine-gain window (an
estimate whose gain_window is not a multiple of 4 is rejected) and 16 codes
in the centre average.

With the count, lock_ss_hot reads P 1.19 % low, K 0.11 % low and G 1.30 %
low (logic bench, commit 8e51fd4, model). The case estimate_phases runs the
estimate at tt and ss_hot from eight start phases each, with read_skip 4 to 7
moving the count's phase at the first reading. In that run G stayed within
-1.30 % at ss_hot and +1.93 % at tt, and K within +0.76 %. The same case,
run with `python3 tests/logic/run_bench.py estimate_phases` on a copy of
commit e539243 with the case added, read G 5.39 to 5.94 % low and K 2.50 to
3.07 % low at ss_hot in every trial (model). The remaining P error of about 1 % is
the quantization left by a dither that spans 0.78 of a step.
