# Quadrature divider, phase buffers and clock converters

## 1. Design

The 4.0 GHz DCO output is AC-coupled into a CML divide-by-2 built from two
latches in a master-slave loop. The master tracks while ckp is high and gives
I (ip, in), the slave tracks while ckn is high and gives Q (qp, qn), so Q lags
I by 90 degrees. Each latch has a tail that mirrors vbn, a clock pair, a track
pair and a hold pair, with rppd loads. The clock reaches the clock pairs
through a 0.86 pF cap_cmim a side and is re-biased near 0.96 V through
10 kohm, which keeps about 90 % of the clock at the gates at 4 GHz.

I and Q each drive one pre-driver, and each pre-driver drives four lane
drivers. Pre-driver and lane driver are the same phase_buffer cell, a single
CML stage with an 8 fF neutralization capacitor on each side. Each lane driver
output drives one lane load, so the sixteen lane loads take 0, 90, 180 and
270 degrees for each of four lanes.

Four identical cml2cmos converters sit on the divider outputs, one on each
phase, so I and Q carry equal loads. Each converter AC-couples both CML inputs
into self-biased inverters and drives its output from the inn side, while the
inp side ends in a dummy of the same size.

## 2. Ports

The ports of the three cells are listed below. Every supply is 1.2 V nominal.

| Cell | Ports | Supply | Notes |
|---|---|---|---|
| div2 | ckp ckn ip in qp qn vbn vddc vss | vddc | clock AC-coupled, any common mode |
| phase_buffer | inp inn outp outn vbn vddc vss | vddc | pre-driver and lane driver |
| cml2cmos | inp inn out vddd vss | vddd | CK0 from (ip, in), CK180 from (in, ip), CK90 from (qp, qn), CK270 from (qn, qp) |

The devices and currents of each cell are listed below. Currents are the
mirror ratios from vbn (100 uA a unit).

| Cell | MOS devices | Passives | Tail current |
|---|---|---|---|
| div2 | 14 | 8 rppd, 2 cap_cmim | 2 x 2.0 mA (k = 20) |
| phase_buffer | 3 | 2 rppd, 2 cap_cmim | 2.6 mA (k = 26) |
| cml2cmos | 12 | 2 rhigh, 2 cap_cmim | none, CMOS |

## 3. Testbench

### 3.1 Drive

The quadrature testbench drives the divider as the DCO does after
calibration, at the lower edge of the calibration window. Calibration holds
the DCO swing within 5 % of its target of 0.6 VDD differential peak, so the
divider input gets 0.95 x 0.6 x VDD differential peak at 4.0 GHz. The target
and the window edge are separate parameters of the deck (swing_target and
swing_low), so a new target changes one line.

Two sine sources stand for the tank, each behind 70 ohm. That is half the
parallel loss resistance of the tank at 4 GHz (0.5 nH coil with Q = 11,
about 140 ohm across the tank), which is the impedance the divider sees at
the carrier before the core's negative resistance is counted. The source
amplitude is set so that the swing at ckp and ckn, not at the sources, is the
intended one. An AC analysis at 4.0 GHz gives a first amplitude from the loss
in the source resistors, and a 3 ns transient corrects it for the
large-signal input of the divider. The deck prints the swing it reached
(clock_swing_v, over the measurement window) beside its target
(clock_target_v).

The common mode is the DCO output level at each corner. It was measured on
the schematic in scratch decks (build/quad/dco_cm_C.sp, run by `signoff sim`
with a scratch configuration holding the same cells and corners) of the DCO
with the coil and every load that the whole deck hangs on the tank, from
benches/tank_loads.sp. Each ran 30 ns from a 20 mV kick at a 5 ps
trapezoidal step and was averaged over the last 5 ns. The codes were bias 7,
the band and fine code nearest 4.0 GHz from the DCO datasheet, and the
resistor code that the DCO datasheet gives for the peak target. The results
are listed below.

| Corner | Codes (coarse, fine, res) | Output level | Differential peak | CPU time |
|---|---|---|---|---|
| tt | 29, 701, 589 | 0.579 V | 0.727 V | 41 s |
| ss_hot | 40, 399, 1023 | 0.495 V | 0.542 V | 42 s |
| ff_cold | 17, 488, 84 | 0.689 V | 0.817 V | 40 s |

