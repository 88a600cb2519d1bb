# DCO and coil

## 1. Design

The DCO is the class-C current-reuse LC core of "A Class-C Type Wideband
Current-Reuse VCO With 2-Step Auto Amplitude Calibration (AAC) Loop"
(section II), carried into SG13G2 with digital codes in place of its
varactor. One PMOS (480 um) drives outp from vdda and one NMOS (160 um) pulls
outn to the source node, so the coil between outp and outn carries the only DC
path. Each gate is driven from the opposite output through a 1.9 pF cap_cmim.
The NMOS gate is biased through 5 kohm from the 3-bit gate-bias DAC, and its
source returns to vss through the 10-bit source-resistor DAC, bypassed by a
9.6 pF tail capacitor. The PMOS gate is biased from outp through 5 kohm, so
the PMOS carries whatever current the NMOS sets and the outputs sit near
0.5 V.

The tank is the 0.5 nH coil (Q = 11 at 4 GHz, pi model outside the block)
with about 3.2 pF. A 6-bit binary bank of switched cap_cmim pairs sets the
band, and a fine array of minimum PMOS capacitors sets the frequency within
it. The fine array hangs behind a 4.5 pF cap_cmim on each side, with its gates
returned to vss through 1 kohm, which brings one device down to about 22 kHz.
Every code input passes a kit inverter, or a kit buffer for the resistor
DAC, inside the block.

## 2. Ports

The ports are listed below in netlist order.

| Port | Direction | Function |
|---|---|---|
| outp, outn | output | tank nodes, to the divider and the peak detector |
| coarse5 .. coarse0 | input | band, binary, a set bit removes capacitance |
| fine_t30 .. fine_t0 | input | fine thermometer units of 32 LSB each |
| fine_b4 .. fine_b0 | input | fine binary bits |
| bias2 .. bias0 | input | gate bias, 7 is strongest |
| res9 .. res0 | input | source-resistor DAC, the current rises with the code |
| vdda, vss | supply | 1.2 V analog supply and ground |

The coil subcircuit has the ports p, n and vss. The vss pin returns its
substrate branches.

## 3. Codes

A higher coarse or fine code gives a higher frequency. The fine code is
32 times the number of set thermometer units plus the binary bits. The DCO
starts at bias 7 and res 0. Bias 7 puts about 0.95 V on the NMOS gate, and the
resistor DAC runs from 30 ohm at res 0 to about 14 ohm at res 1023.

## 4. Results

The dco bench steps the codes in one transient at a 5 ps trapezoidal step.
Every segment is measured from a straight-line fit of its rising zero
crossings, and the slowdown of trapezoidal integration is removed from each
window using its own time steps. Bit weights are taken at band 32 between two
windows of the base code 512, and every carry is built from them by
superposition in 1/f^2. The 1, 2 and 4 LSB weights are derived from a fit of
all binary weights against their device count (see the note on the fine
step). The coarse bank is measured the same way from single-bit changes about
band 32 in 5 ns windows, and the band edges nearest 3.9 to 4.1 GHz that were
not simulated directly come from that superposition.

The figures below come from `signoff sim CONFIG dco --corner C` on the
schematic, with a configuration holding the cells coil and dco and the post
script `python3 scripts/dco_post.py --segments`. Each corner took 6.3 to 6.7
minutes of CPU.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| fmin_ghz | 3.690 | 3.554 | 3.836 | at most 3.9 |
| fmax_ghz | 4.475 | 4.363 | 4.551 | at least 4.1 |
| band_overlap_pct | 38.5 | 29.6 | 54.0 | at least 20 |
| fine_step_khz | 24.2 | 24.4 | 25.4 | at most 40 |
| coarse_4g | 29 | 40 | 17 | |
| fine_4g | 701 | 399 | 488 | |
| kdco_khz | 22.1 | 20.8 | 22.7 | |
| lsb_khz | 22.5 | 20.9 | 23.2 | |
| lsb_direct_khz | 24.3 | 21.4 | 24.8 | |
| idd_ma | 9.26 | 7.41 | 11.48 | |
| swing_v | 0.70 | 0.50 | 0.83 | |
| superposition_error_mhz | 1.9 | 5.4 | 2.2 | |

