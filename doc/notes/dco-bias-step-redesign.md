# DCO bias step and swing settling: five redesigns, the fifth adopted

## 1. Failure

Calibration step 1 walks the gate-bias code to 0 at every corner, and the
swing settles for about 250 ns after a code change (design review of the DCO
repair and the logic, D3 and D4). Five redesigns of the core's bias
network were built and run. All settled the swing far sooner, and the third
to fifth made step 1 do the coarse part at a lower resistor code. The fifth
is in the product (section 7); its current at the calibrated codes is still
above the seed design's.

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

## 3. First attempt, not adopted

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

## 4. Second attempt, not adopted

The second attempt kept the 3-bit code on the NMOS gate. A pull-up into a
diode-connected NMOS, bypassed by 0.5 pF, set the gate-bias node, and seven
pull-down segments decoded from the code by kit gates set its level, so the
node stayed under 0.8 kohm at every code. The NMOS gate resistor became
750 ohm, and the PMOS gate was biased through 1 kohm from outn instead of
5 kohm from outp. outn sits at the DC level of outp across the coil and
swings in phase with gp, so the resistor loads the tank by about 0.3 %. The
tank, coil, bank, fine array and resistor DAC were unchanged. Its figures
from the dco bench (schematic, three corners) are listed below.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Swing settling to 0.5 % after start codes to calibrated codes (ns) | 13.5 | 14.0 | 9.75 |
| Step 1 stop, 4.0 GHz band, band 0, band 63 | 5, 5, 5 | 5, 5, 5 | 5, 5, 5 |
| Step 2 result, 4.0 GHz band, band 0, band 63 | 368, 452, 317 | 470, 842, 388 | 323, 345, 228 |
| fine_step (kHz) | 21.4 | 19.7 | 21.2 |
| band_overlap (%) | 35.1 | 29.2 | 50.2 |
| Start-up loop gain, band 0 | 2.49 | 1.87 | 3.15 |
| Loop gain at the calibrated codes, 4.0 GHz band | 1.78 | 1.70 | 1.96 |
| DCO current at the target, 4.0 GHz band (mA) | 5.01 | 4.92 | 5.43 |
| dco bench CPU (s) | 2,118 | 1,956 | 2,212 |

The swing settled in 10 to 14 ns, and the fine-step drift of the first
attempt turned out to be the normal settling of the core and the divider
input after start-up. It was not adopted for three reasons.

1. At res 1023 the swing stays near the tank's voltage limit down to the
   gate voltage at which the oscillation collapses (0.43 to 0.67 V over the
   corners and bands), so no gate voltage gives a swing near the target
   there. The levels were therefore set in two groups, 0.76 to 0.82 V at
   bias 5 to 7 and 0.10 to 0.38 V at bias 0 to 4, and step 1 ends at bias 5
   everywhere. The code then only separates live codes from dead ones, and
   the resistor DAC does the whole calibration.
2. Step 1 reaches bias 5 only through a trial at bias 4, which stops the
   tank. The logic reads a stopped tank in a trial as a dead DCO and
   restarts the sequence, which would repeat without end (the same failure
   as note calibration-dead-read-in-trial).
3. The dco bench's CPU doubled, the start-up gain at band 0 at ss_hot
   stayed under 2 (1.87), and the DCO current at the target rose to 5.4 mA
   at ff_cold.

## 5. Third attempt, not adopted

