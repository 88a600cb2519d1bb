# DCO coarse bank loss in the removed state

## 1. Failure

The swing fell as the band code rose. At ss_hot, bias 7, res 1023 and fine 512,
with the DCO and coil alone, the differential peak was 0.695, 0.558 and
0.483 V at bands 0, 41 and 63 (Design review of the first landing, section 2).
4.0 GHz lies near band 41 at ss_hot, and the whole transistor deck stopped
there.

## 2. Cause

A set coarse bit opened the NMOS switch and turned on two PMOS pull-ups as wide
as the pull-downs (w/8, 32 um for the MSB), which tied both switch nodes to
vdda through a few tens of ohms. Against the MSB's reactance of about 28 ohm
at 4 GHz that is no float at all, so the "removed" capacitor stayed across the
tank as a lossy RC branch. The more bits were set, the more loss.

The table below gives the passive tank at ss_hot, taken as the dco bench takes
it (AC between the outputs with the core transistors removed and the outputs
held at their operating level, the whole deck's tank loads on the tank), with
and without the pull-ups.

| Bank | Band | Resonance | Rp | Rp without pull-ups | Share of the loss |
|---|---|---|---|---|---|
| first cut | 0 | 3.706 GHz | 90.8 ohm | 90.8 ohm | 0 % |
| first cut | 41 | 4.221 GHz | 72.5 ohm | 124.0 ohm | 41.5 % |
| first cut | 63 | 4.613 GHz | 66.5 ohm | 161.9 ohm | 58.9 % |
| present | 0 | 3.795 GHz | 97.5 ohm | 97.5 ohm | 0 % |
| present | 41 | 4.229 GHz | 124.6 ohm | 125.5 ohm | 0.7 % |
| present | 63 | 4.531 GHz | 150.3 ohm | 152.3 ohm | 1.3 % |

## 3. Fix

Each pull-up is now a small PMOS (4 um for the MSB, 2 um for bit 4, 1 um
below) in series with an rhigh resistor of 4.8 kohm for the MSB, doubling for
each lower bit. The resistor loads the tank by about R((C + Cj)/C)^2, which is
about 120 times the MSB's reactance, and the six bits together add at most
about 2 % to the loss at band 63. The PMOS cuts the DC path when the bit is
clear, so the resistors burn no current through the closed switch. The node
time constant is R(C + Cj), about 5 ns for every bit, so a band change settles
well within the 512 ns that the band search waits.

With the capacitors really leaving the tank, the first bank spanned
3.70 to 4.52 GHz (small-signal resonance at tt), far more than needed, and its
upper bands were nearly 20 MHz apart. The bank was scaled to 0.75 of its first
capacitance and to 0.75 of its switch width, and the fixed capacitor grew
from 34.5 um to 36.3 um square. The tuning figures are
in the datasheet.

The first cut also said in a comment that the pull-ups were w/16 and in the
settling note that the pull-downs were 1/32 and the pull-ups 1/16 of the
switch. Both pulls were w/8 in the netlist. The pull-downs stay at w/8.

## 4. Runs

The table comes from scratch decks in build/dco (t_oldloss.py, the first-cut
netlist and the present one at ss_hot, schematic). The bench prints the same
share at band 0 and band 63 as bank_loss_band0_pct and bank_loss_band63_pct,
which read 0 % at band 0 and 1.80, 1.32 and 2.34 % at band 63 at tt, ss_hot
and ff_cold (`signoff sim CONFIG dco --corner C`, schematic).
