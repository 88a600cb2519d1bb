# DCO bias step and swing settling: first redesign, not adopted

## 1. Failure

Calibration step 1 walks the gate-bias code to 0 at every corner, and the
swing settles for about 250 ns after a code change (design review of the DCO
repair and the logic, D3 and D4). A redesign of the core's bias network was
built and run at ss_hot and ff_cold. It settled the swing, but it missed
rows that the present DCO meets, so the present DCO stays in the product and
D3 and D4 stay open.

## 2. Cause

Two bias nodes are slow. The NMOS gate bias vbn comes from an rhigh divider
into a diode and reaches the gate through 5 kohm, which carries the coupling
capacitor and the gate of the 320 um NMOS (about 2.8 pF), so vbn and gn
settle at about 30 ns a time constant. With vbn made stiff, the PMOS gate gp
(biased from outp through 5 kohm, about 2.8 pF) still held the output common
mode and the swing at about 16 ns a time constant.

The gate voltage has too little authority over the swing where the tank is
voltage limited. A gate DAC with a stiff diode node and a current ratio of 15
between bias 7 and bias 0 moved the gate from 0.77 V to 0.53 V, with the
swings at res 1023 given below.

| Bias | ff_cold, band 63 | ss_hot, band 0 |
|---|---|---|
| 7 | 1.157 V, 9.23 mA | 0.714 V, 7.40 mA |
| 5 | 1.154 V, 8.87 mA | 0.706 V, 6.70 mA |
| 3 | 1.148 V, 8.07 mA | 0.678 V, 6.12 mA |
| 1 | 1.128 V, 6.98 mA | 0.489 V, 4.66 mA |
| 0 | 1.091 V, 6.05 mA | 0.059 V, dying |

At ff_cold, band 63, every code stays far above the 0.756 V target, while at
ss_hot, band 0, the low codes stop the oscillation. No gate voltage range
serves both.

## 3. Redesign that was run

The NMOS gate took a fixed 0.78 V from a diode-connected NMOS bypassed by
1 pF, the gate resistors became 1 kohm (NMOS) and 2 kohm (PMOS) of rppd, and
the 3-bit code switched three branches of source conductance (about 6.8 mS an
LSB) beside a resistor DAC scaled to about 7.5 mS, as the coarse and fine parts
of one conductance. Its figures from the dco bench are listed below.

| Figure | ss_hot | ff_cold |
|---|---|---|
| Swing settling to 0.5 % after start codes to calibrated codes | 12.75 ns | 11.5 ns |
| Step 1 stop, 4.0 GHz band, band 0, band 63 | 3, 5, 2 | 1, 1, 1 |
| Step 2 result, 4.0 GHz band, band 0, band 63 | below 154, 673, 550 | 753, 948, 315 |
| fine_step | 47.3 kHz | 21.1 kHz |
| Start-up loop gain, band 0 | 1.85 | 3.11 |
| DCO current at the target, 4.0 GHz band | 5.09 mA | 5.13 mA |
| dco bench CPU | 2,115 s | 2,145 s |

It was not adopted for four reasons.

1. fine_step read 47.3 kHz at ss_hot against the specification's 40 kHz. The
   frequency at the base code still rose by 0.47 MHz over the first 90 ns of
   the tuning run, and a weight window took up part of that drift. The node
   behind the drift was not found.
2. Step 2 landed outside its window of 154 to 869 at ss_hot (4.0 GHz band)
   and ff_cold (band 0). With step 1 searching at res 1023, step 2 can land
   anywhere from 1 - LSB / span to the top of its range. A step 1 at res 869
   and a bias LSB of about 0.7 of the resistor span would keep it inside,
   which changes the logic and the bias range together.
3. The 3-bit code no longer acts on the gate, which departs from the
   specification's 3-bit gate-bias DAC and from the seed design, where step 1
   sets the gate bias of the negative-Gm pair.
4. The bench was not run at tt, and its CPU doubled.

## 4. Fix

Open. The next attempt keeps the stiff gate network (the settling fix above
holds regardless of the code's topology), traces the frequency drift before
the fine weights are read, and settles the code split between the bias and
resistor steps together with the logic's step 1 start code.

## 5. Runs

`signoff sim signoff/osarq.toml dco --corner C -j 1` at ss_hot and ff_cold
on the redesign (schematic), and scratch transients of the DCO with the coil
and the whole deck's tank loads at 5 ps for the gate DAC table and the
settling causes.
