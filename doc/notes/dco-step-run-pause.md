# DCO step run ended by a paused transient

## 1. Failure

The step run was first made to end itself: it paused every 10 ns from
100 ns after the code step, compared the rms swing of the last 16 cycles
with that 20 ns earlier, and resumed until the two agreed within 0.03 %. At
tt it ended at 295 ns with settle_ns = 195.7, but the cycle peaks showed a
dip at every pause. At 275 ns they fell from 0.7297 V to 0.7271 V within a
few cycles and took about 5 ns to recover.

## 2. Cause

After a pause ngspice restarts the transient with steps of a few ps and a
first-order step, which damps the tank. An LC tank alone at a 20 ps step
lost 0.06 % of its swing over one pause and resume, with either `stop when
time = T` or `stop when time > T`. In the DCO the core restores the swing,
but each dip of about 0.3 % lands inside the 0.5 % band that settle_ns
tests.

## 3. Fix

The step run never pauses. It lasts 280 ns after the step, about 60 ns past
the longest settling measured (218.8 ns at ss_hot), and the bench fails
unless the settling ends at least 60 ns before the run does and the rms
swing of the last 20 ns moves by less than 0.005 % a ns.

## 4. Runs

The paused deck was a scratch version of the dco bench's settling_34 deck
at tt (build/exp2). The LC check was a 0.5 nH, 3.17 pF tank started by an
initial condition and run for 60 ns at 20 ps, with and without a pause at
20 ns.
