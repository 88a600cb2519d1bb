# TDC output register could not store a zero

## 1. Failure

The first output register bit had five transistors: an output inverter, a weak
keeper and one NMOS access device from the arbiter node to the hold node. In a
single tt conversion at sel=1 the arbiters decided 25 stages for the start
edge, yet the register read 40, because no bit that held a one could be
written to zero.

## 2. Cause

Writing a zero means pulling the hold node high, and an NMOS access device
passes a high only as a source follower. With a 0.3 um access device against a
0.15/0.5 um keeper the hold node settled at 0.36 V in a DC run at tt. A 0.6 um
access device against a 0.15/1.5 um keeper still stopped at 0.53 V at tt and
0.51 V at ss_hot, below the trip point of the output inverter.

## 3. Fix

The access device became a transmission gate, with a PMOS driven by an
inverted copy of the load pulse. The keeper was lengthened to 1.5 um and the
load pulse widened to about 370 ps at tt by the rhigh resistor in the done
delay chain. The same conversion then stored 25 in the register. The bit has
six transistors, which is 41 more devices than the first cell and keeps the
TDC under 1,000.
