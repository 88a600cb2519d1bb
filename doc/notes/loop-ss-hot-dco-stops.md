# Closed loop: DCO stops in the whole transistor deck at ss_hot

## 1. Failure

In the first whole sign-off run the transistor run at ss_hot (coarse 41,
fine 740, bias 7, res 1023) lost its oscillation. The differential swing was
0.42 V in the first 5 ns, 18 mV by 10 ns and 3 mV by 20 ns, so FB stopped and
the run gave no figure. The open-loop DCO runs of the same bench, with the
divider, the peak detector and the bias as the only loads, oscillate at these
codes and gave the presets.

## 2. Cause

Not found yet. The DCO has little margin at ss_hot: even at the strongest
codes its swing is 0.58 V against the 0.72 V target, and in the whole deck the
divider drives the lane buffers and converters, which the open-loop runs leave
out. The codes also start at their reset values (res 0) for the first 110 ps,
until the logic's boot writes the presets.

## 3. Fix

Open. The DCO's start-up and steady swing must be checked with the whole
deck's loads at ss_hot, and its current or coupling strengthened there. The
rows lock_corners and model_agreement stay in the pending list until then.
