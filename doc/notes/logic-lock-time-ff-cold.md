# Lock time at ff_cold: a band one off

## What failed

In the model bench at ff_cold (`signoff sim signoff/osarq.toml model --corner
ff_cold`, the RTL locked from reset sixteen times around the plant model) the
worst lock took 25.48 us against the 20 us limit. 7 of the 16 locks stepped
the band once in acquisition. At tt and ss_hot no lock stepped a band and the
worst took 18.88 and 18.56 us.

## Cause

The sixteen draws of the model bench's nominal set (seed 1) were run again
around the committed corner table with the settling repair's waits and the
bias stop at 4, recording the sequencer state, and the band search's phase,
trial band, codes and readings, each cycle. Trial 0 stepped from band 12 to
13 in acquisition, and trials 2, 3, 7, 13 and 15 kept band 12 with their lock
codes 253 to 326 above mid-scale. In trial 3 (drawn offset +2.91 MHz) the
binary search judged band 12 fast at fine 512 (4001.9 MHz in the plant) and
kept band 11. After the calibration at band 11 the plant put 4.0 GHz at fine
1171 on band 11, 821 on band 12 and 472 on band 13, so band 13 was right. The
retry found band 11 still slow at 512 + band_half and chose band 12, its only
alternative.

The search runs at the amplitude codes calibrated at the start band 32. At
ff_cold the 4.0 GHz band lies about 19 bands below, where those codes give a
swing about 6 % under the target. The plant's frequency rises by about 130
MHz a volt of swing at ff_cold, so the search saw every band some 6 to 8 MHz
faster than the calibration at the chosen band left it. The retry could only
correct by one band.

In the same runs the longer calibration trials of the settling repair pushed
locks at every corner over 18 us, and acquisition after a divider restart
took 400 to 740 cycles (note logic-acquisition-pull).

## Fix

A retry that finds its band still slow at 512 + band_half retries the next
band up, at most three more times (rtl/band_search.sv). With it every one of
the sixteen ff_cold locks of the same set chose the band whose lock code lay
nearest mid-scale, and none stepped a band in acquisition.

## Run

The model bench at each corner, figures in doc/datasheet/loop.md section 2.
