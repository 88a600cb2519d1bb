# TSPC divider output straddled the CK0 sampling edge

## 1. Failure

The first divider was a ripple of four rising-edge TSPC toggle stages, each
clocked by the output of the one before. A transient of the divider alone,
with CK0 from a kit inverter and the retimer input as load, put FB at the
following delays after the CK0 rising edge.

| Corner | FB rising (ps) | FB falling (ps) |
|---|---|---|
| ff_cold | 354 | 299 |
| tt | 485 | 405 |
| ss_hot | 674 | 555 |

The window from 299 to 674 ps is wider than the half period left between two
sampling edges once setup and hold are taken off. No CK0, CK180 or CK270 edge
could sample FB with margin at all three corners, and at ss_hot the CK270
falling edge fell between the two FB edges. Upsizing the stages by 1.6 times
made the divider slower because every stage drives the next clock input.

## 2. Cause

A rising-edge TSPC toggle stage makes its rising output in two steps (the
precharged node discharges, then the output pull-up switches) and its falling
output in one. The ripple propagates on rising outputs, so every stage used
its slow edge, and the four slow stages scaled by 1.4 from tt to ss_hot.

## 3. Fix

Rising-edge and falling-edge stages now alternate, so each stage is clocked by
the edge that the stage before makes in one step. The output stack that drives
the next clock was widened. The same transient then gave the delays below,
and the rising and falling delays now differ by at most 11 ps.

| Corner | FB rising (ps) | FB falling (ps) |
|---|---|---|
| ff_cold | 249 | 259 |
| tt | 355 | 361 |
| ss_hot | 487 | 498 |

Even this window crosses the CK0 edge that samples FB at ss_hot, so the
retimer first takes FB on the CK270 falling edge, in the middle of the window,
and then on CK0. The FB margins that the retimer testbench prints are listed in
the retimer description.
