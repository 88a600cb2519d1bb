# DCO and coil

## 1. Design

The DCO is the class-C current-reuse LC core of "A Class-C Type Wideband
Current-Reuse VCO With 2-Step Auto Amplitude Calibration (AAC) Loop"
(section II), carried into SG13G2 with digital codes in place of its
varactor. One PMOS (480 um) drives outp from vdda and one NMOS (320 um) pulls
outn to the source node, so the coil between outp and outn carries the only DC
path. Each gate is driven from the opposite output through a 1.9 pF cap_cmim.
The PMOS gate is biased from outn through 1.06 kohm and held about 30 % lower
by 2.9 kohm to vss, so the PMOS carries whatever current the NMOS sets and
the NMOS keeps its drain headroom at ss_hot. The NMOS gate takes the gate-bias
node vbn through 2.9 kohm, so both outputs see the same bias load. Its
source returns to vss through the 10-bit source-resistor DAC, bypassed by a
9.6 pF tail capacitor.

The gate-bias node vbn is a pull-up into a diode-connected NMOS (5 um /
1 um) with an 18 um square bypass, so the gate voltage follows the core's
own threshold over the corners and a code step settles in a few ns. Seven
pull-down segments, decoded from the 3-bit code by kit gates, set the
levels from about 0.79 V at bias 7 to 0.48 V at bias 0 at tt. The
source-resistor DAC is a weak 5 kohm base branch in parallel with binary
rppd branches of 13.5 kohm / 2^k, each with its own switch. Calibration
step 1 searches the gate bias at res 840, where the tank is current limited,
and step 2 searches the resistor code at the kept bias.

The tank is the 0.5 nH coil (Q = 11 at 4 GHz, pi model outside the block)
with about 3.2 pF. A 6-bit binary bank of switched cap_cmim pairs (LSB about
29 fF a side) sets the band. A set bit opens its NMOS switch and lifts both
switch nodes to vdda through a small PMOS and an rhigh resistor, 4.8 kohm for
the MSB and doubling for each lower bit, so the removed capacitor floats and
adds almost no loss (see section 5). The fine array of minimum PMOS
capacitors hangs behind a 4.5 pF cap_cmim on each side, with its gates
returned to vss through 1 kohm, which brings one device down to about 22 kHz.
Every coarse and fine input passes a kit inverter, and every resistor DAC
input a kit buffer, inside the block.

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
starts at bias 7 and res 1023, its strongest codes, where the swing is above
the peak detector's target (0.6 VDD differential peak) at every corner, at the
band that holds 4.0 GHz and at both end bands. Both calibration steps then
search downward: the bias code first, at res 1023, and then the resistor code.
At res 0 only the base branch conducts, and the core carries a few hundred
microamperes and may not oscillate.

The table gives the settings estimated from the resistor and switch sizes.

| Code | Setting |
|---|---|
| bias 7 | NMOS gate about 0.79 V at tt |
| res 1023 | about 20 ohm to vss |
| res 512 | about 40 ohm |
| res 154 | about 130 ohm |
| res 0 | 5 kohm |

## 4. Tuning

The dco bench is a command bench (`python3 scripts/dco_bench.py`) that runs
its decks on the DCO with the coil and the whole deck's tank loads (the
tank_loads fixture: peak detector and comparator, quadrature divider,
pre-drivers, lane drivers with their sixteen lane loads, converters and wire
loads). Every transient uses trap at a fixed step and starts from a 20 mV
differential kick at 0.5 ns. The survey and the tuning run take 5 ps, and
the swing and step runs of section 5 take 20 ps. Each code input is driven
through 1 kohm with 30 ps edges. The bench first finds the band that holds
4.0 GHz from a survey of bands 0, 16, 32, 48 and 63 at fine 512 (20 ns at
band 0 and 12 ns at each other band, the frequency over the last 6 ns, and a
straight line of 1/f^2 against the band). A tuning run at that band then
measures the fine weights between windows of the base code 512, the band at
fine 0 and 1023, and the six bands with one coarse bit flipped from it
(14 ns each, 8 ns of settling). fmin_ghz and fmax_ghz come from the end-band
runs of section 5, which spend their first 12 ns at band 0, fine 0 and at
band 63, fine 1023, each read over its last 5 ns. The band edges for the
overlap come from the single-bit changes by superposition in 1/f^2, and
superposition_error_mhz gives the largest difference between a directly
measured band edge and the model. The 1, 2 and 4 LSB weights are derived from
a fit of all binary weights against their device count (see the note on the
fine step). The slowdown of trapezoidal integration is removed from every
window using its own time steps.

