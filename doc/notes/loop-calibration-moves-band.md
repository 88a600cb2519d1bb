# Closed loop: calibration moves the DCO by about three bands

## 1. Failure

The loop bench at tt estimated the band for 4.0 GHz at the start codes
(bias 7, res 1023) as band 35, ran the calibration's two searches there
(bias 0, res 591, 0.713 V against the 0.720 V target), and then asked the
whole deck with the loop open for bands 33 to 35 at those codes. 4.0 GHz
needed fine code -382 in band 33, outside the fine range, and the run
stopped.

## 2. Cause

The DCO runs faster at the calibrated codes than at the start codes. In the
light deck (`dco_light_b7r1023_24-512_40-512` against
`dco_light_b0r591_24-512_40-512`, tt, schematic) bands 24 and 40 at fine 512
gave 3.9052 and 4.0477 GHz at the start codes, and 3.9324 and 4.0823 GHz at
the calibrated codes, about 30 MHz or 3.4 bands higher. The swing falls from
0.98 to 0.71 V and the NMOS gate bias falls with the bias code, and both move
the core's share of the tank capacitance. The runs did not separate the two.

## 3. Fix

The loop bench estimates the band again at the calibrated codes before the
whole-deck run, and that run moves its three bands once by the error it sees
if 4.0 GHz still falls outside their fine range.

The same shift bears on the calibration logic. A band chosen at codes other
than the final ones can leave 4.0 GHz outside the fine range, so the band
search must run at calibrated codes, and the calibration that follows it at
the chosen band must not move the codes by more than a fraction of a band.
This is a rule for the sequencer, which is not built yet.
