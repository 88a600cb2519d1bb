# Loop bench: the search deck's check read scattered tops

## 1. Failure

The first check of the search deck (stand-ins, 20 ps) against the light deck
(10 ps) at tt read both decks at the start codes over 9 to 12 ns and at the
codes found (bias 0, res 605) 32 ns after they were written. The bench
failed at the start codes, where the search deck read the swing 0.27 % low
(0.9801 V against 0.9827 V). Each reading was then the largest parabola
vertex of the window's cycle tops; at the codes found it read +0.10 % after
32 ns and +0.41 % after 48 ns, while the two decks' tops averaged over the
same windows agreed to 0.07 %.

## 2. Cause

The current pulse of the class-C core falls at each top of the tank
voltage and bends it, so at 12.7 samples a cycle a parabola through the
three highest samples misses the top by -0.44 to +0.34 % with the sampling
phase (light deck's waveform decimated to 20 ps). The largest vertex of a
window picks the high misses; the largest sample, as read at 10 ps, lies
up to 3 % low at 20 ps and varied from -0.46 to +0.14 % against the light
deck. A settled comparison at
the codes found would need about 200 ns of the light deck (the swing
settles to 0.5 % in 198 ns at tt, dco bench step run), as much CPU as the
search deck saves.

## 3. Fix

Every reading of the searches and of the check is the mean of the window's
cycle tops, each read as a parabola vertex; at the start codes the 20 ns
runs of a first search deck at 20 and at 10 ps then read 0.97720 and 0.97763 V.
The check reads both decks only at the codes found, where the searches
take their last trials, after one resistor trial on the same settling
path, and the bench fails where they differ by more than 0.2 %. At the
start codes every step-1 trial reads 0.94 V or more against a 0.72 V
target at tt, so an error of a few tenths of a percent there cannot change
a code.
