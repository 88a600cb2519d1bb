# Bias: wide single-finger PMOS carries too little current

## 1. Failure

The first beta-multiplier draft used single-finger PMOS mirrors of 20 um and
80 um. The 4x output mirror delivered 31 uA where 270 uA was expected, and the
unit current came out near 30 uA at every corner.

## 2. Cause

In the kit's PSP model the drain current of a single-finger sg13_lv_pmos stops
scaling with width above about 10 um. An operating-point run at tt
(l = 0.5 um, vsg = 0.8 V, vsd = 0.6 V) gave the currents per width below.

| w (um), one finger | nmos (uA/um) | pmos (uA/um) |
|---|---|---|
| 1  | 77.8  | 16.4 |
| 10 | 93.8  | 14.5 |
| 20 | 101.3 | 11.9 |
| 40 | 108.8 | 4.3  |
| 80 | 115.2 | 2.2  |

The nmos scales normally. A pmos of w = 80 um and ng = 8 carried 10 times the
current of the single-finger device at the same bias.

## 3. Fix

Every wide device in the bias is split into fingers of 5 um (w/ng = 5 um), with
junction areas and perimeters for the shared drains. The same rule should be
kept for any sg13_lv_pmos above 10 um in other blocks.
