# Model bench: DCO gain read while the frequency still moved

## 1. Failure

The model bench took the DCO's fine gain from two windows of one light-deck
run at the start codes, fine code 256 from 18 to 22.5 ns and 768 from 27 to
31.5 ns after start-up. At tt that gave 21.67 kHz a code, where the dco
bench gives 20.71 kHz, and the plant's band and fine code of 4.0 GHz came
from the committed corner table.

## 2. Cause

At the start codes the DCO's frequency still rises long after start-up. A
200 ns light-deck run at tt (band 35, fine 256, start codes, `wrdata` of the
differential output, frequency from its zero crossings in 10 ns windows) read
3.99462 GHz at 10 to 20 ns, 3.99532 at 20 to 30, 3.99620 at 40 to 50,
3.99714 at 90 to 100, 3.99741 at 150 to 160 and 3.99746 at 190 to 200 ns,
about 40 ns a time constant, while the swing moved by under 0.1 %. The rise
between the two windows, about 0.5 MHz, is 1 kHz a code over 512 codes, so
the gain read about 5 % high, and a frequency read at 25 ns lies about
2.3 MHz under the settled one.

## 3. Fix

The fine-gain run now holds fine code 256 for 150 ns, then takes 768 and 256
again for 9 ns each; the gain is taken against the mean of the two windows
at 256, so a drift that is still linear cancels, and the bench prints the
drift between them (`fine_gain_slope_khz_per_ns`). The band and fine code
of 4.0 GHz at the start codes come from the same windows and the band step
of the bench's own run, and the plant takes them in place of the table's.
The run costs about 250 s more CPU a corner.

| Corner | Fine gain (kHz) | Drift at 150 ns (kHz a ns) | 4.0 GHz at band, fine | Table had |
|---|---|---|---|---|
| tt | 20.731 | 0.000 | 35, 381.3 | 34, 448 |
| ss_hot | 19.722 | +2.610 | 48, 464.7 | 48, 205 |
| ff_cold | 20.623 | -0.000 | 19, 519.4 | 18, 551 |

The dco bench of the sign-off run of 7b47af9 gave 20.714, 19.579 and
20.641 kHz. At ss_hot the band estimate from the early windows was band 50,
two bands above the settled one.

## 4. Run

`signoff sim signoff/osarq.toml model --corner C -j 1 --out
build/model-C` at commit 0d52e01 (schematic), and the 200 ns run by hand
on a copy of the bench's light deck with the code drivers held.