The table gives the tuning figures of an earlier design and bench at each
corner, all at bias 7 and res 1023, from `signoff sim CONFIG dco --corner C`,
where CONFIG runs the bench as `python3 scripts/dco_bench.py` with the cells
coil, dco, peakdet, comparator, div2, phase_buffer, cml2cmos and bias
(schematic). The tables of section 5 come from the same three runs, and the
calibration bench takes its band table from the coarse_4g and fine_4g rows.
Section 8 gives the figures of the present bench.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| fmin_ghz | 3.713 | 3.581 | 3.852 | at most 3.9 |
| fmax_ghz | 4.305 | 4.174 | 4.431 | at least 4.1 |
| band_overlap_pct | 37.7 | 37.0 | 48.7 | at least 20 |
| fine_step_khz | 27.8 | 26.4 | 33.3 | at most 40 |
| swing_band | 35 | 48 | 19 |  |
| base_band | 35 | 48 | 19 |  |
| coarse_4g | 34 | 48 | 18 |  |
| fine_4g | 448 | 205 | 551 |  |
| kdco_khz | 20.7 | 19.6 | 20.6 |  |
| lsb_khz | 21.8 | 20.7 | 20.5 |  |
| lsb_direct_khz | 26.6 | 25.4 | 22.9 |  |
| superposition_error_mhz | 2.6 | 4.0 | 1.5 |  |

That bench took 1,060 to 1,190 s of CPU a corner (ngspice processes, user
and system time, with the machine loaded), listed as cpu_s by the bench.

The tuning run holds the start codes for 70 ns before the first fine
weight. In the redesigned DCO the frequency there falls by about 2.5 MHz
with a time constant of about 10 ns after start-up (tt), and with 20 ns the
carry step read 224 kHz; with 70 ns it read 23.2 kHz (tuning run alone at
tt, commit 6f21c00 with the longer hold, schematic).

## 5. Amplitude, start-up and loss

At the band that holds 4.0 GHz the bench starts the DCO at bias 7 and res
1023, holds it for 15 ns, and then steps the resistor code down through 869,
768, 640, 512, 400, 300, 224, 154 and 128, 10 ns each, at a 20 ps step. Swing is
half the differential peak-to-peak over the last 4 ns of a segment, taken from
the largest positive and the largest negative cycle peak there. Each cycle
peak is the vertex of the parabola through its top three samples, so 11 to 14
points a cycle read the crest about as the 5 ps runs did (section 8). The
current is the mean supply current over the whole cycles of the same window.
At band 0 and band 63 the run first holds the band's outer fine code (fine 0
at band 0, fine 1023 at band 63) for 12 ns, which gives fmin and fmax, then
fine 512 for 8 ns, and steps through 869, 640, 400, 154 and 128. The start-up time
is the time from the kick until the crest of a cycle (the mean of a positive
peak and the negative peak after it) first reaches 90 % of the swing at the
end of the start segment. The bench no longer runs bias 6 and bias 4, whose
target codes (res_target_bias6 and res_target_bias4) no row reads, and section
6 gives their last figures. The code at the target is the lowest code whose
swing reaches 0.6 VDD, interpolated linearly between the codes run. Every
sweep reaches past the 154 to 869 window of the target-code rows at both
ends (1023 and 128), so a code just outside the window is measured. A
target beyond a sweep is read on the straight line through the two end codes
on that side, so the figure lies beyond the sweep and the row fails, and the
bench fails when that end segment does not rise. A code that leaves under
50 mV of swing in its window has stopped the tank and reads zero swing. The
current at the target (idd_target_ma) follows the same rule. The sweeps run at the
band that the survey picks (swing_band). Should the tuning run find that this
band misses 4.0 GHz, the bench reruns the tuning at the band its own model
picks, and base_band then differs from swing_band by one.

