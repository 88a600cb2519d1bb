# TDC bench over its CPU budget

## 1. Failure

The tdc bench must cost at most 5 CPU-minutes a corner (300 s). At f1b24c0
it took 538 s of user CPU at tt on a loaded machine (`/usr/bin/time signoff
sim signoff/osarq.toml tdc --corner tt -j 1 --out build/tdc-base-tt`).

## 2. Cause

A copy of the f1b24c0 deck run by hand at tt with `rusage all` spent 531 s in
the transient, 13 s in the operating point and about 6 s in the measures. The
transient took 25,350 time points for 424 ns, almost all at the 20 ps cap,
and 92,061 Newton iterations, of which device evaluation was 86 %. The cost
follows the iterations, and those follow the TDC's own activity.

Another copy, stopped every 0.5 ns through cycle 1 (sel 1, at tt), gave the
iterations below. The stops add a few points of their own.

| Span after REF | Activity | Iterations | Per point |
|---|---|---|---|
| 0 to 3 ns | conversion and register load | 742 | 4.3 |
| 3 to 4.5 ns | reset wave down both lines, input falling edges | 647 | 4.0 |
| 4.5 to 7 ns | none | 317 | 2.2 |
| 7 to 8 ns | next FBR edge, 390 ps ahead of REF | 232 | 3.3 |

Every conversion is followed by a reset that sends a falling edge down both
lines, and at tt the PFD is released only 4.7 to 5.2 ns after REF. The quiet
span is a sixth of the cycle's iterations at tt and less at ss_hot, where one
conversion alone takes up to 3.41 ns. Shorter cycles would therefore save
little, and the 52 conversions each feed a figure.

Two simulator changes were tried on a 41 ns copy of the deck (cycles 0 to 4)
against 9,058 iterations at the 20 ps cap:

1. ngspice 45 has no maximum step per time span. A 400 ps cap with `trtol`
   set to 1 around each conversion and to 7 elsewhere (`option` between
   `stop` and `resume`) took 9,165 iterations. The larger steps needed more
   iterations each.
2. `vntol` of 100 uV took 8,828 iterations, and with `abstol` of 1 nA 8,587.
   Neither is worth a change of the solver's tolerances.

## 3. Fix

The last cycle only reads the previous conversion, so the run now ends 1 ns
after its REF edge, and only the nodes that the measures read are saved,
which cuts the memory from about 860 MB to about 110 MB. The solution is
unchanged up to the new stop time, and every figure stayed the same at tt,
ss_hot and ff_cold. The tt run took 519 s (commit 53b0f67, `--out
build/tdc-new-tt`), 3.5 % less, which does not bring the bench within its
budget. That needs fewer conversions, a shorter reset in the TDC, or a
simulator with a maximum step per time span.
