# Loop bench: the settling deck's cost is the TDC's own

## 1. Failure

The loop bench must cost at most 30 CPU-minutes a corner (1,800 s), and
at f1b24c0 it took about 3,500 s. Its open-loop TDC readings (four runs of
12 cycles) and its settling run (80 cycles) run the same deck, the TDC on
transistors with the logic and a behavioural DCO and dividers in d_cosim,
and took about 730 and 910 s at tt. Two ways of cutting that deck's cost
were tried at tt and gave almost nothing.

## 2. Cause

A copy of the sel 2 reading run by hand with `rusage all` took 1,796 time
points for 30 ns, 13 % of them rejected, with device evaluation 86 % of the
transient (3,875 equations, the TDC's). The step stays near 20 ps for about
5 ns of each 8 ns cycle, through the conversion and the reset wave that
follows it, whatever the largest step allowed.

- Largest step 100 ps and 400 ps in place of 25 ps: 1,549 and 1,507 time
  points for 30 ns against 1,796, and 125.5 against 131.7 s of CPU for a
  whole reading, but every count of the reading came out one step lower
  (mean 30.75 against 31.75 at sel 2), so the readings are not converged at
  the larger step. Not kept.
- A behavioural DCO whose edges are computed, not simulated, so that d_cosim
  sees no 4 GHz stream of events: FBR, FBR2 and CKR came out at the same
  times to the femtosecond as the present model's in an Icarus bench with
  random fine-code steps over 400 ns, and the reading in ngspice was the
  same count for count, at 131.7 against 136.4 s of CPU (about 3 %, within
  the spread of a loaded machine). Not kept, because the present model reads
  more plainly.

## 3. Fix

None in the deck. The loop bench's saving comes from the amplitude searches
(note loop-amplitude-divider-fit and the loop datasheet, section 4). The
settling deck can only become cheaper through fewer simulated cycles or a
TDC with a shorter conversion and reset, both of which change what its
figures mean or the design.
