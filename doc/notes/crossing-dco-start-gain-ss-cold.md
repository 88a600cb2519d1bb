# DCO: loop gain at band 0 below 2 at ss and -40 C

## 1. Failure

At the slow-and-cold crossing (ss, 1.14 V, -40 C, passives wcs) the dco bench
gave a small-signal loop gain of 1.95 at band 0 at the start codes (bias 7,
res 1023), under the 2 of the row dco_start_gain_band0. Every other row of
the bench was met there, and the DCO started at band 0 in 4.0 ns with a
swing of 0.779 V against the 0.684 V target.

## 2. Cause

The same as at ss_hot, where the figure is 1.78 (DCO datasheet, section 6).
Band 0 has all coarse capacitors switched in, so the tank's parallel
resistance is least there (101 ohm at this crossing against 151 ohm at band
63), and the slow process at the low supply gives the core its least
transconductance. The crossing differs from ss_hot only in temperature, and
the figure is closer to 2 when cold.

## 3. Fix

None yet. It falls under the open miss at ss_hot.

## 4. Run

`make crossing/dco/ss_cold` (schematic, run folder build/crossings/dco-ss_cold,
1,420 s of ngspice CPU by the bench's cpu_s, 1,431.5 s for the whole process).
