# DCO coarse bank settling after a code change

## 1. Failure

The first dco bench run at tt printed an MSB that did nothing. Band 16 ran at
4.194 GHz and band 48 at 4.199 GHz, band 31 at 4.42 GHz against 3.98 GHz for
band 32, and the superposition of single-bit changes missed the direct
measurements by 29 MHz. A small-signal resonance of the same netlist at each
code held as a DC state gave the expected bank (3.63 GHz at band 0, 3.79 GHz at
band 16, 3.99 GHz at band 32 and 4.21 GHz at band 48).

## 2. Cause

Each bit is a pair of cap_cmim units with an NMOS switch between them. A
switch that opens must see its two nodes pulled to vdda, and one that closes
must see them pulled to ground before it conducts, because its gate-source
voltage is zero while they still sit at vdda. Both pulls were 0.5 um devices.
For the MSB they moved 2.9 pF by 1.2 V at about 100 uA, which takes tens of
nanoseconds, while the bench and the band search step every few nanoseconds.

## 3. Fix

The pull-downs and the pull-ups became 1/8 of their switch width (32 um each
for the MSB switch of 256 um), which settled the switch nodes in well under
1 ns. An earlier revision of this note gave 1/32 and 1/16, which the netlist
never had. Those pull-ups later turned out to hold the removed capacitors
across the tank, and they are now a small PMOS in series with a resistor (see
the note on the coarse bank loss). A removed capacitor's nodes now rise to
vdda with a time constant of about 5 ns, and the dco bench allows 8 ns after
each coarse change before it measures.

## 4. Check

The bench prints superposition_error_mhz, the largest difference between a
directly measured band edge and the one built from single-bit changes, which
must stay below a few MHz for the band overlap figure to hold.