The knee of swing against current is the swing at the first point, going up
in current, after which the slope falls below half of the current-limited
slope, taken as the largest ratio of swing to current among the points. When
the slope never falls that far, the knee lies above the strongest code and
the bench prints the largest swing with knee_reached = 0. knee_margin_pct is
1 - target / knee.

The loop gain is the small-signal negative conductance of the core over the
tank's loss conductance, at the start codes. Two AC runs drive a current
between the outputs from 3.0 to 5.5 GHz in 1 MHz steps. The first has the
whole DCO at its operating point and gives the net conductance G_net where the
admittance turns capacitive. The second has the two core transistors removed
(the coupling capacitors, gate resistors, bank, fine array and loads stay) and
the outputs held at the core's operating level through 1 Mohm, and gives the
tank's conductance G_tank at its own resonance. The loop gain is
(G_tank - G_net) / G_tank, and rp_ohm is 1 / G_tank. A third AC run, at
band 63 alone, has every bank pull-up resistor replaced by 1 Gohm, and
bank_loss_band63_pct is the share of G_tank that the pull-ups add. At band 0
every coarse bit is clear and the same figure read 0.00 at every corner, so
that run was dropped.

The earlier bench's sweep at the band that holds 4.0 GHz (5 ps, swing as
half the largest sample less the smallest) gave the swing and current below.

| res | tt | ss_hot | ff_cold |
|---|---|---|---|
| 1023 | 0.998 V, 8.26 mA | 0.868 V, 7.00 mA | 1.108 V, 9.93 mA |
| 869 | 0.970 V, 7.83 mA | 0.839 V, 6.63 mA | 1.079 V, 9.41 mA |
| 768 | 0.948 V, 7.48 mA | 0.816 V, 6.32 mA | 1.056 V, 8.99 mA |
| 640 | 0.912 V, 6.96 mA | 0.779 V, 5.88 mA | 1.020 V, 8.34 mA |
| 512 | 0.864 V, 6.28 mA | 0.727 V, 5.32 mA | 0.972 V, 7.51 mA |
| 400 | 0.805 V, 5.58 mA | 0.662 V, 4.71 mA | 0.915 V, 6.72 mA |
| 300 | 0.725 V, 4.81 mA | 0.570 V, 3.97 mA | 0.842 V, 5.78 mA |
| 224 | 0.622 V, 3.98 mA | 0.452 V, 3.21 mA | 0.754 V, 4.78 mA |
| 154 | 0.420 V, 2.82 mA | 0.241 V, 2.29 mA | 0.594 V, 3.69 mA |

The amplitude figures at that band are listed below. res_target_bias6 and
res_target_bias4 are interpolated from three codes only (1023, 512 and 300),
and a value of 300 means that the target is reached at 300 or lower.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| target_v | 0.720 | 0.684 | 0.756 |  |
| swing_start_v | 0.998 | 0.868 | 1.108 | above target |
| idd_start_ma | 8.26 | 7.00 | 9.93 |  |
| startup_ns | 2.25 | 3.00 | 1.75 |  |
| res_target | 296 | 438 | 226 | 154 to 869 |
| idd_target_ma | 4.77 | 4.92 | 4.80 | budget 4 |
| knee_v | 0.864 | 0.868 | 0.842 |  |
| knee_reached | 1 | 0 | 1 |  |
| knee_margin_pct | 16.7 | 21.2 | 10.2 | at least 10 at ss_hot |
| res_target_bias6 | 302 | 461 | 300 |  |
| res_target_bias4 | 328 | 478 | 300 |  |
| loop_gain | 2.95 | 2.40 | 3.47 | at least 2 at ss_hot |
| rp_ohm | 131.3 | 131.1 | 131.0 |  |