At tt and ff_cold the level is well above 0.5 V. The deck takes 0.58, 0.50 and 0.69 V and tells the corners apart by
their supply, so a supply crossing (--at vdd) keeps the level of the nearest
corner. The divider AC-couples its clock, so the level moves only the
operating point of the coupling capacitors.

### 3.2 Loads

The testbench holds the divider, the four converters (each loading two
toggling sg13g2_dfrbp_1 clock pins), 2 pre-drivers, 8 lane drivers and 16
lane loads. A lane load is the gate of an sg13_lv_nmos (w = 4 um,
l = 0.13 um) behind a pi section of 40 fF and 20 ohm. The pre-driver to lane
driver route is an estimated 10 fF and 5 ohm. The estimated wire loads of the
whole deck are included, 15 fF on each of ip, in, qp and qn and 10 fF on each
converter output. vbn comes from the bias block on its own supply.

### 3.3 Figures

The run is 10 ns at a 2 ps maximum step. Figures are taken from 4 ns to 10 ns
(12 cycles of 2 GHz) by scripts/quadrature_post.py from the waveform file
that the deck writes. The figures are defined below.

| Figure | Definition |
|---|---|
| spacing_error_ps | largest deviation from 125 ps of the four mean spacings between the zero crossings of I and Q of a lane, worst of four lanes |
| spacing_lane | lane that gives spacing_error_ps |
| spacing_i_rise_q_rise_ps | in that lane, the mean spacing from I rising to Q rising less 125 ps |
| spacing_q_rise_i_fall_ps | the same from Q rising to I falling |
| spacing_i_fall_q_fall_ps | the same from I falling to Q falling |
| spacing_q_fall_i_rise_ps | the same from Q falling to the next I rising |
| spacing_drift_ps | largest change of a mean spacing from the first half of the cycles to the second, over all lanes |
| se_spacing_error_ps | largest deviation from 125 ps of the mean spacings of the single-ended rising edges 0-90, 90-180, 180-270 and 270-360 degrees, worst of four lanes |
| swing_min_v | smallest peak-to-peak swing at a lane load |
| edge_max_ps | slowest mean 20-80 % edge at a lane load, rising or falling |
| duty_error_pct | worst duty cycle error at a lane load, single-ended |
| ck_duty_error_pct | worst duty cycle error of CK0 to CK270 |
| idd_mw | power of the divider, buffers and converters, without the flip-flop loads and the bias block |
| clock_swing_v | differential peak at the divider input (ckp - ckn) |
| clock_target_v | intended differential peak, 0.95 x 0.6 x VDD |
| clock_cm_v | mean common mode at the divider input |

A lane's samplers are clocked by the pairs (ph0, ph180) and (ph90, ph270),
so they switch where I = ph0 - ph180 and Q = ph90 - ph270 cross zero, on both
edges. The row quadrature_spacing is judged on spacing_error_ps. A cycle
starts at a rising crossing of I and takes the next rising crossing of Q,
falling crossing of I, falling crossing of Q and rising crossing of I, so a
pair whose sides are exchanged reads as 250 ps. The single-ended figure
se_spacing_error_ps is kept for comparison with earlier runs, and it cannot
see an offset that moves the rising and falling crossings of a pair in
opposite directions.

Every single-ended time is a crossing of the signal's own mid-level, and
every pair time a crossing of zero, both interpolated. The script fails when
a signal is missing, flat or not at 500 ps, or when a lane has fewer than two
complete cycles of I and Q.

## 4. Results

### 4.1 Mismatch samples

