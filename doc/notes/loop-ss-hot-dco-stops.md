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
   drive them low in the operating point, before the logic has run. The core is still biasing
   up for some ns after the boot, and a kick at 0.5 ns dies away before it
   can grow. In a noiseless run nothing is then left to start from. The
   whole sign-off run on a clean clone with the repaired DCO showed this at
   tt and ss_hot: 14 mV at 0.5 ns, 2 to 3 mV of DC offset and no oscillation
   up to 57 ns.

## 3. Fix

The repaired DCO floats its cleared capacitors and starts from a 20 mV kick
in 4.5 ns or less at ss_hot at every band (dco bench). The bias and resistor
registers reset to the start codes (7 and 1023).

A later kick (0.2 V at 4 ns, once the core had biased up) started the DCO in
the loop deck at tt, but the core was still settling: the differential swing
was 0.65 V at 45 ns and 0.686 V at 125 ns against 0.719 V in the open-loop
decks at the same codes, and the DCO ran about 4 MHz above the presets'
4.0 GHz, so the ten-cycle run left lock.

Bridge models whose undefined level (out_undef) was each line's start value
did not help: the logic's outputs are low, not undefined, in the operating
point, so every code line still started at ground. In the loop bench's run
at tt with them (`signoff sim signoff/osarq.toml loop --corner tt`,
schematic) the 20 mV kick died to 3 mV, the DCO grew only after the
calibrated codes came at 12 ns and reached 0.58 V at 50 ns, FB made no edge
between 5 and 55 ns, and REF was placed from an FBR edge at 5.3 ns, 2.9 ns
away from lock.

The loop deck now holds each code and control line at its start value in
the operating point with an .ic on the line (behind the bridge's 1 kohm),
and the logic then drives the same values from its reset. In a 16 ns start
of the transistor deck at tt (band 32, fine 221, calibrated codes at 12 ns;
an ad-hoc run, not kept) every line sat at its start value at 0 ns, the
differential swing reached 0.935 V by 2 to 3 ns and 0.978 V by 4 ns, and
fell towards the calibrated level after 12 ns (0.885 V at 15 ns). The
transistor run also fails now if FBR made no edge in the last reference
period before the pause. ss_hot has not been run in the loop deck since.