The earlier bench's end-band runs gave the figures below, with the same
start codes.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| swing_start_band0_v | 0.934 | 0.733 | 1.082 | above target |
| startup_band0_ns | 2.75 | 4.50 | 2.00 |  |
| res_target_band0 | 397 | 819 | 299 | 154 to 869 |
| loop_gain_band0 | 2.44 | 1.78 | 3.17 |  |
| rp_band0_ohm | 109.5 | 97.3 | 120.4 |  |
| bank_loss_band0_pct | 0.00 | 0.00 | 0.00 | at most 5 |
| swing_start_band63_v | 1.053 | 0.914 | 1.175 | above target |
| startup_band63_ns | 1.75 | 2.50 | 1.50 |  |
| res_target_band63 | 262 | 370 | 166 | 154 to 869 |
| loop_gain_band63 | 3.60 | 2.74 | 4.53 |  |
| rp_band63_ohm | 159.5 | 149.7 | 169.0 |  |
| bank_loss_band63_pct | 1.80 | 1.32 | 2.34 | at most 5 |

Three runs at the band of the survey search the amplitude codes as the
calibration logic does, on the light deck at 20 ps steps. The first holds
the start codes for 25 ns, then steps the gate bias from 7 down to 0 at
res 840, 60 ns a code. The bench applies step 1's binary search (7, then
halving between 0 and 7) to the swings read there. The second run sweeps the
resistor code from 1023 down to 128 at the kept bias, and the bench applies
step 2's SAR to that line. A SAR trial outside the codes swept fails the
bench. The third starts at the start codes and takes the
two kept codes for 200 ns. Each code's swing is read over its last 8 ns,
after its slope, and a code counts as settled once every cycle's rms stays
within 0.5 % of its final value. A code whose rms still moves by over
0.02 % a ns at its read, or whose last cycle is still outside 0.5 %, is
counted as unsettled, and one that stopped the tank reads zero. The bench fails unless the run at the calibrated codes
settles 40 ns before its end. The figures printed are listed below.

| Figure | Meaning |
|---|---|
| cal_slope_pct_ns | largest slope of a code's rms at its read (printed first) |
| cal_bias, cal_bias_trials | kept bias and the number of step-1 trials |
| cal_res | kept resistor code |
| cal_walk_biasN_v, cal_sweep_resN_v | swing at each code of the two runs |
| cal_least_trial_v, cal_least_trial_ratio | least swing of a code that either search tries, and its share of the target |
| cal_code_settle_ns | longest settling of a code step in the two runs |
| cal_unsettled_codes, cal_unsettled_ratio | codes not settled at their read, and the largest swing among them as a share of the target |
| settle_ns, settle_swing_v, settle_slope_pct_ns | settling after the step from the start codes to the kept codes, the swing there and its end slope |
| cal_error_pct, cal_imbalance_pct, cal_idd_ma | swing error, output imbalance and current at the kept codes |

The target-code rows are judged at bias 7. The bench also gives the code at
the target at the bias that step 1 keeps at the 4.0 GHz band, and prints
that bias beside each figure. At the 4.0 GHz band the figure comes from the
second calibration run. At band 0 and band 63 a run of its own holds the
start codes for 15 ns and then steps to the kept bias at res 1023, 869, 640,
400, 154 and 128, 10 ns each, read as the bias-7 sweeps are. Step 1 is not
run at the end bands, so these figures use the 4.0 GHz band's bias, which is
what the calibration keeps when it runs at that band.

| Figure | Meaning |
|---|---|
| res_target_kept, res_target_kept_bias | code at the target at the kept bias, 4.0 GHz band, and that bias |
| res_target_kept_bandN, res_target_kept_bandN_bias | the same at band 0 and band 63 |
| swing_kept_bandN_resR_v | swing at each code of the end-band run at the kept bias |
| swing_bandN_resR_v | swing at each code of the end-band run at bias 7 |