The results below are from `signoff sim signoff/osarq.toml quadrature
--corner C -j 1 --out build/signoff/quad-base-C` with 8 mismatch samples at
each corner, on the schematic. Ranges run over the 8 samples. The limits are
the specification's 3 ps on the spacing and the lane targets of 0.4 V and
60 ps.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| clock_swing_v | 0.6837 to 0.6838 | 0.6496 | 0.7180 to 0.7181 | |
| clock_target_v | 0.684 | 0.650 | 0.718 | |
| clock_cm_v | 0.580 | 0.500 | 0.690 | |
| spacing_error_ps | 0.91 to 2.92 | 0.97 to 4.34 | 0.89 to 2.69 | at most 3 |
| spacing_drift_ps | 0.08 to 0.09 | 0.04 to 0.05 | 0.12 to 0.13 | |
| se_spacing_error_ps | 0.70 to 2.43 | 0.49 to 2.71 | 0.77 to 2.57 | |
| swing_min_v | 0.521 to 0.554 | 0.412 to 0.431 | 0.532 to 0.582 | at least 0.4 |
| edge_max_ps | 50.5 to 52.6 | 64.9 to 66.1 | 45.2 to 48.0 | under 60 |
| duty_error_pct | 1.60 to 2.16 | 1.75 to 2.33 | 1.04 to 1.55 | none |
| ck_duty_error_pct | 0.79 to 1.61 | 2.20 to 3.60 | 0.45 to 1.02 | none |
| idd_mw | 35.9 to 37.7 | 27.6 to 28.3 | 42.4 to 45.8 | none |
| CPU time, 8 samples | 335 s | 362 s | 331 s | |

The spacing misses the specification's limit at ss_hot in samples 1 and 4,
by up to 1.34 ps, and is met at tt and ff_cold with 0.08 and 0.31 ps to
spare. The spacing of each sample at the sampler crossings is listed below,
with the lane that gives it.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| tt | 2.67 (3) | 1.30 (1) | 1.91 (0) | 2.92 (2) | 2.24 (0) | 2.26 (1) | 2.60 (1) | 0.91 (2) |
| ss_hot | 4.11 (3) | 1.78 (1) | 2.22 (0) | 4.34 (2) | 2.23 (0) | 2.62 (1) | 2.99 (2) | 0.97 (2) |
| ff_cold | 2.45 (3) | 1.30 (1) | 2.03 (0) | 2.68 (2) | 2.40 (0) | 2.26 (1) | 2.69 (1) | 0.89 (2) |

The single-ended figure of each sample, which the row was judged on before,
is listed below for comparison.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| tt | 2.43 | 1.07 | 1.66 | 2.38 | 2.02 | 1.86 | 2.28 | 0.70 |
| ss_hot | 2.63 | 0.87 | 1.40 | 2.71 | 1.50 | 1.38 | 1.92 | 0.49 |
| ff_cold | 2.45 | 1.15 | 1.89 | 2.32 | 2.32 | 2.04 | 2.57 | 0.77 |

The four spacings of the worst lane in sample 4 at ss_hot (lane 2) are
-2.69, +2.14, +4.34 and -3.81 ps from 125 ps, in the order I rise to Q rise,
Q rise to I fall, I fall to Q fall and Q fall to I rise. The rising and
falling crossings of a pair move in opposite directions, which is the mark
of an input offset in the divider or a buffer. The same sample gives -1.50,
+2.51, +3.07 and -4.09 ps in lane 0, so most of the error is shared by the
lanes and arises before the lane drivers. A steeper crossing turns the same
offset into less time, so the ss_hot samples, with the slowest edges, give
the largest errors.

With the former 0.38 pF clock coupling caps the single-ended figure was 0.70
to 2.77, 0.58 to 3.15 and 0.80 to 2.89 ps. The earlier drive of 0.8 V
differential peak on 0.6 V, without the wire loads on the divider and
converter outputs, had given 0.68 to 2.38, 0.49 to 2.51 and 0.72 to 2.68 ps.
The note on latch mismatch and the phase spacing gives the cause and the
sizes that were tried, and the note on the spacing read on single-ended edges
gives the change of figure.

### 4.2 Nominal runs

Nominal runs without mismatch, from `signoff sim signoff/osarq.toml
quadrature --corner C --samples 0 -j 1 --out build/signoff/quad-base-C-nom`
on the schematic, are listed below with their CPU time.

| Corner | clock_swing_v | spacing_error_ps | se_spacing_error_ps | swing_min_v | edge_max_ps | idd_mw | CPU time |
|---|---|---|---|---|---|---|---|
| tt | 0.6837 | 0.23 | 0.23 | 0.540 | 51.1 | 36.9 | 36 s |
| ss_hot | 0.6496 | 0.11 | 0.11 | 0.423 | 64.9 | 28.0 | 41 s |
| ff_cold | 0.7180 | 0.33 | 0.34 | 0.560 | 46.2 | 44.2 | 41 s |

