# DCO start-up at the strongest bias code

## 1. Failure

The first core did not start at bias 7. It used an 40 um NMOS and an 80 um
PMOS, the NMOS gate at 0.72 V from the gate-bias DAC and the PMOS gate from a
diode mirror of that voltage. At coarse 32, fine 512 and res 0 or 512 the
supply current was 0.6 to 1.3 mA and the kick given by `.ic` died out within
20 ns. A stronger mirror then drove the PMOS into triode, and the common output
node rose to 1.07 V at 1.8 mA, so the loop gain fell further.

## 2. Cause

In the current-reuse core one DC current passes through both devices, and the
output level settles wherever the two currents agree. Two independent gate
voltages leave that level undefined, and at either extreme one device has no
gain. The loop also needs a transconductance sum of about 30 mS against the
138 ohm tank, which asks for 2 to 3 mA at start-up.

## 3. Fix

The PMOS gate is biased from outp through a 5 kohm rhigh, so the PMOS carries
the NMOS current at its own gate-source voltage and the outputs sit near
0.5 V. The devices grew to 160 um (NMOS) and 480 um (PMOS), the coupling
capacitors to 1.9 pF, and bias 7 now puts about 0.95 V on the NMOS gate. The
base branch of the source-resistor DAC was cut to 30 ohm so that res 0 still
starts.

An intermediate core of 160 um and 320 um started at tt but not at ss_hot
with res 0. Its outputs sat at 0.53 V with the source at 0.24 V, so the NMOS
ran out of drain headroom. The wider PMOS lifts the outputs, and the lower
base resistor lowers the source.

## 4. Runs

The table below lists the quick runs (20 ns, 5 ps trap, coil and 20 fF wire
load only, tt unless marked) that showed the failure and the fix.

| Core | Codes (coarse, fine, bias, res) | Current | Differential peak at 20 ns |
|---|---|---|---|
| 40/80 um, mirror bias | 32, 512, 7, 512 | 1.26 mA | 1 mV, decaying |
| 40/80 um, stronger mirror | 32, 512, 7, 0 | 2.68 mA | 4 mV, outputs at 0.98 V |
| 80/160 um, self-biased PMOS | 32, 512, 7, 512 | 4.7 mA | 0.65 V |
| 80/160 um, self-biased PMOS | 0, 0, 7, 512 | 4.8 mA | 0.38 V, still rising |
| 160/320 um, ss_hot | 32, 512, 7, 0 | 3.8 mA | 10 mV |
| 160/480 um, 30 ohm base, ss_hot | 32, 512, 7, 0 | 5.4 mA | 0.33 V, still rising |

With the present fine array, band 0 starts faster and swings more than
band 32 at every corner (see the datasheet), so band 32 sets the start-up
time. At ss_hot it reaches 90 % of its amplitude 14 ns after a 20 mV kick.

## 5. Kick

These runs, and the first dco bench, kicked the tank with an .ic of 0.56 V and
0.54 V. An .ic holds the two nodes through the operating point, so a
difference across the 1.1 ohm coil sets a DC coil current of V/1.1 ohm, which
is 18 mA for 20 mV and 0.36 A for 0.4 V, and that stored energy is a far
larger kick than the voltage suggests. The benches now inject 64 fC between
the outputs in 40 ps at 0.5 ns (a current pulse of 1.6 mA), which leaves about
20 mV across the tank and no DC coil current.

