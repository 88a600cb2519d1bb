# Closed loop: DCO stops in the whole transistor deck at ss_hot

## 1. Failure

In the first whole sign-off run the transistor run at ss_hot (coarse 41,
fine 740, bias 7, res 1023) lost its oscillation. The differential swing was
0.42 V in the first 5 ns, 18 mV by 10 ns and 3 mV by 20 ns, so FB stopped and
the run gave no figure. The open-loop DCO runs of the same bench, with the
divider, the peak detector and the bias as the only loads, oscillated at
these codes and gave the presets.

## 2. Cause

Three causes were found.

1. The cleared coarse bits tied their capacitors to vdda through on PMOS
   pull-ups, which left them across the tank as lossy branches. At ss_hot
   band 41 the swing at the strongest codes fell to 0.558 V (note
   dco-coarse-bank-loss), and the first-cut core had little margin there.
2. The logic's reset codes (res 0) held the core nearly off until the boot
   wrote the presets.
3. In the loop deck the code lines come from the logic through bridges that
   hold no defined level in the operating point. The core is still biasing
   up for some ns after the boot, and a kick at 0.5 ns dies away before it
   can grow. In a noiseless run nothing is then left to start from. The
   whole sign-off run on a clean clone with the repaired DCO showed this at
   tt and ss_hot: 14 mV at 0.5 ns, 2 to 3 mV of DC offset and no oscillation
   up to 57 ns.

## 3. Fix

The repaired DCO floats its cleared capacitors and starts from a 20 mV kick
in 4.5 ns or less at ss_hot at every band (dco bench). The bias and resistor
registers reset to the start codes (7 and 1023). The loop deck kicks the
tank by 0.2 V at 4 ns, when the core has biased up, and writes the
calibrated codes at 12 ns. Whether the whole deck now holds its oscillation
at ss_hot has not been run since the last of these changes.