The DCO was redesigned after the figures of the tables above and of
section 8 were taken (note dco-bias-step-redesign, section 7). Those
tables describe the earlier DCO. The sign-off run's log gives the present
figures at every corner.

The target codes of the present DCO and bench are listed below, from
`signoff sim signoff/osarq.toml dco --corner C -j 1 --out build/new-C`
(schematic), at commit 6b8ad94 for ff_cold, 84e18b3 for tt and f627539 for
ss_hot. The commits differ in printed figures and the settling rule of the
search codes only, not in the decks. The ff_cold swings at res 154 and 128 of band 63
were read from that run's data file with the bench's own sweep_rows,
because 6b8ad94 did not print them yet. At ff_cold the target at band 63 lies below res 154,
and the row dco_res_target_band63 is missed (note on the DCO target code at
band 63, ff_cold).

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| res_target | 215.6 | 252.2 | 217.3 | 154 to 869 |
| res_target_band0 | 316.5 | 414.5 | 279.1 | 154 to 869 |
| res_target_band63 | 166.1 | 247.7 | 150.5 | 154 to 869 |
| swing at res 154 and 128, band 63 | 0.708 V, 0.593 V | 0.597 V, 0.503 V | 0.775 V, 0.634 V |  |
| kept bias (cal_bias) | 2 | 2 | 1 |  |
| res_target_kept | 623.2 | 751.8 | 792.2 |  |
| res_target_kept_band0 | 622.0 | 815.1 | 652.0 |  |
| res_target_kept_band63 | 350.5 | 423.2 | 376.1 |  |

At the kept bias the target code at band 0, ss_hot, lies 54 codes inside
the window's upper end. No row reads the kept-bias figures.

## 6. Limitations

The current at the target is 4.8 to 4.9 mA against the 4 mA budget, and the
start codes draw 7 to 10 mA until the calibration has run. The target code
has little room at band 0 at ss_hot (819 against 869 on the earlier DCO), and
at band 63 at ff_cold it lies outside the window on the present DCO (150.5
against 154, section 5). At ss_hot the small-signal loop gain at
band 0 is 1.78, below 2, although the DCO starts there in 4.5 ns.

The gate-bias DAC now sits on a stiff node, since the diode under the divider
holds the gate voltage. Bias 6 and bias 4 move the target code by only 5 to
45 codes, although the current at res 1023 still falls from 7.0 mA at bias 7
to 4.6 mA at bias 0 (ss_hot, band 48, where bias 0 and res 1023 still swing
0.749 V, in a scratch deck of 35 ns in build/dco, schematic). A first
calibration step that searches the bias at res 1023 will therefore often walk
down to a low bias code, and the resistor code then ends high in its range.
Bias 6 and bias 4 were run in the bench at three codes each up to commit
f1b24c0 (at tt there 308 and 335 against 300 at bias 7) and are no longer
run.

In the sign-off run of 9ded4f2 the dco bench took 1,418, 1,501 and 1,604 s of
CPU at tt, ss_hot and ff_cold, on a machine loaded beyond its cores, and
section 8 gives its present cost. The phase noise goal of -104 dBc/Hz at 1 MHz has not been estimated. Mismatch, the
crossings of the corners and the dco_step bench were not run with this
design.

## 7. Corner crossings

The dco bench of sections 4 and 5 was run once at each of the four crossing
corners, outside CI, with `make crossings` (run folders
build/crossings/dco-CORNER, configuration benches/crossings.toml). The
corners are defined in section 5 of the bias datasheet (Bias: beta
multiplier). The schematic figures are listed below. cpu_s is the bench's
own figure for its ngspice runs.

