# div2: latches that did not regenerate

## 1. Failure

With the clock re-biased, the divider still failed to divide at tt. The .ic
kick of 0.4 V decayed within 0.5 ns and both latches settled at their
balanced point, even with a 400 MHz square clock.

## 2. Cause

The data and hold pairs were 8 um wide and the swing was 0.35 V. A latch
holds only while gm/ID times half the swing exceeds one. These pairs ran at
about 90 uA/um, where gm/ID is near 4.6 for sg13_lv_nmos at l = 0.13 um
(DC sweep at tt, Vds = 0.5 V, Vsb = 0.3 V), and the threshold there is about
0.55 V. The loop gain was below one at the balanced point.

## 3. Fix

The data and hold pairs went to 20 um, the clock pairs to 32 um, and the
loads to 300 ohm (rppd, 4 um by 4.35 um). The pairs then run near 50 uA/um,
where gm/ID is about 6.5, and the swing is about 0.45 V at tt and 0.38 V at
ss_hot. The loop gain at the balanced point is about 1.5 at tt.

## 4. Run

The same local deck at tt and ss_hot, with the 4.0 GHz sine and with a
400 MHz square clock.

A noiseless run keeps a symmetric divider at its balanced point for ever. The
quadrature testbench therefore sets v(ip) = 1.2 V and v(in) = 0.8 V as an
initial condition.