The third attempt kept the stiff gate network of the second and moved step 1
to where the tank is current limited. Step 1 walked the bias code at res 869
instead of res 1023 (start-up stayed at bias 7, res 1023), the eight gate
levels were spread in steps of 40 to 70 mV from 0.84 V down to 0.49 V at tt,
the NMOS coupling capacitor was cut from 36 um to 26 um a side, so that the
DC current grows less with the swing, and 2.5 kohm from the PMOS gate to vss
held gp about 30 % below outn for drain headroom at ss_hot, band 0. Its
figures from the dco bench (schematic) are listed below, for the 4.0 GHz
band, band 0 and band 63 where three figures are given.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Step 1 stop | 3, 4, 2 | 4, 6, 3 | 3, 3, 2 |
| Step 2 result | 869, 869, 855 | 716, 802, 756 | 777, 869, 649 |
| Least swing of any trial (V) | 0.443, 0.443, 0.463 | 0.518, 0.495, 0.487 | 0.542, 0.478, 0.621 |
| Swing settling to 0.5 % after a code step (ns) | 28.25 | 26.0 | 22.0 |
| Start-up loop gain, start codes | 2.76, 2.31, 3.37 | 2.40, 1.79, 2.73 | 3.07, 2.83, 3.98 |
| Loop gain at the calibrated codes | 1.53, 1.50, 1.59 | 1.48, 1.47, 1.49 | 1.75, 1.68, 1.85 |
| DCO current at the target, bias 7 (mA) | 5.94 | 5.70 | 6.78 |
| fine_step (kHz) | 20.6 | 19.5 | 27.2 |
| dco bench CPU (s) | 1,851 | 2,083 | 1,897 |

Step 1 ended strictly inside the bias range at every corner and band, and
every trial kept the tank well above the low threshold (0.29 to 0.35 V).
Scratch runs with the gate driven from a source showed why step 1 has to
walk near the top of the resistor range: at ss_hot, band 0 no gate voltage
reaches the target below about res 800, because the NMOS runs out of drain
headroom, while at ff_cold, band 63 the tank stayed voltage limited down to
about 0.53 V of gate with the larger coupling capacitor.
It was not adopted for four reasons.

1. Step 2 ended at res 869, its step-1 code, at three of the nine corners
   and bands, so the SAR found the swing at the step-1 code barely above the
   target and the window's upper spare was used up.
2. The swing settled in 22 to 28 ns, against about 14 ns in the second
   attempt and the 20 ns the attempt aimed at.
3. The DCO current at the target rose to 5.7 to 6.8 mA, and the start-up
   gain at band 0, ss_hot stayed under 2 (1.79).
4. The dco bench's CPU doubled, and the logic, which still walks step 1 at
   the start-up code, was not changed to match.

## 6. Fourth attempt, not adopted

The fourth attempt keeps the stiff gate network of the second and the
smaller NMOS coupling capacitor of the third, walks step 1 at res 840, and
strengthens the resistor DAC so that ss_hot, band 0 reaches the target with
its source lower. Its changes to the present netlist are listed below. The
coil, coarse bank and fine array are unchanged. The netlist is not in the
product, so the table holds what is needed to build it again.

| Part | Present DCO | Fourth attempt |
|---|---|---|
| Gate-bias node vbn | rhigh divider into a 2/0.5 diode, three binary pull-down branches | rhigh pull-up (w 1u, l 0.95u) into a 5/1 diode to vss, 18u x 18u cmim bypass |
| Bias code decode | three inverters | thermometer decode of kit gates (nor3, nor2, a21oi, inv, o21ai, nand2, nand3), segment k on below code k |
| Pull-down segments | 38.6u rhigh, m 4, 2 and 1 | seven rhigh segments (w 0.5u, l 1.92, 2.17, 2.43, 2.68, 2.94, 3.19 and 1.35u for segments 1 to 7), each through a 1/0.13 NMOS switch |
| NMOS gate resistor | 5 kohm rhigh from vbn | 0.8 kohm rppd (w 1u, l 2.9u) |
| PMOS gate bias | 5 kohm rhigh from outp | 1.06 kohm rppd (w 1u, l 3.85u) from outn, 2.9 kohm rhigh (w 1u, l 1.84u) to vss |
| NMOS coupling cap | 36u x 36u | 26u x 26u |
| Resistor DAC branches | rppd l 36u, switches w 0.5u | rppd l 26u, switches w 0.7u (1.4 times the conductance a code) |

The gate levels per bias code (DC, gate-bias section alone) are listed below.
The network draws about 370 uA at tt, averaged over the codes.

| Bias | tt (V) | ss_hot (V) | ff_cold (V) |
|---|---|---|---|
| 7 | 0.792 | 0.844 | 0.761 |
| 6 | 0.706 | 0.740 | 0.688 |
| 5 | 0.669 | 0.694 | 0.656 |
| 4 | 0.632 | 0.649 | 0.624 |
| 3 | 0.595 | 0.605 | 0.591 |
| 2 | 0.558 | 0.563 | 0.557 |
| 1 | 0.520 | 0.522 | 0.523 |
| 0 | 0.483 | 0.481 | 0.488 |

