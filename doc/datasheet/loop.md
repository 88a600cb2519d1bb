# Loop, model and closed-loop benches

## 1. Loop

The logic reads the registered TDC word at each rising CKR edge, one
reference cycle after its conversion. The error in TDC steps, less the zero
reading, is clamped at half a DCO period and drives a PI filter whose output
is the 10-bit fine code. Both gains are normalised by K = G / P, where G is the
fine gain register (reference frequency over the DCO gain per fine LSB) and P
the DCO period in TDC steps, so the loop gain does not follow the MOS
capacitors or the TDC step over the corners. The proportional term acts two
cycles after the reading and the integral term three cycles later still. The
extra cycle of the proportional term closes timing of the path from the word
to the fine code at the slow library, and the integral arithmetic is kept off
that path.

The loop constants are listed below.

| Quantity | Value |
|---|---|
| alpha | 2^-4 |
| rho | 3 x 2^-13 |
| Latency, proportional term | 2 reference cycles |
| Latency, integral term | 5 reference cycles |
| Error clamp | half a DCO period |
| Bandwidth and peaking, ideal normalisation | 1.60 MHz, 0.63 dB (model) |

## 2. Model

The model in `osarq/model.py` is the sampled loop of section 1 written as its
difference equation. The model bench (`osarq/modelbench.py`, run as
`scripts/loop_bench.py model`) measures at the corner, on the light deck at
the start codes, the band step, the fine gain and the band and fine code of
4.0 GHz, and the period reading of the TDC. A second light-deck run at that
band gives the swing against the amplitude codes, the start-up time and the
frequency shift of the calibrated codes (section 2.1). The plant model of
`osarq/plant.py` takes all of these with the swing target of the corner's
supply. The fine gain is read after 150 ns at fine code 256, from windows at
768 and at 256 again, so that a drift still under way cancels, and the bench
prints that drift first (`fine_gain_slope_khz_per_ns`): at the start codes
the frequency rises by about 2.3 MHz over the first 200 ns at tt (note
model-dco-gain-drift). A third run, of the TDC alone as the top level wires
it (`osarq/tdctiming.py`, three reference cycles with FBR 1 ns late and
slipping), gives the TDC's conversion timing: the delays from the REF and FBR
pins to the line flops, the load strobe, the release of the line flops' reset
and of the PFD's after the later line edge, and the sign flop's data delay.
The plant converts with them, so an edge that falls inside the line's reset
is lost as on transistors, and the sign follows the PFD. Only the detector's
settling after pd_rst falls, the comparator's latency and the TDC's zero,
span, second-select offset and dither still come from
`osarq/plant_corners.json` (design review E6). The
DCO does not move while pd_low is high in a locked check, because the
repaired check leaves the detector's load on the tank as it was.

The RTL then locks from reset around that plant in cocotb, sixteen times with
the start phase, the band residual and the divider's restart delay drawn from
fixed seeds, and four times each with the DCO gain 12 % lower and higher.
Each lock runs on 320 cycles past the lock flag, across the first
low-threshold check, and the bench fails when a lock loses its flag or sees
no check in that time (lost_locks, locks_without_check). Each lock leaves K
in the logic, formed from the logic's own zero, period and fine-gain
readings. The bandwidth and peaking are those of the loop with that K and the
plant's true DCO gain and TDC step, and the bench prints the least and the
greatest bandwidth and the greatest peaking of each set as the row figures.
For each set it also prints the loop gain error, K against the plant's true
gain, as its least, its greatest and its rms about zero
(`gain_error_nominal_low_pct`, `gain_error_nominal_high_pct`,
`gain_error_nominal_rms_pct` and likewise for the two gain sets).
The worst lock time of the sixteen is the lock_time figure, and a lock that
never came counts at the trial's cycle limit (96 us).

### 2.1 Swing against the amplitude codes

The swing run is one transient of the light deck at the band of 4.0 GHz and
fine code 512, at 20 ps steps. It holds the start codes (bias 7, res 1023)
for 25 ns, walks the bias code from 7 down to 0 at res 840 (STEP1_RES, the
resistor code of calibration step 1), 42 ns a code, and holds the start
codes again for 10 ns. There the run pauses once, and its control script
runs step 1's binary search on the walk's swings as amp_cal does (start
trial at 7, then between 0 and 7, a trial above the target lowering the
upper bound to its code) and sets the bias code it keeps. Res 896, 768, 640,
512, 384 and 256 follow at that bias, 42 ns each. Step 2 keeps a code below
840, because the kept bias is above the target there, so its trials never
pass 896.

Each code's swing is the mean crest over the last 8 ns of its segment, a
cycle's crest being the mean of its positive peak and the trough after it,
each read as the vertex of the parabola through its top samples. The bench
prints the slope of the crests over that window ahead of every swing. It
also prints the longest settling after a code step (the time after which
every crest stays within 0.5 % of the segment's final swing), the number of
codes still outside that band when their reading window began, and the
number of codes that stopped the tank (a swing below 0.1 V, taken as zero).
The start-up time is the time from the 20 mV kick until a crest first
reaches 90 % of the start codes' swing. The amplitude shift is the
frequency at the calibrated codes less the frequency over the last 8 ns of
the start segment, both converted from 20 ps to what the 5 ps runs of the
band and fine code read. The calibrated codes are the kept bias and the
resistor code that step 2's SAR keeps on the sweep (a bit stays unless the
swing there is above the target), and their frequency is read off the
sweep's frequencies by the resistor code.