Every CPU time of a `signoff sim` run in this datasheet is the user and
system time of that process and its children from `/usr/bin/time -v`, one
thread a run and summed over the samples of a sampled run. The testbench
holds 389 MOS devices, 272 of them in the eight flip-flops.

## 5. Stopped clock

### 5.1 Behaviour

When the DCO stops, both divider clock inputs settle at the DCO output level.
A CML divide-by-2 with a balanced clock is then a ring of two latches, each
half on in track and half on in hold, and it can oscillate on its own. CK0
can keep toggling in that case, so a monitor of the feedback clock alone
can't tell a dead DCO. The logic takes a dead DCO from the peak detector at
the tank instead.

### 5.2 Testbench

The div2_stopped testbench holds both clock inputs at the corner's DCO output
level (0.58, 0.50 and 0.69 V), each through the same 70 ohm as the quadrature
testbench. The divider carries its whole-deck loads: the four converters with
two inverter gates (sg13g2_inv_2) on each output, the 15 fF and 10 fF wire
loads, 2 pre-drivers and 8 lane drivers with 16 lane loads of 20 ohm and
40 fF. An initial condition of 0.4 V across ip and in kicks the divider, and
the run is 30 ns at a 2 ps maximum step. scripts/div2_post.py judges the last
10 ns.

The divider is taken to oscillate on its own when all of the following hold
for both I and Q over the last 10 ns:

1. The differential peak is above 50 mV.
2. There are at least 10 rising crossings of the mid-level, each armed by a
   fall below it of a quarter of the peak.
3. The standard deviation of the periods is at most 5 % of their mean.
4. The differential peak over the second half of the window is at least 0.9
   times that over the first half, so the swing is not decaying.

The figures are defined below.

| Figure | Definition |
|---|---|
| self_oscillates | 1 when the rule above holds, else 0 |
| self_freq_ghz | mean frequency of I over the window, 0 with fewer than two crossings |
| self_swing_i_v | differential peak of ip - in |
| self_swing_q_v | differential peak of qp - qn |
| self_growth_i | differential peak of I over the second half of the window divided by that over the first half |
| self_growth_q | the same for Q |
| self_ck0_swing_v | peak-to-peak swing of CK0 |

### 5.3 Results

The results below are from `signoff sim signoff/osarq.toml div2_stopped
--corner C` on the schematic, with `python3 scripts/div2_post.py` run on the
waveform file of each run.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| self_oscillates | 1 | 0 | 1 |
| self_freq_ghz | 4.10 | 0 | 4.38 |
| self_swing_i_v | 0.177 | below 0.001 | 0.201 |
| self_swing_q_v | 0.177 | below 0.001 | 0.201 |
| self_growth_i | 1.005 | 0.57 | 1.003 |
| self_ck0_swing_v | 0.48 | 0.04 | 1.15 |
| CPU time | 31 s | 23 s | 31 s |

At tt and ff_cold the divider settles within about 10 ns into a steady ring
near 4.1 and 4.4 GHz, and CK0 follows it with 0.48 V (0.51 to 0.99 V) and
1.15 V (0.08 to 1.23 V) of swing. At ss_hot the kick dies out within 5 ns.
CK0, and with it FB, can therefore keep running after the DCO has stopped.
Whether the TSPC divider counts the partial CK0 swing at tt was not run. The
note on the divider with a stopped clock gives the cause.

## 6. Open items

1. On the sampler crossings the spacing misses 3 ps at ss_hot (4.34 ps in
   sample 4 and 4.11 ps in sample 1) and leaves 0.08 ps at tt, on the
   schematic. Extraction will add capacitance to the divider outputs. The
   divider and the lane drivers are to be sized for mismatch together with
   the drawn divider.
2. At ss_hot the DCO of the first cut reaches only 0.54 V differential peak
   with the whole-deck loads at its strongest resistor code, below the
   0.65 V that the quadrature testbench assumes there. Samples 1 and 4 rerun
   at 0.542 V give 5.16 and 5.22 ps at the sampler crossings (3.31 and
   3.49 ps single-ended) and 0.416 and 0.400 V of lane swing (ngspice on
   copies of the decks of build/signoff/quad-base-ss_hot with
   vck_pk = 0.542, 35 and 36 s of CPU).
