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
