# Peak detector: AC-coupled follower detector with replica

## 1. Design

Two NMOS source followers (w = 2 um, l = 0.5 um) share the hold node vpk, so
vpk follows the larger of the two tank voltages and holds their common peak.
Each follower gate is AC coupled to the tank through 150 fF of cap_cmim and
biased at vb through 23 kOhm of rhigh. The tank's own common mode (0.55 to
0.65 V) therefore drops out, and only the swing reaches the detector. A
250 fF cap_cmim and a 130 kOhm rhigh bleed make the hold node.

The replica is the same follower pair with static gates at vhi and vlo, on
its own 250 fF and a bleed 1.7 times stronger. vhi, vb and vlo come from one
rppd string across vdda, so vhi - vb is a fixed share of VDD. The detector
trips, with vpk equal to vref, when the differential peak amplitude at the
tank is k x VDD. The ratio of the string's middle to outer resistors sets k,
and the present ratio gives k = 0.6. The bleed ratio was chosen so that the
followers' conduction offset, which changes with temperature, cancels between
detector and replica (see the note on the replica offset).

rst enters through two kit inverters and drives an NMOS switch that empties
vpk. An off copy of the switch sits on vref so that both nodes see the same
leakage. After rst falls, vpk charges up from ground. vpk must be reset
before every calibration trial, because with the 130 kOhm bleed a fall from
a larger swing takes tens of nanoseconds.

## 2. Ports

The ports are listed below.

| Port | Direction | Function |
|---|---|---|
| inp, inn | input | DCO tank, outp and outn |
| vpk | output | held peak, above vref when the swing is above target |
| vref | output | replica level for the target swing |
| rst | input | active high, empties vpk |
| vdda, vss | supply | 1.2 V analog supply and ground |

## 3. Results

The testbench drives seven detectors with 4 GHz differential sines (common
mode 0.6 V) through 70 ohm a side, at differential peak amplitudes of 0.50,
0.60, 0.66, 0.72, 0.78, 0.90 and 1.10 V. Each detector is loaded by its own
comparator clocked at 125 MHz. rst is released at 5 ns, and vpk - vref is
averaged from 45 to 50 ns. trip_amp_v interpolates the first zero crossing of
vpk - vref against amplitude, and trip_error_pct compares it with 0.6 VDD.
settle_ns reads vpk - vref of the 0.72 V detector just before each comparator
clock edge, the value that the comparator decides on, and runs from rst
falling to the first edge after which every sample stays within 1.5 mV (0.6 %
of the target) of the sample at 50 ns. Its resolution is one clock period
(8 ns). The figures come from `signoff sim build/dev/peakdet.toml peakdet
--corner CORNER` on the schematic, with the cells peakdet and comparator
listed.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| trip_amp_v | 0.7207 | 0.6789 | 0.7607 |
| target 0.6 VDD | 0.720 | 0.684 | 0.756 |
| trip_error_pct | +0.10 | -0.75 | +0.62 |
| settle_ns | 28.9 | 36.9 | 20.9 |
| vpk - vref at 0.72 V (mV) | -0.25 | +12.9 | -14.1 |
| slope near the target (V/V) | 0.34 | 0.31 | 0.35 |
| CPU time (s) | 153 | 162 | 156 |

The averaged trip carries an uncertainty of about 0.4 % because vpk has a
4 GHz ripple of about 2 mV and vref has none, so the value that the
comparator sees depends on the phase of CKR against the tank.

An AC analysis at tt with both inputs at 0.6 V gave an input load of 4.8 fF
in parallel with 24 kOhm on each tank node at 4 GHz. That is the small-signal
load with the followers idle, and it was not measured under full swing.

## 4. Mismatch and crossed corners

A 5-seed mismatch run at tt (`--samples 5`, CPU 654 s in all) gave the trip
errors below. Each amplitude has its own detector, so under mismatch the
interpolated trip mixes the 0.72 V and 0.78 V detectors. The sigma of
vpk - vref at 0.72 V alone was 4.0 mV, which is 1.6 % of the target.

| Seeds 1 to 5 | Sigma |
|---|---|
| +1.68, -1.45, +0.30, +1.27, -1.25 % | 1.42 % |

This is the largest error of the detector and is not yet within its 2 %
budget at 3 sigma. It comes from the follower pairs (w x l = 1 um2). Four
times the area would halve it, at about twice the gate load behind the
coupling capacitors, and needs the replica ratio trimmed again.

The testbench was also run once outside signoff at two crossed corners, with
the models combined by hand, as listed below.

| Crossing | trip_error_pct | settle_ns |
|---|---|---|
| ss, res and cap wcs, -40 C, 1.14 V | -0.98 | 28.9 |
| ff, res and cap bcs, 125 C, 1.14 V | -0.40 | 20.9 |