Scratch transients of the DCO with the coil and the whole deck's tank loads
at 5 ps gave the calibration figures below. Step 1 read each code 15 ns
after its change at res 840, step 2 applied the logic's SAR to a resistor
sweep at the kept code, and the settling is the time after a step from the
start codes to the calibrated codes until the swing stays within 0.5 % of
its final value.

| Corner, band | Step 1 stop | Step 2 result | Least trial swing (V) | Settling (ns) | Current at calibrated codes (mA) |
|---|---|---|---|---|---|
| tt, band 35 | 3 | 667 | 0.581 | 27.5 | 5.61 |
| tt, band 0 | 4 | 714 | 0.546 | 24.3 | 6.46 |
| tt, band 63 | 2 | 652 | 0.594 | 31.0 | 4.86 |
| ss_hot, band 48 | 3 | 738 | 0.487 | 31.5 | 5.38 |
| ss_hot, band 0 | 5 | 773 | 0.473 | 22.3 | 7.05 |
| ff_cold, band 19 | 3 | 673 | 0.617 | 22.8 | 6.42 |
| ff_cold, band 63 | 1 | 778 | 0.535 | 30.3 | 5.28 |

ss_hot, band 63 and ff_cold, band 0 were not run. The dco bench (`signoff
sim signoff/osarq.toml dco --corner C -j 1`, schematic) gave the figures
below, with every row of the specification met at the three corners.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| fmin / fmax (GHz) | 3.723 / 4.301 | 3.586 / 4.165 | 3.870 / 4.440 |
| band_overlap (%) | 29.4 | 29.2 | 45.1 |
| fine_step (kHz) | 35.2 | 20.0 | 38.4 |
| Start-up loop gain, 4.0 GHz band, band 0, band 63 | 2.85, 2.38, 3.47 | 2.66, 1.96, 3.01 | 2.96, 2.74, 3.86 |
| bank_loss_band63 (%) | 1.73 | 1.26 | 2.23 |
| knee_margin (%) | 21.3 | 16.1 | 22.4 |
| dco bench CPU (s) | 1,420 | 1,550 | 1,379 |

Step 1 ended inside the bias range and step 2 inside its window at every case
run, and no trial came near the low threshold. The settling of 22 to 32 ns
fits well inside a calibration trial, whose first read comes 104 ns after a
code change. With the gate driven from a source the settling at tt was still
24 ns, so it is set by the swing's own recovery near the kept gate level and
not by the gate network. The design was not adopted for four reasons.

1. The step 1 reads near the kept code still moved by 0.5 to 4 % over their
   last 3 ns, so the kept codes come from reads that had not settled. At
   ss_hot, band 0 the read at the kept code was 0.713 V against 0.684 V and
   still falling, and the code may end one lower.
2. The DCO current at the calibrated codes is 4.9 to 7.1 mA, against about
   4.2 mA settled at tt at the present design's calibrated codes, because the 2.9 kohm from gp
   and the 0.8 kohm gate resistor load the tank, and the gate network adds
   about 0.37 mA.
3. band_overlap fell from about 37 % to 29 % at tt and ss_hot, fine_step rose
   to 35.2 kHz at tt and 38.4 kHz at ff_cold against a limit of 40 kHz, and
   the start-up gain at band 0, ff_cold fell from 3.17 to 2.74. The start-up
   gain at band 0, ss_hot rose from 1.78 to 1.96, still under 2.
4. Adoption needs the logic to walk step 1 at res 840, new calibration runs
   at every corner, the loop bench's search and presets, the plant table and
   the power presets, none of which was run on this netlist.

## 7. Fifth attempt, adopted

