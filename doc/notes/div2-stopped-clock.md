# div2: the divider runs on its own with a stopped clock

## 1. Failure

With both clock inputs held at the DCO output level through 70 ohm a side,
and with the whole deck's loads on its outputs, the divider keeps oscillating
after a kick at tt and ff_cold. The div2_stopped testbench
(`signoff sim signoff/osarq.toml div2_stopped --corner C`, schematic, with
`python3 scripts/div2_post.py` on its waveform file) gave the figures below
over the last 10 ns of a 30 ns run.

| Corner | self_oscillates | Frequency | I, differential peak | Growth | CK0 swing |
|---|---|---|---|---|---|
| tt | 1 | 4.10 GHz | 0.177 V | 1.005 | 0.51 to 0.99 V |
| ss_hot | 0 | none | below 1 mV | decays within 5 ns | 0.49 to 0.53 V |
| ff_cold | 1 | 4.38 GHz | 0.201 V | 1.003 | 0.08 to 1.23 V |

A dead DCO therefore can't be told from a running one by CK0 or FB at
ff_cold, where CK0 swings nearly rail to rail, and possibly not at tt.

## 2. Cause

With both clock gates at one level, each latch has its clock pairs half on,
so the track pair and the hold pair of each latch both conduct. The master
and slave then form a two-stage ring with an inversion in the loop, and where
the gain of each stage at that bias is above one, as at tt and ff_cold, the
ring oscillates. At ss_hot the gain is most likely too low because the tails
lose current to their headroom there.

## 3. Fix

None in the divider. The logic takes a dead DCO from the tank's peak detector
with its low threshold, which does not depend on the divider. A REF-clocked
monitor of FB alone must not be relied on to see a dead DCO.

## 4. Open

Whether the TSPC divide-by-16 counts the 0.48 V swing of CK0 at tt was not
run. The frequency and swing depend on the divider's loads, so the figures
must be rerun once the divider and its buffers are extracted.
