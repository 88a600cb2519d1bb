# DCO start codes below the swing target

## 1. Failure

The calibration was planned to start at bias 7 and res 0. There the first-cut
DCO swung 0.561, 0.327 and 0.692 V (differential peak at band 32, fine 512)
at tt, ss_hot and ff_cold, against peak detector targets of 0.720, 0.684 and
0.756 V, so a bias search at res 0 could never find a code above the
reference. At res 512 the core drew 7 to 11.5 mA against a 4 mA budget.

## 2. Cause

Three things added up.

1. res 0 was the weakest resistor code, because the current rises with the
   code. The strongest code is res 1023.
2. The lossy coarse bank (see the note on the coarse bank loss) took up to
   59 % of the tank's loss at the upper bands.
3. The NMOS gate sat at 0.96 V (tt, bias 7) above a source near 0.15 to
   0.18 V, so the NMOS ran in triode at its operating point. At ss_hot, band
   16, res 1023 the operating point had outn at 0.467 V, the source at
   0.153 V and the gate at 0.911 V, with a drain conductance of 7 mS. With the
   bank already repaired, that core gave only 0.09 V of swing per mA (0.563 V
   at 5.71 mA for res 0, 0.741 V at 8.11 mA for res 1023).

## 3. Fix

The start codes are now bias 7 and res 1023, and both calibration steps search
downward from them. The core was resized so that the swing at the start codes
is above the target at every corner and band, and so that the target falls
inside the resistor range (see the note on the resistor range).

| Change | First cut | Present |
|---|---|---|
| NMOS | 160 um | 320 um |
| NMOS gate at bias 7, tt | 0.96 V, from a divider of vdda | 0.79 V, divider into a diode NMOS |
| Resistor DAC base branch | 30 ohm | 5 kohm |
| Resistor DAC branch, LSB | 27.3 kohm | 18.7 kohm |

The lower gate bias takes the NMOS out of triode, and the swing per mA rose to
about 0.14 V/mA at ss_hot (0.841 V at 6.47 mA and 0.572 V at 3.99 mA at band
40 with the gate at 0.71 V at ss_hot and a 60 ohm base branch, one of the steps on the
way). The figures of the present core are in the datasheet.

## 4. Runs

The first-cut figures come from the scratch amplitude sweeps of the first
datasheet (the coil and 40 fF stand-in loads, 8 ps trap). The core figures
come from scratch decks in build/dco (t_tr.py and t_op.py, the DCO with the
coil and the whole deck's tank loads, 5 ps trap, 40 ns from a 20 mV kick,
schematic).
