# TDC bench stimulus errors at the lock point

## 1. Failure

Three errors of the bench itself were met while adding the 2 ps sweep across
the lock point. All runs were on the schematic.

1. The first fine sweep fed FBR from two pulse sources through a kit
   multiplexer, one source for the coarse sweep and one for the fine sweep. In
   a scratch deck that ran the fine sweep right after the first four cycles
   (build/tdc/gen/runs/t2f-ss_hot), the input lead measured at the pins moved
   by 0.7 to 2.9 ps a cycle below the lock point and by 5 to 8 ps above it,
   where the sources were set 2 ps apart. The bins it gave (14, 4, 4 and
   4 ps) looked like a fault of the TDC.
2. A run with a 50 ps maximum time step instead of 20 ps
   (build/tdc/gen/runs/t1f50-ss_hot against t1f-ss_hot) read a zero of 23
   instead of 19 and a sel 2 of 40 instead of 35.
3. In the first cycle after the operating point the stop path ran 7 ps slower
   than in every later cycle at ss_hot (821 ps from FBR against 814 ± 1 ps,
   `signoff sim signoff/osarq.toml tdc --corner ss_hot --out
   build/tdc/t2-ss_hot`). The zero and the dither were read in that cycle, so
   the dither read 1.54 steps where the start path alone gave 0.98.

## 2. Cause

The idle input of the multiplexer kept toggling, and where its edges came
within a few tens of ps of the selected edge they pulled the output edge. The
50 ps step is too coarse for edges of 30 to 100 ps. The first cycle starts
from the DC operating point, not from the state that a previous conversion
leaves.

## 3. Fix

The bench switches the sources in the stimulus, ahead of the kit drivers, so
no idle edge reaches a cell. The same scratch run then stepped the REF lead by
1.6 to 2.2 ps across the whole sweep (build/tdc/gen/runs/t2g-ss_hot), the
spread being the interpolation of the 50 % crossings. The maximum step stays
at 20 ps. Cycle 0 is now a sel 1 cycle that is not read, and the zero and the
dither come from cycles 1 and 4. The TDC had the first hazard inside, where
REF and FBR toggled the idle inputs of the start-side multiplexers, and its
input gates now hold those inputs still (datasheet, section 1).