| Figure | ss_cold | ff_hot_low | ss_bcs | ff_wcs | Limit |
|---|---|---|---|---|---|
| fmin_ghz | 3.577 | 3.866 | 3.883 | 3.560 | at most 3.9 |
| fmax_ghz | 4.172 | 4.450 | 4.492 | 4.133 | at least 4.1 |
| band_overlap_pct | 49.1 | 42.6 | 44.3 | 34.5 | at least 20 |
| fine_step_khz | 28.8 | 21.0 | 74.0 | 20.6 | at most 40 |
| coarse_4g | 48 | 16 | 14 | 51 |  |
| fine_4g | 361 | 593 | 412 | 564 |  |
| kdco_khz | 21.3 | 18.4 | 20.3 | 20.2 |  |
| target_v | 0.684 | 0.684 | 0.720 | 0.720 |  |
| swing_start_v | 0.908 | 0.901 | 0.954 | 1.020 | above target |
| idd_start_ma | 6.28 | 9.83 | 8.04 | 8.47 |  |
| startup_ns | 2.75 | 2.25 | 2.50 | 2.00 |  |
| res_target | 400 | 345 | 363 | 275 | 154 to 869 |
| idd_target_ma | 4.12 | 5.99 | 5.12 | 4.60 | budget 4 |
| knee_margin_pct | 22.2 | 11.8 | 20.3 | 18.5 | at least 10 at ss_hot |
| loop_gain | 2.61 | 2.69 | 2.69 | 3.26 | at least 2 |
| swing_start_band0_v | 0.779 | 0.875 | 0.926 | 0.924 | above target |
| startup_band0_ns | 4.00 | 2.50 | 2.50 | 2.75 |  |
| res_target_band0 | 695 | 395 | 404 | 429 | 154 to 869 |
| loop_gain_band0 | 1.95 | 2.48 | 2.51 | 2.38 | at least 2 |
| swing_start_band63_v | 0.948 | 0.980 | 1.052 | 1.042 | above target |
| res_target_band63 | 359 | 267 | 264 | 283 | 154 to 869 |
| loop_gain_band63 | 2.92 | 3.62 | 3.60 | 3.56 | at least 2 |
| bank_loss_band63_pct | 1.41 | 2.08 | 2.61 | 1.04 | at most 5 |
| cpu_s | 1420 | 1183 | 1238 | 992 |  |

The DCO covers 3.9 to 4.1 GHz with overlapping bands at every crossing.
The margins are least at ss_bcs (fmin 3.883 GHz) and ff_hot_low (fmin
3.866 GHz), where the bcs capacitors raise the lowest band, and at ff_wcs
(fmax 4.133 GHz), where the wcs capacitors lower the highest band.
Two rows were missed:

1. fine_step at ss_bcs, 74.0 kHz against the specification's 40 kHz, at one
   carry of the fine code, while the mean step is normal (note on the DCO
   fine step at ss_bcs).
2. dco_start_gain_band0 at ss_cold, 1.95 against 2, the open miss of ss_hot
   at a colder temperature (note on the DCO loop gain at ss and -40 C).

The current at the swing target is 4.1 to 6.0 mA against the 4 mA budget,
and at ff_hot_low the knee margin is 11.8 %, close to its 10 % aim.

The deadcheck bench was not run at the crossings. It finds its band and
amplitude codes in its own run (peak detector datasheet, section 4.2), so it
needs no table entry for a crossing.


## 8. Bench runs and cost

The dco bench must stay within 12 CPU-minutes a corner at the yardstick of
the notes on signoff, ngspice and the kit (section 4), which is 718 s on the
machine of the runs below (yardstick factor 0.997). The bench prints cpu_s, the user and
system time of its ngspice processes, and wall_s, its own wall time. It
runs at most two ngspice processes at once, and starts the survey and the
step run first, so the tuning run follows the survey at once.

The table lists the runs of the present bench at commit ba7350a, from
`signoff sim signoff/osarq.toml dco --corner C --out build/v2-C`, one corner
at a time (schematic), beside the same bench at commit f1b24c0 at tt
(`--out build/base-tt`). The machine carried the other work of the project
during both, and the same survey deck took 95 s in one run and 98 s in the
other, so CPU figures hold to about 5 %.