3. The 20-80 % edge at ss_hot misses 60 ps by 5 to 6 ps. No sizing of the
   shared buffer cell gave 0.4 V and 60 ps together. Sections 5 and 6 of the
   note on lane swing and edges at ss_hot list the attempts.
4. At tt the buffers take up to 1.1 mW more than their 31 mW allocation.
5. The figures are from the schematic with estimated wire loads. The
   specification judges the spacing on the extracted divider and buffers,
   which has not been drawn.
6. The clock gates of the divider peak near 1.41 V at a DCO swing of 1.0 V
   differential peak. No oxide stress check was run.
7. The crossings of process and temperature (slow and cold, fast and hot at
   low supply) were not run.

## 7. Corner crossings

### 7.1 Nominal runs

The quadrature testbench (nominal run, `--samples 0`) and the div2_stopped
testbench were run once at each of the four crossing corners, outside CI,
with `make crossings` (run folders build/crossings/quadrature-CORNER and
div2_stopped-CORNER, configuration benches/crossings.toml). The corners are
defined in section 5 of the bias datasheet (Bias: beta multiplier). Both
testbenches take the DCO level from the supply, so the crossings at 1.14 V
use the ss_hot level (0.50 V) and those at 1.2 V the tt level (0.58 V). The
DCO level at the crossings themselves was not measured. The schematic
figures of the quadrature testbench are listed below.

| Figure | ss_cold | ff_hot_low | ss_bcs | ff_wcs | Aim |
|---|---|---|---|---|---|
| clock_swing_v | 0.6495 | 0.6502 | 0.6839 | 0.6837 | |
| clock_cm_v | 0.500 | 0.500 | 0.580 | 0.580 | |
| spacing_error_ps | 0.08 | 0.19 | 0.23 | 0.27 | at most 3 |
| spacing_drift_ps | 0.04 | 0.05 | 0.08 | 0.17 | |
| se_spacing_error_ps | 0.09 | 0.27 | 0.23 | 0.28 | |
| swing_min_v | 0.449 | 0.385 (missed) | 0.478 | 0.576 | at least 0.4 |
| edge_max_ps | 55.7 | 66.1 (missed) | 51.2 | 51.7 | under 60 |
| duty_error_pct | 1.81 | 1.16 | 1.62 | 1.20 | |
| ck_duty_error_pct | 9.06 | 1.31 | 0.81 | 0.65 | |
| idd_mw | 26.3 | 37.1 | 36.9 | 36.1 | |
| CPU time (s) | 59.1 | 40.2 | 41.5 | 64.0 | |

The spacing holds at every crossing without mismatch. Mismatch samples were
not run at the crossings. At ff_hot_low the lanes miss both aims, with less
swing and slower edges than at ss_hot (section 4.2), and the note on the lane
drivers at ff_hot_low gives what is known. At ss_cold the clock converters
leave a duty cycle error of 9.06 % on CK0 to CK270, against 0.45 to 3.60 %
over the mismatch samples of section 4.1. It has no limit, but CK0 clocks the TSPC divider and CK180 and
CK270 clock the retimer, whose own run at ss_cold found no operating point,
so the effect of this duty cycle there was not simulated.

### 7.2 Stopped clock

The div2_stopped figures at the crossings are listed below.

| Figure | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| self_oscillates | 1 | 0 | 1 | 1 |
| self_freq_ghz | 3.54 | none | 4.44 | 3.75 |
| self_swing_i_v | 0.158 | below 0.001 | 0.111 | 0.231 |
| self_growth_i | 1.006 | 0.4 | 1.009 | 1.004 |
| self_ck0_swing_v | 0.08 | 0.01 | 0.10 | 1.22 |
| CPU time (s) | 30.8 | 25.1 | 30.6 | 29.6 |

At ff_hot_low the kick dies out, as at ss_hot. At the three other crossings
the divider rings on its own, and at ff_wcs CK0 follows it rail to rail, so
FB can keep running after the DCO has stopped, as at ff_cold. The logic
takes a dead DCO from the peak detector, so this is not a failure. At
ff_hot_low the script printed 21.78 GHz for self_freq_ghz from crossings of a
swing of 25 pV, which is no oscillation.

