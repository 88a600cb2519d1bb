# quadrature: lane swing and edges at ss_hot

## 1. Failure

With 10 um input pairs, 250 ohm loads and 2 mA tails, the lane loads swung
0.38 V at tt and 0.24 V at ss_hot, against the 0.4 V minimum, and the
20-80 % edges reached 77 ps at ss_hot against 60 ps.

## 2. Cause

Every CML stage has its tail under the input pair, and the pair needs about
0.72 V of gate-source voltage at ss_hot. With the input common mode at about
0.93 V, the tail is left near 0.2 V, which is deep triode for a device biased
at the 0.4 V overdrive of vbn. The buffers then carried 1.4 to 1.8 mA instead
of 2 mA and had too little gain to switch fully.

Wider input pairs raise the gain but load the pre-driver, which drives four
lane drivers with the same cell. The pre-driver output then sets the edge.

## 3. Attempts

Each attempt below was a nominal quadrature testbench run at ss_hot.

| Input pair | Load | Tail k | Swing at loads | Edge |
|---|---|---|---|---|
| 10 um, DC-coupled | 250 ohm | 20 | 0.24 V | 77 ps |
| 16 um, AC-coupled, 1.05 V bias | 200 ohm | 25 | 0.21 V | 61 ps |
| 16 um | 220 ohm | 25 | 0.36 V | 61 ps |
| 20 um | 220 ohm | 25 | 0.42 V | 65 ps |
| 24 um | 220 ohm | 25 | 0.35 V | 68 ps |
| 32 um | 200 ohm | 25 | 0.41 V | 78 ps |
| 20 um | 205 ohm | 27 | 0.42 V | 63 ps |
| 20 um, 4 fF neutralization | 205 ohm | 26 | 0.42 V | 63 ps |
| 20 um, 8 fF neutralization | 205 ohm | 26 | 0.42 V | 62 ps |

The 24 um and 32 um rows used divider loads of 250 ohm. The other rows from
16 um at 220 ohm on used 300 ohm, which raised the divider swing at ss_hot
from 0.28 V to 0.38 V. That change gained more swing than any change of the
buffer alone.

Re-biasing the input pair higher through cap_cmim gave the tail more headroom
but moved the pair to a higher overdrive, and the gain fell.

## 4. State

The cell has 20 um input pairs, 8 fF neutralization capacitors, 205 ohm loads
and a k = 26 tail. The lane swing is met at every corner run. The ss_hot edge
of about 62 ps is not met.
Within the 31 mW buffer budget, any change that shortens the edge also drops
the swing below 0.4 V. A smaller pre-driver load would need a different
pre-driver cell or fewer lane drivers on each pre-driver.

The tails lose about a fifth of their current at ss_hot because vbn comes
from a diode of w = 2 um and l = 0.5 um at 100 uA, which sets an overdrive
near 0.4 V. A wider reference diode at the same current would lower that overdrive
and give every CML tail more headroom. That was not tried, because it changes the
bias convention shared with the bias block.

## 5. Second round at ss_hot

The cell was run again at ss_hot with the sampler-crossing spacing figure,
to bring the edge under 60 ps without touching the divider. Each row below
is a nominal run (`signoff sim signoff/osarq.toml quadrature --corner ss_hot
--samples 0 -j 1 --out build/signoff/quad-NAME`, NAME e1 to e10, x1 to x3,
p2 and p2e1 in the order of the table) of a scratch copy of the project with
the phase_buffer cell changed as listed, on the schematic, 35 to 48 s of CPU
each. The deck of the copy also wrote the divider, pre-driver and lane
driver outputs of lane 0. The first row is build/signoff/quad-exp0b. The load is given
as the rppd length at w = 4 um and its typical value. Buffer current is the
mean current of the Vbuf supply (2 pre-drivers and 8 lane drivers) at
ss_hot.

| Input pair | Tail k | Load | Other | Buffer current | Swing at loads | Edge |
|---|---|---|---|---|---|---|
| 20 um | 26 | 2.85 um, 205 ohm | as built | 20.7 mA | 0.423 V | 64.9 ps |
| 20 um | 32 | 2.26 um, 166 ohm | | 24.5 mA | 0.367 V | 62.5 ps |
| 24 um | 32 | 2.26 um, 166 ohm | | 25.8 mA | 0.423 V | 65.0 ps |
| 20 um | 40 | 1.74 um, 132 ohm | | 29.0 mA | 0.301 V | 60.8 ps |
| 28 um | 26 | 2.85 um, 205 ohm | | 22.4 mA | 0.504 V | 69.5 ps |
| 14 um | 26 | 2.85 um, 205 ohm | | 19.2 mA | 0.331 V | 62.6 ps |
| 20 um | 22 | 3.38 um, 240 ohm | | 18.1 mA | 0.455 V | 67.1 ps |
| 28 um | 26 | 2.30 um, 169 ohm | | 23.5 mA | 0.404 V | 66.4 ps |
| 28 um | 32 | 2.00 um, 149 ohm | | 27.6 mA | 0.408 V | 65.5 ps |
| 32 um | 32 | 2.30 um, 169 ohm | | 27.5 mA | 0.505 V | 69.4 ps |
| 32 um | 40 | 1.90 um, 143 ohm | | 31.8 mA | 0.470 V | 67.8 ps |
| 20 um | 26 | 2.85 um, 205 ohm | 6 um cross-coupled pair, k = 6 | 24.3 mA | 0.549 V | 68.5 ps |
| 20 um | 26 | 2.40 um, 175 ohm | 8 um cross-coupled pair, k = 8 | 26.7 mA | 0.504 V | 68.6 ps |
| 20 um | 26 | 2.60 um, 189 ohm | 4 um cross-coupled pair, k = 4 | 23.5 mA | 0.461 V | 65.7 ps |
| 20 um | 26 | 2.85 um, 205 ohm | two pre-drivers in parallel on I and on Q | 24.8 mA | 0.428 V | 60.9 ps |
| 20 um | 32 | 2.26 um, 166 ohm | two pre-drivers in parallel on I and on Q | 29.1 mA | 0.371 V | 61.2 ps |

No row meets both 0.4 V and 60 ps. In the run as built the divider outputs
have 54 ps rising and 65 ps falling edges (20-80 %), the pre-driver outputs
75 and 64 ps and the lane driver outputs 63 and 65 ps, with swings of 0.385,
0.388 and 0.423 V. Each stage has a gain near one, so the chain passes the
divider's edge on rather than sharpening it. More current on a lower load
shortens the edge, but the input pair then runs at a higher overdrive and no
longer steers the whole tail, and the swing falls below 0.4 V. Wider pairs
restore the swing but load the stage before, and the pre-driver, which
drives four lane drivers, slows first. A cross-coupled pair raises the gain
and the swing, but the 20-80 % edge of the larger swing is no shorter. Two
pre-drivers in parallel come closest (60.9 ps with 0.428 V, 4.1 mA more at
ss_hot), and they slow the divider outputs to 63 and 70 ps.

## 6. State after the second round

The cell is unchanged. Within one cell shared by the pre-driver and the lane
driver, and with the divider's present swing and edge, no sizing tried gives
0.4 V and 60 ps together at ss_hot. A pre-driver cell of its own, with a load
near half the lane driver's and twice its tail, or a larger divider swing,
are the two changes left. Both change cells or instances outside this cell
(the top-level deck and the benches that copy its buffer tree, or the
divider).
