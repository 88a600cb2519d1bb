# Lock time at ff_cold: a band one off

## What failed

In the model bench at ff_cold (`signoff sim signoff/osarq.toml model --corner
ff_cold`, the RTL locked from reset sixteen times around the plant model) the
worst lock took 25.48 us against the 20 us limit. 7 of the 16 locks stepped
the band once in acquisition. At tt and ss_hot no lock stepped a band and the
worst took 18.88 and 18.56 us.

## Cause

Every lock that stepped had its 4.0 GHz point more than about 2.3 MHz from
the middle of the band that the search first kept (band 12 kept for offsets
of +2.9 to +4.3 MHz, band 13 for -4.1 and -4.3 MHz, where 13 and 14 were
right). The fine code then rails and the held-rail rule steps the band after
256 cycles, and acquisition runs again, about 6.7 us in all. The plant at
ff_cold has the largest frequency shift between the start and the calibrated
codes (5.2 bands), and the band search keeps the codes of the calibration at
the lower band of its last pair for the retry, so a residual of that shift
can move the retry's decision. This reading comes from the trial records
(band found, band stepped, final fine code, drawn offset); the sequence of
readings inside the retry has not been traced yet.

## Fix

Not made yet. The row lock_time is pending with these figures. The next
step is to trace the retry at ff_cold for one of the trials and either let
the retry step again when the phase exits on the same side, or recalibrate
at the band finally chosen.
