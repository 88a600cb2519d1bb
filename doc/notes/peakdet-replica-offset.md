# Peak detector: replica bleed ratio and trip spread

## 1. Failure

The first replica used the detector's own bleed resistor (about 130 kOhm) and
a divider tap of exactly 0.6 VDD / 2 times the coupling attenuation. The trip
amplitude came out 21 to 27 % above target at the three corners. A bleed 6.5
times the detector's gave -17 to -7 %, a spread of 10 %.

## 2. Cause

The detector followers conduct only near the tank peaks, so the voltage they
drop is not the static gate-source voltage of the replica at the same average
current. The difference follows the subthreshold slope and so changes with
temperature. Its size also depends on the bleed ratio between replica and
detector.

## 3. Fix

The replica bleed was swept with the divider fixed, at the three corners and
at 0.92, 1.00 and 1.08 times the target amplitude (no comparator load, 490 fF
hold). The table below lists the trip errors against 0.6 VDD.

| Replica bleed, rhigh w = 0.5 um | tt | ss_hot | ff_cold | Spread |
|---|---|---|---|---|
| l = 16 um | +2.4 % | -0.6 % | +4.0 % | 4.6 % |
| l = 20 um | +7.8 % | +6.7 % | +8.5 % | 1.9 % |
| l = 23 um, tap moved | +3.1 % | +2.9 % | +3.4 % | 0.5 % |
| l = 28 um | +15.3 % | +17.0 % | +14.8 % | 2.2 % |

l = 23 um (1.7 times the detector bleed) was kept, and the divider ratio
(lm = 23.67 um, lt = 21.93 um) then centred the trip at tt. The tank common
mode was stepped to 0.55 V and 0.65 V in the same runs and did not move the
trip, because the detector inputs are AC coupled onto the replica's midpoint.
