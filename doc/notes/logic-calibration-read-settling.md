# Calibration read the peak detector before it settled

## What failed

With amp_wait 4 and three reads the comparator decided 8, 16 and 24 ns after
pd_rst fell, while vpk settled in 21 to 37 ns. At ss_hot the SAR ended about
5.8 % high. The plant's vpk rose with a 6 ns time constant and its comparator
answered at the REF edge just before the CKR edge that sampled it, a cycle
earlier than the transistor comparator, so the logic bench read a clean
result.

## Cause

The waits were counted without the comparator's own cycle and the two-flop
synchroniser, and sized to the plant rather than to the detector and DCO.

## Fix

reset_cycles 7 holds pd_rst for at least 55.5 ns after a code change (the
DCO settles in 40 ns), and amp_wait 9 puts the first read at least 47.5 ns
after pd_rst falls (vpk settles within 1 mV in 37 ns at ss_hot), each with
20 % to spare. Both counts include a 7.5 ns CKR cycle, and the read count
the three edges of comparator and synchroniser latency. The low-threshold read of a trial waits amp_wait after pd_low
rises and is skipped after a vote above, which vpk can only reach on a
running tank. The plant's detector now settles to 1 mV of the target in the
corner's settling time, from the table osarq/plant_corners.json, and its
comparator answers one CKR edge late. scripts/plant_table.py takes both from
the peakdet bench's log when given one (settle_ns and comp_latency_cycles),
and uses 37 ns and one edge at every corner until then.

## Run

`bash tests/rtl/run.sh` and the model bench at each corner. The settling
figures are present values, not yet measured by the peakdet bench.
