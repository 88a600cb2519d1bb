# TDC step spread over the corners

## 1. Failure

The first vernier line took its step from inverter sizing alone. The slow line
used 0.3/0.45 um inverters and the fast line 0.6/0.9 um, both loaded by the
arbiter inputs. A 12-stage segment of that line gave the steps below.

| Corner | Step |
|---|---|
| tt | 6.67 ps |
| ss_hot | 10.12 ps |
| ff_cold | 4.42 ps |

The step grows 2.29 times from ff_cold to ss_hot. A 40-stage line needs at
most 1.87 to keep the step under 12 ps at ss_hot while spanning 250 ps at
ff_cold, and even 48 stages allow only 2.26.

## 2. Cause

The step is the difference of two MOS delays, and it follows the MOS drive
over process, supply and temperature. The kit's delay tables give 1.9 for the
same ratio on a plain inverter, and a difference of two delays spreads more.

## 3. Fix

Both lines now use the same 0.6/0.9 um inverter, and each slow stage adds an
rhigh resistor (0.5 by 0.5 um, about 1.8 kohm) in series with its output. The
step becomes mostly an RC delay. rhigh has a temperature coefficient of
-2300 ppm/K, so it falls at 125 C and rises at -40 C while its sheet
resistance moves the other way with the corner, and the two largely cancel
the MOS spread. The same segment then gave the steps below.

| Corner | Step |
|---|---|
| tt | 8.79 ps |
| ss_hot | 8.65 ps |
| ff_cold | 8.00 ps |

Both tables come from the same 12-stage segment, driven by kit inverters and
measured at the 50 % crossings of stages 3 to 12. The resistors cost no
transistors, which kept the line at 40 stages. With the arbiters and the
register attached, the tdc bench gives a fitted step of 9.29 ps at ff_cold,
10.50 ps at tt and 10.84 ps at ss_hot.