| Run | f1b24c0 | ba7350a | CPU f1b24c0, tt | CPU tt | CPU ss_hot | CPU ff_cold |
|---|---|---|---|---|---|---|
| survey | 68 ns at 5 ps | unchanged | 94.9 s | 98.5 s | 107.0 s | 110.9 s |
| tuning | 228 ns at 5 ps | 186 ns at 5 ps | 307.9 s | 263.3 s | 248.6 s | 285.8 s |
| swing at the 4.0 GHz band | 165 ns at 5 ps | 95 ns at 20 ps | 213.0 s | 45.0 s | 41.4 s | 49.6 s |
| swing at band 0 | 65 ns at 5 ps | 60 ns at 20 ps | 90.9 s | 27.2 s | 25.7 s | 32.3 s |
| swing at band 63 | 65 ns at 5 ps | 60 ns at 20 ps | 86.3 s | 27.1 s | 25.3 s | 31.5 s |
| step run | 400 ns at 10 ps | 290 ns at 20 ps | 301.0 s | 139.1 s | 144.7 s | 157.2 s |
| AC runs | 9 | 7 | 17.6 s | 13.3 s | 12.7 s | 17.7 s |
| cpu_s | | | 1,112 s | 613 s | 605 s | 685 s |
| wall_s | | | 717 s (signoff) | 365 s | 358 s | 400 s |

The cost came down in these steps:

1. The swing runs take 20 ps instead of 5 ps, with the crest read from
   cycle peaks and the current over whole cycles (section 5). A scratch run
   of the f1b24c0 sweep without bias 6 and 4 at 20 ps at tt (build/exp2) read crests
   0.02 to 0.16 % above the 5 ps run's largest sample less its smallest,
   and 0.46 % above at res 154, where the swing still falls across the
   window. The whole-cycle currents of the two runs agree within 0.05 %,
   while the 5 ps run's mean over its 4 ns window stood up to 0.9 % off its
   own whole-cycle mean, so the idd figures move by up to that much.
2. The sweep at the 4.0 GHz band no longer runs bias 6 and bias 4 (60 ns),
   and starts its resistor steps after 15 ns instead of 25 ns.
3. fmin and fmax come from the first 12 ns of the end-band runs, so the
   tuning run drops its band 0 and band 63 segments and its repeated base
   segment (42 ns at 5 ps). The tuning run is otherwise unchanged, because
   its fine weights move by several percent with any change of step or
   window (fine_step read 26.8 kHz in a scratch run of the tuning deck at
   6 ps at tt, against 28.7 kHz at 5 ps).
4. The step run holds the start codes for 10 ns instead of 25 ns and lasts
   280 ns after the step at 20 ps instead of 375 ns at 10 ps.
5. The bare-tank AC runs at band 0 and at the 4.0 GHz band were dropped. The
   first gave bank_loss_band0_pct, 0.00 at every corner, and the second a
   figure that the bench never printed.

The survey keeps its windows. Windows of 4 ns in 10 ns segments moved its
straight line at ss_hot across the rounding point to band 49, where the
tuning run then missed 4.0 GHz and ran a second time.

The row figures of the two benches are listed below. Those of f1b24c0 at
ss_hot and ff_cold are the ones given in section 2 of the Osarq overview,
rounded to three digits. knee_margin_pct has its row at ss_hot alone.