Current and swing are taken at band 32, fine 512, bias 7 and res 512, and
swing_v is the differential peak amplitude. After a full-scale fine step the
frequency settles within 2 ns to about 0.2 MHz (see the note on the
fine-array bias). The bench starts from a 20 mV differential kick.

The dco_step bench (`signoff sim CONFIG dco_step --corner tt`, band 32, fine
512, bias 7, res 512) gave the frequencies below with the earlier fine array,
about 15 minutes of CPU. It has not been rerun with the present array.

| Maximum step | 5 ps | 2 ps | 1 ps | 0.5 ps |
|---|---|---|---|---|
| Frequency (GHz) | 3.9507 | 3.9546 | 3.9552 | 3.9548 |

## 5. Amplitude and start-up

The amplitude was swept with the resistor code at bias 7, band 32 and fine
512, with the coil and the bench loads, in one transient a corner (30 ns at
res 0 from a 20 mV kick, then 12 ns at each higher code, 8 ps trapezoidal
step, about 1.5 minutes of CPU). These were scratch decks run with ngspice
directly on the same netlists and kit corners, not project benches. Each value is the differential peak over the
last 3 ns of its segment.

| res | tt | ss_hot | ff_cold |
|---|---|---|---|
| 0 | 0.561 V, 7.04 mA | 0.327 V, 5.61 mA | 0.692 V, 8.98 mA |
| 256 | 0.648 V, 8.06 mA | 0.433 V, 6.54 mA | 0.777 V, 9.87 mA |
| 512 | 0.707 V, 8.96 mA | 0.500 V, 6.93 mA | 0.834 V, 11.05 mA |
| 768 | 0.750 V, 9.60 mA | 0.547 V, 7.56 mA | 0.876 V, 12.32 mA |
| 1023 | 0.782 V, 10.07 mA | 0.583 V, 8.18 mA | 0.907 V, 12.46 mA |

The codes for the 0.72 V peak detector target were interpolated from these
rows and then run alone for 30 ns from the kick. The table gives the peak and
current over the last 3 ns.

| Corner | Codes (bias, res) | Peak | Current |
|---|---|---|---|
| tt | 7, 589 | 0.717 V | 9.46 mA |
| ss_hot | 7, 1023 (target not reached) | 0.583 V | 8.18 mA |
| ff_cold | 7, 84 | 0.723 V | 9.53 mA |

Start-up from bias 7 and res 0 was run at every corner with the same kick, at
band 32 (fine 512) and at band 0 (fine 0). The table gives the time for the
differential peak to reach 90 % of its value at 27 to 30 ns, and that value.

| Corner | Band 32 | Band 0 |
|---|---|---|
| tt | 4.8 ns, 0.56 V | 4.0 ns, 0.74 V |
| ss_hot | 14.0 ns, 0.33 V | 8.8 ns, 0.49 V |
| ff_cold | 3.0 ns, 0.69 V | 2.8 ns, 0.90 V |

A bench that starts the DCO at bias 7 and res 0 must allow 16 ns before it
reads the frequency. The frequency also drifts by up to 1.5 MHz with a time
constant near 40 ns after start-up (ff_cold, res 512), which the dco bench
removes by interpolating between base windows.

## 6. Limitations

The current at bias 7 and res 512 is 7 to 11.5 mA, above the 4 mA budget, and
0.72 V is not reached at ss_hot even at res 1023. The two 1 kohm gate returns of
the fine array are estimated to add about 7 % to the tank loss. The phase noise goal of
-104 dBc/Hz at 1 MHz has not been estimated. Mismatch and the crossings of the
corners were not run.
