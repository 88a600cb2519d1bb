# Quadrature lanes: swing and edges at ff, 125 C and 1.14 V

## 1. Failure

The nominal quadrature run at the fast-and-hot crossing at low supply (ff,
1.14 V, 125 C, passives bcs) gave a least lane swing of 0.385 V against the
0.4 V aim and a slowest 20-80 % lane edge of 66.1 ps against the 60 ps aim.
The spacing error was 0.19 ps. At ss_hot the same run gave 0.423 V and
64.9 ps.

## 2. Cause

Not confirmed. The edge miss is the one of ss_hot, which shares the
temperature and the supply, and the fast process does not recover it. At
this crossing the bias block gives 133.0 uA instead of 100 uA (bias
datasheet, section 5), so every CML tail runs about a third above its
design current, and the supply takes 37.1 mW against 28.0 mW at ss_hot.
The bcs resistors lower the load resistance at the same time. A higher tail
current at 1.14 V pushes the lane drivers' tail and input devices towards
triode, which would compress the swing and slow the edges. Operating points
of the lane driver at this crossing were not read.

## 3. Fix

None yet. A bias current that holds its window at the crossings (note on the
bias current at the crossings) is the first step, and the lane driver is to
be rerun here after it.

## 4. Run

`make crossing/quadrature/ff_hot_low` (schematic, run folder
build/crossings/quadrature-ff_hot_low, 40.2 s of CPU).