The plant's swing at bias b and res r, at 4.0 GHz, is

    s(b, r) = walk(b) * sweep(r) / sweep(840)

with both lines read through linear interpolation, so it is exact on both
measured lines. The sweep is flat above 896 and straight below 256, and
step 1's stop follows from the walk and the target. The bench writes these
figures to `plant_figures.json` in its run folder, from which
`scripts/plant_table.py` builds the logic bench's corner table.

The swing run's figures at commit 71c6a50 are listed below, from `signoff
sim signoff/osarq.toml model --corner C -j 1 --out build/model-C` at each
corner C (schematic).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Band, target (V) | 35, 0.720 | 49, 0.684 | 18, 0.756 |
| Start codes, bias 7 and res 1023 (V) | 1.038 | 0.924 | 1.107 |
| Walk at res 840, bias 7 to 4 (V) | 1.008, 0.988, 0.968, 0.933 | 0.897, 0.898, 0.882, 0.845 | 1.082, 1.052, 1.024, 0.977 |
| Walk at res 840, bias 3 to 0 (V) | 0.847, 0.674, 0.434, stopped | 0.754, 0.568, 0.299, stopped | 0.877, 0.716, 0.522, 0.298 |
| Bias kept by step 1 | 3 | 3 | 3 |
| Sweep at it, res 896, 768, 640 (V) | 0.875, 0.804, 0.710 | 0.781, 0.711, 0.620 | 0.908, 0.832, 0.738 |
| Sweep at it, res 512, 384, 256 (V) | 0.591, 0.443, 0.226 | 0.502, 0.351, stopped | 0.624, 0.486, 0.312 |
| Resistor code kept by step 2 | 653 | 729 | 664 |
| Largest slope in a reading window of a running code (% a ns) | -0.298 (bias 1) | -0.655 (bias 1) | -0.276 (bias 0) |
| Longest settling of those that settled (ns) | 34.1 (bias 2) | 33.8 (res 384) | 35.7 (bias 7) |
| Codes unsettled in their window, codes stopped | 2, 1 | 2, 2 | 2, 0 |
| Start-up time (ns) | 2.11 | 2.37 | 2.11 |
| Amplitude shift (MHz) | 26.35 | 23.59 | 27.19 |
| CPU of the swing run (s) | 338 | 271 | 310 |

Every running code of the sweep settled inside its segment at every
corner. The unsettled codes are bias 1 and 2 at tt and ss_hot, which the
binary search reads there but which lie far below the target, and at
ff_cold bias 0, which the search does not read, and bias 7, whose swing
rises by 0.02 % a ns at the end of its segment (note
model-swing-weak-bias-codes). The frequency follows the bias code
more than the swing, as the segments' frequencies read afterwards from the
same run's waveforms show: at tt bias 7 at res 840 runs 6.3 MHz
above the start codes, bias 6 21.6 MHz, bias 3 26.1 MHz, and the sweep at
bias 3 from 896 to 256 26.0 to 27.1 MHz. The plant raises the frequency in
proportion to the fall of the swing, so it is exact at the calibrated codes
but places the step-1 trials up to about 10 MHz low (15.9 MHz against 26.1
at bias 3, tt). The calibration's decisions do not read the frequency. The
start segment's frequency is read 17 to 25 ns after the kick, before the
drift that the fine-gain run waits out, which at ss_hot is still
5.9 kHz a ns at 150 ns.

### 2.2 Figures

The model bench's figures at commit 71c6a50 are listed below, from
`signoff sim signoff/osarq.toml model --corner C -j 1 --out build/model-C`
at each corner C, with those of commit cec45e3 (the earlier DCO, and the
swing tables, the bias stop, the amplitude shift and the start-up time from
the corner table) in brackets. They come from the model and the RTL, with
every plant figure but the detector and TDC fields from the schematic in the
same run. The RTL of 71c6a50 still runs step 1's trials at res 1023, where
the plant's sweep is flat above 896, so these figures must be taken again
once step 1 runs at res 840 in the RTL.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Drift of the frequency at the start codes after 150 ns (kHz a ns) | 0.000 (0.000) | +5.944 (+2.610) | -0.000 (-0.000) |
| Fine gain, band step, TDC step (kHz, MHz, ps) | 20.33, 8.650, 11.36 (20.73, 8.896, 11.36) | 19.38, 8.712, 11.98 (19.72, 8.919, 11.98) | 19.74, 8.500, 9.66 (20.62, 8.655, 9.66) |
| 4.0 GHz at the start codes: band, fine code | 35, 447.7 (35, 381.3) | 49, 394.1 (48, 464.7) | 18, 443.3 (19, 519.4) |
| lock_time, worst of 16 (us) | 18.42 (17.91) | 18.55 (18.28) | 18.74 (18.00) |
| Median lock time (us) | 16.45 (15.78) | 16.80 (16.84) | 17.09 (16.96) |
| Band steps in acquisition, most of 16 | 0 (0) | 0 (0) | 0 (0) |
| Locks lost after the flag, locks without a check | 0, 0 (0, 0) | 0, 0 (0, 0) | 0, 0 (0, 0) |
| Bandwidth, least and greatest of 24 locks (MHz) | 1.553 to 1.630 (1.572 to 1.653) | 1.549 to 1.634 (1.556 to 1.636) | 1.562 to 1.649 (1.564 to 1.645) |
| Peaking, greatest of 24 locks (dB) | 0.639 (0.634) | 0.641 (0.638) | 0.637 (0.636) |
| Loop gain error of the 16 nominal locks (%) | -1.70 to +1.56 (-1.69 to +1.13) | -2.97 to +1.78 (-2.56 to +1.85) | -2.23 to +1.87 (-2.12 to +2.39) |
| CPU (s): DCO, swing, TDC, logic | 464, 338, 405, 92 (295, -, 280, 88) | 294, 271, 234, 88 (279, -, 237, 86) | 312, 310, 302, 87 (301, -, 321, 84) |
| Wall time (min) | 15.0 (6.4) | 10.9 (6.1) | 11.9 (6.8) |

The swing run adds 271 to 338 s of CPU and about 5 minutes of wall time a
corner, so the bench takes 15 to 22 CPU-minutes against its budget of 8.
At tt the TDC readings, whose deck did not change, took 405 s against 280 s
at cec45e3, so that run met a slower machine. The 4.0 GHz band and fine
code moved because the DCO changed between the two commits.

### 2.3 Dither count of the averaged readings

The logic takes its zero, period and fine-gain readings with a 2-bit dither
count in place of the LFSR (register datasheet, section 6). The table below
compares the model bench at ss_hot on the RTL with the count (commit 3281b82)
and on the RTL of commit e539243 with the same bench, both from `signoff sim
signoff/osarq.toml model --corner ss_hot -j 1 --out build/model-ss_hot`
(model and RTL, block figures from the schematic). The bench's own DCO and
TDC figures were the same in both runs (band 51, fine code 339.6). tt and
ff_cold were not run with the count.

| Figure | Count | LFSR |
|---|---|---|
| Loop gain error of the 16 nominal locks, least to greatest (%) | -0.30 to +0.75 | -2.89 to +2.61 |
| Its rms about zero (%) | 0.36 | 1.71 |
| Loop gain error with K_DCO 12 % low, then high (%) | -0.31 to +0.62, -0.48 to +0.41 | -1.90 to +1.08, -2.27 to -1.03 |
| Bandwidth, least and greatest of 24 locks (MHz) | 1.593 to 1.616 | 1.550 to 1.649 |
| Peaking, greatest of 24 locks (dB) | 0.628 | 0.640 |
| lock_time, worst of 16 (us) | 18.72 | 18.71 |
| Median lock time (us) | 17.18 | 16.97 |
| CPU (s), wall time (min) | 1,141, 17.0 | 1,107, 16.5 |

## 3. Closed-loop benches

The whole transistor deck (every analog block, 1,572 transistor instances,
logic in d_cosim) costs about 8 s of CPU for each simulated ns at a 5 ps
step with the DCO running (1,312 s for the 156 ns transistor run at tt in
`signoff sim signoff/osarq.toml loop --corner tt`), about an hour and a half
for the 80 reference cycles of the lock row. The specification's two-run scheme therefore replaces it, and the
loop bench runs:

1. Open-loop runs that set the presets. A light deck holds the DCO and
   `benches/tank_loads.sp`, which hangs on the tank exactly what the whole
   deck hangs on it (peak detector, comparator, divider, pre-drivers, lane
   drivers with their sixteen lane loads, converters and wire loads). It
   gives the coarse gain from bands 24 and 40 at the start codes and so a
   band estimate for 4.0 GHz. The amplitude codes come from the
   calibration's own two searches at that band on the search deck, a
   lighter deck checked against the light deck in the same run (section
   4). The calibrated codes run about three bands faster than the start
   codes (note loop-calibration-moves-band), so the band is estimated again
   from the frequency of the search's last reading. The band and fine code
   for 4.0 GHz and the fine gain then come from three bands and two fine
   codes on the light deck (codes held by sources through 1 kohm), and one
   more light-deck run at the chosen codes corrects the fine code by what
   that run is off, because the fine step varies along the code. At tt,
   bias 0, res 595, these five frequencies lay 10 to 30 kHz (about one fine
   LSB) below those of the whole deck with the loop open, in a check that
   ran the light deck at the settings of the whole-deck presets run of
   `signoff sim signoff/osarq.toml loop --corner tt` (schematic), at 144 s
   of CPU against 870 s. The whole deck with the loop open, REF running and
   the DCO codes held, gives the REF buffer delay that places REF in the
   transistor run. Every run at calibrated codes starts at the start codes
   and takes the calibrated codes at 7 ns, because class C at a calibrated
   bias does not start from a small kick (note
   loop-calibrated-codes-hard-start), and its frequencies are read from
   67 ns on, as in the transistor run. The model bench
   needs only the DCO gain, so it leaves the searches out and takes the gain
   from the light deck at the start codes. Open-loop TDC readings at tdc_sel
   0 to 3 give the zero, P and the offset of the REF path. Each run keeps
   eight readings, two turns of the dither count that the logic's own
   readings use.
2. The settling run: the TDC on transistors and the logic in d_cosim, with a
   behavioural DCO, dividers and retimer (`benches/dco_behavioural.sv`) fitted
   to the open-loop DCO runs. It holds lock for 8 reference cycles, moves REF
   later by 100 ps and runs 72 more. Its `settle_error_ps` is the largest
   deviation of the REF-to-FBR edge time over the last 32 cycles from its
   value before the shift.
3. The transistor run: every analog block on transistors and the logic in
   d_cosim, started in lock from the preset codes, 10 reference cycles with
   REF moved later by 100 ps after the second. The logic starts at its reset
   codes (bias 7, res 1023), an .ic holds every code and control line at
   those codes in the operating point (the logic's bridges drive them low
   there, before the logic has run), the tank gets the open-loop decks' 20 mV kick at 0.5 ns, and the bench writes
   the calibrated codes through the register port at 7 ns. The run pauses at
   67 ns, five time constants of the output level later, when the frequency
   has settled to about 0.2 MHz (note loop-transistor-settling-drift), and
   takes the last FBR edge
   (the run fails if there is none in the last reference period);
   REF's first edge is then set one reference period after it, less the REF
   buffer delay measured in the open-loop whole deck and plus the TDC's
   lock delay, and the run resumes. The loop is enabled by a register write
   at the second CKR edge (CKR edge 1), as the sequencer will enable it after
   its readings, because the word read at the first edges is the TDC
   register's power-up state and then a conversion started by an FBR edge
   long before REF (note loop-tdc-reset-word). Before any figure it prints
   the DCO's frequency slope and swing slope over the two and a half
   reference cycles before the shift (four windows of the differential
   tank's rising zero crossings, and the swing peak of the first and last
   half cycle), and the frequency offset from 4.0 GHz in the last window.
   It then prints the edge counts, the drift before the shift, the fine code correction (negative is
   the right sign for a later REF), and `agreement_pct`, the largest
   difference between its REF-to-FBR response and the model's, sampled each
   cycle, as a share of the shift. The lane duty cycle and deterministic
   jitter come from REF edge 5 to the end of the run. The run ends half a
   reference period after REF's tenth edge, a time set at the pause, because
   no figure reads past it.

In the transistor run every block of the top level draws from its own
supply source. Over REF edges 5 to 9 the bench prints each block's power,
and at tt the total with the logic's (`power_mw`, power datasheet).

The settling run's figure stands for the lock rows only beside a transistor
run that started in lock (drift under 25 ps before the shift), counted ten
REF and ten FBR edges, and corrected the right way. Otherwise the bench
prints it as `settle_only_error_ps` and the rows have no figure.

Every ngspice run's CPU time is taken from the process (its user and system
time, read when it is reaped), never from ngspice's own analysis time, which
is wall clock. The bench prints the CPU of each part (`cpu_s_dco`,
`cpu_s_tdc`, `cpu_s_settle`, `cpu_s_transistor`, and at tt `cpu_s_logic`
for the logic's synthesis, gate-level run and OpenSTA), their sum `cpu_s`
and its own wall time `wall_s`. It runs at most two ngspice processes at
once. The DCO chain takes one of its two workers, and the TDC readings and
the REF buffer delay queue for the other, so the worker that finishes first
takes what is left of them. The logic's power runs after the settling run,
beside the transistor run.

The Icarus shim of d_cosim cannot step back when ngspice rejects a time point
just after a logic event. It prints a time-reversal message and goes on with
the logic a rejected step, a few ps, ahead. The benches count these messages
and print them as `settle_shim_reversals` and `transistor_shim_reversals`;
every other error fails the run.

## 4. Amplitude codes

The loop bench sets the DCO's bias and resistor codes by the searches that
the calibration logic will make, in one transient that pauses at the end of
each trial. The target is the peak detector's, a differential peak of 0.6
VDD. The DCO starts at the strongest codes (bias 7, res 1023) and runs
there for 30 ns. Step 1 then finds the lowest bias code whose swing is above
the target at res 840 by a start trial at bias 7 (48 ns, a resistor step)
and a binary search below it in three more trials, as amp_cal does (32 ns a
trial). Step 2 sets the resistor code by successive approximation from the
MSB at that bias, a bit staying set while the swing is below the target
(48 ns a trial). A last trial reads the swing and the frequency at the codes
found. A swing below the target in the start trial is a calibration
failure, and the strongest codes are kept, as the logic will keep its
start-up codes. The search reads the tank
directly, not through the peak detector and comparator, so it carries
neither's error. The calibration bench closes the same searches through
them (Calibration bench datasheet).

### 4.1 Search deck

The searches run on the search deck: the DCO, the coil and
`benches/amplitude_loads.sp`. That fixture keeps the peak detector, the bias
cell, the quadrature divider and both pre-drivers on transistors and puts
kit capacitors and resistors in place of what they drive. A short AC
analysis at 2 GHz, the lane frequency, sizes them in every run at the
corner (load fit, 1.8 to 2.3 s of CPU). The comparator and the lane drivers
are read as differences: currents go into the same node of a copy of the
light deck's loads (`benches/tank_loads.sp`) and of a copy of the search
deck's, whose stand-ins sit at a reference size. The stand-ins draw no DC
current, so both copies share one operating point and the rest of the node
cancels. The divider outputs cannot be read so, because the divider at its
operating point is a regenerative loop through all four outputs (note
loop-amplitude-divider-fit). One converter, loaded with two inverter gates
and 10 fF of wire as in the light deck, is driven from sources instead. Its
AC-coupled inputs are mostly a conductance at 2 GHz, so its stand-in is a
resistor in series with a capacitor of the same admittance. Two reference
capacitors and two reference resistors in the same analysis give the kit's
values against length.

The stand-ins of the final runs were as follows.

| Stand-in, on each node | In place of | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Capacitor on the detector outputs (vpk, vref) | the idle comparator | 46.7, 40.3 fF | 47.9, 43.7 fF | 47.3, 40.0 fF |
| Resistor and capacitor in series on each divider output | the inputs of two converters with their loads | 3,317 ohm, 206 fF | 4,396 ohm, 109 fF | 2,197 ohm, 313 fF |
| Capacitor on each pre-driver output | four lane drivers with their lane loads | 150.7 fF | 139.9 fF | 163.0 fF |

The lane drivers add under 1 % to their node's conductance at 2 GHz, and
are stood in for by capacitors alone. The comparator adds 0.02 to 0.04 mS
to the held detector outputs, and its input capacitance falls from 48 fF
at 100 MHz, where its Miller capacitance acts, to 16 fF above the reference
at 1 to 10 GHz (peak input, tt). Neither reaches the tank: at tt the search
deck run at 10 ps read the light deck's swing and frequency to 0.004 % over
36 to 39 ns at the codes found, on the schedule of the check (section 4.3).

### 4.2 Step and readings

The search deck runs at a 20 ps step and the light deck at 10 ps. A
simulated ns costs 0.28 s of CPU on the search deck against 0.87 s on the
light deck (the check runs at tt). Trap keeps the tank's amplitude, but its
phase error slows the tank: at step h a tank of angular frequency w reads f
with tan(pi f h) = w h / 2, 0.5 % low at 10 ps and 2.0 % low at 20 ps. The
search's last reading is therefore converted to what a 10 ps step reads,
f10 = atan(tan(pi f20 h20) h10 / h20) / (pi h10), because the band estimate
at the calibrated codes has always been made from the 10 ps reading
(section 3). On a lossless LC at 4 GHz the conversion holds to 2e-4
(`tests/test_amplitude_search.py`).

Each trial reads the mean of the cycle tops of the differential tank
voltage over its last 3 ns, each top read as the vertex of the parabola
through its highest sample and the two beside it. The largest sample, which
the searches read at 10 ps, lies up to 3 % below the top at 12.7 samples a
cycle, and the core's current pulse bends each top, so that a single
vertex scatters by 0.2 % (note loop-amplitude-check-settling). In a settled
window the mean top equals the largest. In a trial still settling it reads
lower by half the change over the window, under 0.05 % in the last
resistor trials. The frequency is taken from the second and third rising
zero crossings after the window's start and from one near its end, never
from a crossing in the first steps after a measurement window opens (note
loop-amplitude-meas-crossing).

### 4.3 Check against the light deck

After the searches, the light deck (10 ps) and the search deck (20 ps) run
at the search's band from the start codes and the 20 mV kick, take the
codes found at 7 ns, as every light-deck run at calibrated codes does, and
read the swing and the frequency over 52 to 55 ns, one resistor trial
later. The window before gives the slopes. The swing is still settling
there on the same path in both decks (design review D4), so the check
compares the decks, not a settled swing. The bench fails where either
reading differs by more than 0.2 %. The check's CPU counts in the search's
cost. In the final runs the two decks read as follows.

| Check reading | tt | ss_hot | ff_cold |
|---|---|---|---|
| Light deck: swing (V), slope (% per 10 ns) | 0.8519, -1.87 | 0.8111, -1.68 | 0.8649, -2.79 |
| Search deck: swing (V), slope (% per 10 ns) | 0.8525, -1.61 | 0.8109, -1.75 | 0.8651, -2.60 |
| Swing difference (%) | +0.073 | -0.026 | +0.028 |
| Light deck: frequency (GHz), slope (MHz per 10 ns) | 4.01606, +0.60 | 4.02091, +1.08 | 4.03298, +0.60 |
| Search deck: frequency at 10 ps (GHz), slope (MHz per 10 ns) | 4.01647, +1.21 | 4.02135, +1.64 | 4.03328, 0.00 |
| Frequency difference (%) | +0.010 | +0.011 | +0.007 |

### 4.4 Codes and cost

The searches were run alone at each corner, before on commit f1b24c0 (light
deck, 10 ps, largest sample) and after on commit c5de97a, with a scratch
configuration that includes `signoff/osarq.limits.toml` as
`signoff/osarq.toml` does and holds one command bench with the loop bench's
cells. Its command runs `centre_band` at the start codes and then
`amplitude_codes` at that band and fine code 512, as the loop bench does
(`signoff sim CONFIG amp --corner C`, schematic, one run each). This
machine's yardstick factor was 0.997. CPU is that of the ngspice processes;
wall time is the search's alone, without the band estimate. The CPU of one
process varied with the machine's load by about 15 %: a second run of
f1b24c0 at tt, side by side with the run of c5de97a, took 700.3 s, of which
the latter's 269.8 s is 38.5 %.

| Figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| Band of the searches | 35 | 35 | 50 | 50 | 19 | 19 |
| Codes (bias, res) | 0, 605 | 0, 605 | 0, 903 | 0, 903 | 0, 436 | 0, 436 |
| Swing of the last reading (V) | 0.71963 | 0.71944 | 0.68291 | 0.68298 | 0.75556 | 0.75515 |
| Frequency of the last reading at 10 ps (GHz) | 4.0175 | 4.0163 | 4.0234 | 4.0236 | 4.0323 | 4.0327 |
| Band estimated at the calibrated codes | 33 | 33 | 47 | 47 | 15 | 15 |
| CPU (s): load fit, search, check | -, 610.3, - | 1.8, 204.7, 63.4 | -, 641.1, - | 2.0, 206.3, 64.4 | -, 663.6, - | 2.3, 215.7, 59.2 |
| CPU, all (s) | 610.3 | 269.8 | 641.1 | 272.7 | 663.6 | 277.2 |
| CPU against before (%) | | 44.2 | | 42.5 | | 41.8 |
| Wall time (s) | 613 | 270 | 654 | 273 | 664 | 278 |

Every search took the same path of codes as before. The trial readings
differ from the earlier ones by up to 0.46 % in step 1, where every reading
lies at least 15 % above the target, by -0.31, -1.56 and -0.09 % in the
first resistor trial (res 512, 0.23 V at ss_hot), and by at most 0.10 % in
the other resistor trials and 0.054 % in the last five. The frequency moved
by at most 0.03 % (1.2 MHz at tt, a seventh of a band), so the band
estimate at the calibrated codes is unchanged. The whole loop bench was not
run on c5de97a; its presets (bands 32, 46 and 14 in section 5) follow from
these codes and bands on the light deck.

Since commit cec45e3 step 1 is a binary search. At tt (the same scratch
search by hand through `loopbench.amplitude_codes` at band 35, fine 512,
with the model bench's cells and seven other simulations running) it tried
bias 7, 3, 1 and 0, all above the target (0.981, 0.979, 0.969 and 0.951 V),
took the ten resistor trials of before and ended at bias 0, res 605 with
0.71939 V, in 15 trials against 19; the search took 191.4 s of CPU, the
check 63.9 s. The whole loop bench at tt on commit 6d73ef5 (`signoff sim
signoff/osarq.toml loop --corner tt -j 1 --out build/loop-tt`, schematic,
three calibration runs beside it) kept the same codes and presets (band 32,
fine 245) and gave the same settling error (7.686 ps) and model agreement
(2.224 %) as the sign-off run of 7b47af9. Its search took 176.2 s of CPU
against 226.7 s there, and the bench 3,278 s and 31.4 minutes against
3,972 s and 40 minutes.

## 5. Runs at the three corners

The DCO's fifth bias redesign (DCO datasheet, section 1) was run in the
loop bench at the three corners on commit d485cf8, three corners at once on
one machine (`signoff sim signoff/osarq.toml loop --corner C -j 1`,
schematic), and every corner locked. Its figures are below. The tables
after them are of the earlier DCO.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Amplitude codes (bias, res) | 1, 911 | 2, 742 | 1, 797 |
| Band and fine code for 4.0 GHz | 32, 562 | 47, 586 | 15, 414 |
| lock_corners (ps) | 7.06 | 3.48 | 7.24 |
| model_agreement (%) | 2.54 | 1.36 | 4.30 |
| cpu_s | 3,923 | 3,478 | 4,460 |
| wall_s | 2,285 | 2,028 | 2,568 |


The figures below come from the loop bench in the whole sign-off run on a
clean clone of commit dd9f02a (`CI=true bash .ci/run`, schematic, estimated
wire loads), with the proportional term two cycles late. The run of commit
4bb570e gave the same figures at about a quarter more CPU, on a machine
shared with other simulations.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Amplitude codes (bias, res) | 0, 605 | 0, 903 | 0, 436 |
| Swing at them against the target (V) | 0.720 / 0.720 | 0.683 / 0.684 | 0.756 / 0.756 |
| Band and fine code for 4.0 GHz | 32, 245 | 46, 744 | 14, 239 |
| Check run's error before the fine correction (kHz) | +150 | -560 | +610 |
| Fine gain (kHz per LSB) | 22.23 | 22.94 | 24.77 |
| TDC zero and period readings (steps) | 20.75, 22.0 | 20.9, 20.9 | 19.9, 25.9 |
| Settling run: lock error (ps), agreement (%) | 7.69, 4.84 | 3.68, 6.26 | 8.32, 2.69 |
| Transistor run: DCO frequency slope before the shift (MHz per 10 ns) | +0.15 | +0.62 | -0.03 |
| Transistor run: swing slope before the shift (% per 10 ns) | -2.3 | -2.1 | -2.8 |
| Transistor run: drift before the shift (ps) | -0.18 | 0.37 | -0.18 |
| Transistor run: offset from the lock point (ps) | -1.7 | -7.8 | -3.0 |
| Transistor run: fine code change after the shift | -126 | -147 | -110 |
| Transistor run: agreement with the model (%) | 2.22 | 8.33 | 3.02 |
| Lane duty error (%), deterministic jitter (ps) | 1.47, 1.24 | 1.67, 1.55 | 0.92, 0.52 |
| CPU (s): DCO chain, TDC, settling, transistor | 1,046, 729, 910, 1,252 | 986, 646, 812, 1,238 | 1,050, 853, 1,085, 1,317 |
| Wall time (min) | 52 | 51 | 54 |

The slopes show that the transistor run does not yet start from a settled
DCO. The swing still falls by about 2 to 3 % each 10 ns at the shift, and at
ss_hot the frequency still rises by 0.6 MHz each 10 ns, because the core's
gate-bias node settles for about 250 ns after the calibrated codes are
written at 7 ns (design review D4, open). Starting REF after that settling
would add about 180 ns of the whole deck, about 1,800 s of CPU a corner, so
the run keeps its 67 ns pause until the bias network is repaired.

The amplitude search at tt took 820 s of the DCO chain's 1,226 s in the run of 4bb570e.

With the proportional term one cycle late (commit b8a86a8) the settling run
gave 8.83, 6.46 and 7.79 ps and the transistor run agreed within 2.56, 8.65
and 3.43 %. In that run the deviation of the transistor run after the shift was -100.3, -95.9, -90.0,
-84.1, -78.7, -73.4 and -68.5 ps at tt in cycles 0 and 2 to 7 against the
model's -100.0, -93.8, -87.5, -81.6, -76.1, -71.0 and -66.1 ps.

## 6. Simulation cost

The sign-off run must leave a machine half as fast as the yardstick inside
CI's 120 minutes: about 200 CPU-minutes and 40 minutes of wall time at the
yardstick, and no bench past 40 % of its `minutes`. The yardstick is the
deadcheck bench of commit f1b24c0 at tt, run alone; it took 558 s of CPU on
the machine of the run below against 560 s on the reference machine, so
the figures below need no scaling. `make test` gives signoff three cores
fewer than the machine has (`-j 5` on 8 cores), because the loop bench runs
two ngspice processes at each of its three corners, and after the verdict
`.ci/run` prints the table of every bench run (`scripts/bench_cost.py`).

The table below is the one that the sign-off run of commit 21bdc2a printed
(`CI=true bash .ci/run` on a clean clone, nothing else running), in
CPU-minutes a corner against the budget, with the run of 7b47af9 in
brackets. A deck bench prints no CPU, so the tdc and quadrature figures are
those of their own runs alone (tdc datasheet; quadrature `signoff sim
signoff/osarq.toml quadrature --corner tt -j 1` at f1b24c0, 281 s for the
eight samples while other simulations ran).

| Bench | Budget | tt | ss_hot | ff_cold | Wall (min), of `minutes` |
|---|---|---|---|---|---|
| loop | 30 | 53.9 (66.2) | 48.4 (60.3) | 59.9 (75.3) | 34, 30, 36 of 100 |
| dco | 12 | 10.1 (12.6) | 9.6 (12.2) | 10.9 (13.0) | 7, 6, 6 of 45 |
| model | 8 | 10.5 (9.0) | 9.4 (8.1) | 12.3 (9.8) | 7, 6, 8 of 45 |
| tdc (alone) | 5 | 8.7 | 9.1 | 9.0 | 9, 10, 9 of 30 |
| deadcheck | 4 | 5.6 (6.9) | 5.4 (6.6) | 5.2 (6.9) | 3, 3, 3 of 40 |
| quadrature, 8 samples | 5 | 4.7 (alone) | | | 5, 5, 5 of 30 |
| logic and unit tests, in all | 5 | 2.4 for the logic bench, 2.9 for its fault, 0.2 for the unit tests | | | 3 |
| power (tt), no budget line | | 17.0 (20.9) | | | 19 of 45 |

The whole run took 307 CPU-minutes (369 in the run of 7b47af9) and 47
minutes of wall time (57). The run's benches printed 260.6 CPU-minutes
between them. The loop bench's transistor run started at 11 minutes where
it started at 13.6 (the shorter amplitude search), and the loop's corners
ended 34, 30 and 36 minutes in. The model bench grew by the 150 ns that its
fine-gain run now waits for the frequency to settle (section 2). Benches
whose decks did not change (dco, deadcheck, power, the settling run) also
took 15 to 20 % less CPU than in the run of 7b47af9, so that part of the
fall comes from a lighter load on the machine, not from the benches.
A second clean-clone sign-off run on the same machine, of commit 48f30e1,
whose changes against 21bdc2a are documents, one whitespace-only line
block of the RTL and a pending row, took 387 CPU-minutes and 60 minutes of
wall time. Every bench took 20 to 30 % more CPU there, the unchanged ones
included, and the loop bench at ff_cold took 46 minutes of wall time, over
40 % of its 100 minutes. The two runs show how much the same machine's
speed moves between runs, and the margin against the 40 % rule is not
enough to absorb it.

The loop bench's parts at tt, ss_hot and ff_cold in the run of 21bdc2a are
listed below, in seconds of CPU, with the run of 7b47af9 in brackets.

| Part | tt | ss_hot | ff_cold |
|---|---|---|---|
| DCO chain (band, searches, presets) | 525 (695) | 505 (673) | 531 (701) |
| TDC readings and REF buffer delay | 621 (784) | 555 (738) | 748 (949) |
| Settling run | 823 (980) | 721 (849) | 1,031 (1,266) |
| Transistor run | 1,267 (1,514) | 1,124 (1,358) | 1,285 (1,600) |

The attempts at each bench over its budget are recorded below.

- loop: the amplitude searches now cost 42 to 44 % of their f1b24c0 CPU
  (section 4). The model bench takes the DCO gain from two fine codes, not
  five settings (85.6 s against 154 s at tt). A larger maximum step in the
  settling deck and a behavioural DCO with computed edges saved nothing
  (note loop-settle-deck-cost). The transistor run and the settling run are
  more than half of the bench and are not cut: the first spends 67 ns of the
  whole deck waiting for the DCO to settle (design review D4), the second is
  80 cycles of the TDC on transistors.
- tdc: the run stops after the last read and saves only the nodes that the
  measures read, 3.5 % less (note tdc-bench-cost). A larger step between
  conversions and looser tolerances saved 0 and 2.5 to 5 %.
- deadcheck: three single-copy runs two at a time, the divider core as the
  tank load and the working codes from the start, 313 to 336 s alone
  against 558 s, while the check now lasts as long as the logic holds it,
  three times as long as before (notes deadcheck-check-length and
  deadcheck-run-cost).
- power: the bench is gone. The power row reads the loop bench's
  transistor run at tt (power datasheet), so the power bench's whole-deck
  run (1,190 s of CPU in the last sign-off run) and its preset table are
  dropped. The transistor run now ends half a reference period after REF's
  last edge (6.2 ns sooner at tt in the run below), the logic's power runs
  on the worker that the settling run frees, and the TDC runs queue beside
  the DCO chain (section 3).

The loop bench at tt of commit 78f12c5 (`signoff sim signoff/osarq.toml
loop --corner tt -j 1`, schematic), run while other simulations loaded the
machine (load average 6 to 9 on 8 cores), took the CPU listed below, read
from each process.

| Part | CPU (s) |
|---|---|
| DCO chain (`cpu_s_dco`) | 658 |
| TDC readings and REF buffer delay (`cpu_s_tdc`) | 827 |
| Settling run (`cpu_s_settle`) | 1,023 |
| Transistor run with the supply split (`cpu_s_transistor`) | 1,459 |
| Logic power (`cpu_s_logic`) | 33 |
| All (`cpu_s`) | 3,999 |

Its wall time was 2,497 s. The DCO chain ended at 11.4 minutes and the last
TDC job at 14.6 minutes, so at tt the queue left the open-loop part as long
as the TDC worker's runs. The transistor run then took 27 minutes and ended
the bench, 7 minutes after the settling run and the logic. The run shows
the new figures but not the saving, because the machine's load alone moves
the CPU of an unchanged part by 20 to 30 % (the settling run took 1,023 s
against 823 s in the run of 21bdc2a). The wall time at ff_cold in a sign-off
run has not been measured since.

### Where the run's CPU goes, and what bench cuts cannot reach

The sign-off run of 7b47af9 spent its CPU on three kinds of simulation
(CPU seconds from the bench tables and the loop and model benches' parts;
the tdc bench's from its runs alone):

| Kind | Runs | CPU-min |
|---|---|---|
| TDC on transistors, about 615 conversions | loop readings 2,471 s (4 selects of 12 cycles at each corner), settling runs 3,095 s (80 cycles at each corner), model readings 1,001 s (2 selects of 12 cycles), tdc bench 1,607 s (53 cycles at each corner) | 136 |
| Whole transistor deck | loop transistor runs 4,472 s, power 1,254 s | 95 |
| DCO, coil and tank loads, and the rest | loop DCO chains 2,069 s, dco 2,263 s, deadcheck 1,224 s, model DCO and logic runs 614 s, quadrature, logic, faults and unit tests | about 138 |

A TDC conversion costs 12 to 16 s of CPU wherever it runs, because the
conversion and the reset wave that follows it hold the step near 20 ps for
about 5 ns of each 8 ns cycle (notes loop-settle-deck-cost and
tdc-bench-cost); larger steps or looser tolerances shifted the readings or
saved under 5 %. The loop, model and tdc benches each measure the TDC in
their own run, as benches share no results. The lock rows read the last 32
reference cycles of a settling run whose response to the 100 ps shift is
still moving late in the run (in that run at tt, -0.8 ps 40 cycles after
the shift and +7.7 ps after 71, where the model gives +0.9 and +7.2 ps;
settle_response.txt of the settling run), so those 80 cycles are what the
row needs. The two kinds above already come to 231 CPU-minutes against the 200
of the budget before any DCO bench runs.

Design changes and a specification change would each take a share of it:

- A DCO that settles within a few tens of ns (design review D4) shortens
  the transistor run's 67 ns pause, the amplitude searches' 32 and 48 ns
  trials and the dco bench's step run. With the power bench's wait before
  its window, this came to about 40 CPU-minutes of the run of 7b47af9,
  estimated from the share of each run spent waiting.
- A TDC with a shorter conversion and reset would cut every conversion's
  cost, at most by about half (the quiet part of the cycle already takes a
  sixth of its iterations).

With the first, and the power bench gone, the floor is still about 250
CPU-minutes (TDC 136, whole deck about 40, DCO benches about 50, quadrature,
logic and unit tests about 21), so the budget of 200 needs fewer TDC conversions on transistors
in the run as well, which changes what the lock and TDC figures mean, or a
larger budget.