| Row figure | tt, f1b24c0 | tt | ss_hot, f1b24c0 | ss_hot | ff_cold, f1b24c0 | ff_cold |
|---|---|---|---|---|---|---|
| fmin_ghz | 3.7116 | 3.7099 | 3.580 | 3.5768 | 3.851 | 3.8538 |
| fmax_ghz | 4.3032 | 4.3063 | 4.171 | 4.1716 | 4.430 | 4.4408 |
| band_overlap_pct | 37.82 | 37.79 | 37.1 | 37.12 | 49.0 | 48.91 |
| fine_step_khz | 28.67 | 28.67 | 24.6 | 24.58 | 31.6 | 31.58 |
| loop_gain | 2.923 | 2.923 | 2.38 | 2.381 | 3.43 | 3.434 |
| loop_gain_band0 | 2.427 | 2.427 | 1.77 | 1.769 | 3.14 | 3.143 |
| loop_gain_band63 | 3.558 | 3.558 | 2.71 | 2.712 | 4.47 | 4.471 |
| res_target | 299.5 | 299.3 | 445 | 445.0 | 229 | 229.0 |
| res_target_band0 | 399.5 | 399.5 | 830 | 830.2 | 303 | 301.9 |
| res_target_band63 | 266.2 | 265.9 | 373 | 372.9 | 170 | 169.7 |
| knee_margin_pct | 16.40 | 16.45 | 20.9 | 20.91 |  | 9.87 |
| bank_loss_band63_pct | 1.784 | 1.784 | 1.30 | 1.303 | 2.31 | 2.309 |

Every row figure stays within 1 % of f1b24c0. The largest moves are fmax at
ff_cold (+0.24 %) and res_target_band0 at ff_cold (-0.35 % against a
rounded 303). fmin and fmax are now read 7 to 12 ns after the kick at
20 ps. The frequency still rises by about 0.01 % in 10 ns there, and the
trapezoidal error left after the correction grows with frequency, so fmin
reads 0.05 to 0.09 % low at tt and ss_hot and 0.07 % high at ff_cold, and
fmax 0.01 to 0.24 % high. For the same reason superposition_error_mhz,
which compares those two segments with the coarse model of the tuning run,
rose to 1.7, 3.7 and 9.8 MHz (tt, ss_hot, ff_cold) and now holds that error
as well as the model's. The coarse segments after 100 ns moved by up to 7 kHz when their
code edges got back their 30 ps (note on the DCO bench code edges after
100 ns).

The step run gave the settling figures below, against the 375 ns run of
f1b24c0 (197.6 ns at tt from build/base-tt, and the 218.8 and 152.3 ns of
section 5 at ss_hot and ff_cold). settle_ns moved by -1.5 to +1.1 %. The
shorter run reads the final swing a little high, which shortens the
settling most where it is slowest, and the peaks at 20 ps lengthen it by
about 1 %.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| settle_slope_pct_ns | -0.0019 | -0.0040 | 0.0001 |
| settle_ns | 198.7 | 215.5 | 153.9 |
| settle_swing_v | 0.7289 | 0.6901 | 0.7664 |
| settle_ns, f1b24c0 | 197.6 | 218.8 | 152.3 |

At ff_cold the bench uses 95 % of its CPU budget, and the survey and the
tuning run (5 ps), which were kept as they were for the band pick and the
fine weights, take 58 % of it.

The sweeps past both ends of the window and the runs at the kept bias add
240 ns of 20 ps simulation a corner: res 128 in the three bias-7 sweeps and
in step 2's sweep, and one 75 ns run at each end band. The end-band runs now
fill the second worker during the survey, so the wall time is still set by
the survey, step 1, step 2 and the run at the calibrated codes. The table
lists the runs of this bench at every corner beside the bench of commit
e539243 at ff_cold, each run alone with `signoff sim signoff/osarq.toml dco
--corner C -j 1` (schematic). The machine carried other work in every run,
more in the later ones. The decks that the two ff_cold runs share (survey,
step-1 walk and tuning) took 18 to 24 % longer in the second, so its cost at
the first run's load is about 1,190 s of CPU and 680 s of wall time. That is
about 7 % more CPU than e539243, which is not yet paid back inside the bench.

| Run | Commit | cpu_s | wall_s | Process CPU | Process wall |
|---|---|---|---|---|---|
| ff_cold, before | e539243 | 1,108 | 675 | 1,116 s | 676 s |
| ff_cold | 6b8ad94 | 1,437 | 823 | 1,445 s | 824 s |
| tt | 84e18b3 | 1,485 | 952 | 1,496 s | 954 s |
| ss_hot | f627539 | 1,232 | 679 | 1,240 s | 680 s |