The fifth attempt is the fourth with two changes. The NMOS gate takes vbn
through 2.9 kohm of rhigh instead of 0.8 kohm of rppd, so both outputs see
the same 2.9 kohm bias load (gn follows outp through Xccn, gp follows outn
through Xccp), lighter than the seed design's 5 kohm from vbn plus 5 kohm from
outp to gp across the two outputs. The NMOS coupling cap is back at 36 um,
because at 26 um the gate drive fell and bias 1 swung only 0.29 V at ss_hot,
under 0.6 of the target, in a trial that step 1's binary search makes. Step 1
runs its trials at res 840 (amp_cal parameter RES_STEP1).

Scratch transients (light deck, 20 ps steps, 45 ns a code, each code read over
its last 8 ns, from a scratch script that is not committed) gave
the figures below for the three variants at the 4.0 GHz band. Variant A is
the fourth attempt, B has the 2.9 kohm NMOS gate resistor, C is B with the
36 um coupling cap.

| Variant, corner, band | Step 1 stop (trials) | Least trial swing (share of target) | Step 2 result | Current at target (mA) | Longest settling (ns) |
|---|---|---|---|---|---|
| A, tt, 34 | 3 (7, 3, 1, 2) | 0.54 | 685 | 5.72 | 34 |
| B, tt, 34 | 3 (7, 3, 1, 2) | 0.59 | 660 | 5.66 | 41 |
| C, tt, 34 | 2 (7, 3, 1, 2) | 0.80 | 640 | 5.45 | 37 |
| A, ss_hot, 48 | 3 (7, 3, 1, 2) | 0.34 | 765 | 5.49 | 32 |
| B, ss_hot, 48 | 3 (7, 3, 1, 2) | 0.42 | 738 | 5.44 | 39 |
| C, ss_hot, 48 | 2 (7, 3, 1, 2) | 0.63 | 785 | 5.24 | 39 |
| C, ss_hot, 0 | 4 (7, 3, 5, 4) | 0.67 | 778 | 6.77 | 38 |
| B, ff_cold, 18 | 3 | 0.82 | 663 | 6.50 | 40 |
| B, ff_cold, 63 | 1 | 0.72 | 795 | 5.32 | 39 |

The least trial swing counts step 1's trials and step 2's SAR codes
(interpolated on the sweep). C meets the 0.6 share in every case run, ends
step 1 strictly inside the bias range and step 2 under 869, and settles every
code step in under 40 ns, inside the 56 ns before pd_rst falls. It was
adopted. The dco bench now runs both calibration steps at the 4.0 GHz band in
its own run and prints these figures (DCO datasheet, section 5).

What is still missed: the current at the calibrated codes is 5.2 to 6.8 mA
against about 4.2 mA for the seed design at the same swing. The gate-bias
section draws about 0.37 mA, the 2.9 kohm from gp about 0.15 mA, and the rest
comes from a wider conduction angle at the higher gate bias that step 1
keeps. The end bands were run at ss_hot, band 0 (C) and ff_cold (B) only.
In the sign-off run of 1f7d228 the start-up loop gain at band 0 is 2.71,
2.20 and 3.18 at tt, ss_hot and ff_cold, so dco_start_gain_band0 is met.

## 8. Fix

The fifth attempt is in the product. The current at the calibrated codes
stays pending (dco_bias_step). A deeper class-C bias at the kept code, or a
gate-bias section with less static current, are the directions left.

## 9. Runs

First attempt: `signoff sim signoff/osarq.toml dco --corner C -j 1` at
ss_hot and ff_cold on the redesign (schematic), and scratch transients of
the DCO with the coil and the whole deck's tank loads at 5 ps for the gate
DAC table and the settling causes. Second attempt: the same command at tt,
ss_hot and ff_cold on its final netlist, and scratch transients and DC runs
of the gate-bias node. Third attempt: the same command at tt, ss_hot and
ff_cold on its final netlist, which is not in the product, with
scratch transients for the gate levels. Fourth attempt: the same command at
the three corners, with scratch transients for the gate levels, the searches
and the settling. None of the first four ran the calibration, loop, model,
power or deadcheck benches.

Fifth attempt: scratch transients at tt, ss_hot and ff_cold for the three
variants as listed in section 7, then the dco, loop and model benches on the
adopted netlist (DCO datasheet, section 5; loop datasheet).
