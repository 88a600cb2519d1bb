# Calibration bench: an hour of CPU a sample

## 1. Failure

A sample of the calibration bench was meant to cost about 10 minutes of CPU.
The nominal fault run at tt (start-up, one trial and the hold, about 530 ns)
took 667 s, about 1.25 s of CPU per simulated ns at a 10 ps step, so a whole
search of 18 trials costs about an hour and the two-band sample about two.

## 2. Cause

One search at the logic's reset values takes 18 trials of 19 CKR cycles,
about 2.7 us, because step 1 walks the bias from 7 to 0 at every corner. The
DCO with its code inverters and the tank loads hold a few hundred PSP
devices, whose evaluation sets the cost. A 20 ps step took only about 40 %
less CPU per simulated ns in a short probe.

## 3. Fix

None in the bench: the trial count and length are the logic's, and the
bench must follow them. A bias DAC with which step 1 stops early, or shorter
trials once the detector and the tank settle faster, would cut the cost
directly. Until then the row cannot run at every corner and sample within
CI's time.
