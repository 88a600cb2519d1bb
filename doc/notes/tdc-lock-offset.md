# TDC zero reading saturated

## 1. Failure

The first stop-side delay used two rhigh resistors of 24 um in its inverter
chain. In the first tt conversion with sel=1 (FBR against itself) the stop
clock reached its flop 404 ps after the start clock, more than the whole span,
and the zero reading was 40.

## 2. Cause

The offset was sized from the RC estimate alone. The slow edge behind each
71 kohm resistor also slows the inverter that follows it, which nearly
doubled the delay of the chain.

## 3. Fix

The chain was resized from measured edge times, first to 13.5 um and then to
11.5 um a resistor, with the matched delay on the start side cut from 10 um to
4 um. The lock point now sits near mid-span, and the sel=2 and sel=3 readings
both fall inside the span.
