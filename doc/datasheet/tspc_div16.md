# TSPC divide-by-16

## 1. Design

The divider (tspc_div16) divides CK0 by 16 to give FB, 125 MHz with a 50 %
duty cycle in lock. It is a ripple of four TSPC toggle stages. Stages 1 and 3
toggle on the rising edge of their clock and stages 2 and 4 on the falling
edge, so each stage is clocked by the edge that the stage before makes in one
step. This keeps FB within 0.25 to 0.50 ns of the CK0 rising edge over the
corners. The block holds 59 transistors, kit inverters included.

CK0 and restart enter through kit inverters. A TSPC flop samples restart on
the CK0 falling edge and drives the internal hold signal, so restart may come
from the CKR domain at any phase of CK0.

The ports are listed below.

| Port | Direction | Description |
|---|---|---|
| ck | input | CK0, 2.0 GHz rail-to-rail |
| restart | input | active high, asynchronous to CK0 |
| fb | output | CK0 divided by 16 |
| vddd | supply | digital supply |
| vss | supply | ground |

## 2. Restart

While hold is asserted the stages are held at q4 q3 q2 q1 = 1000, with FB
high. Hold is released in the low phase of CK0, half a cycle before stage 1
can first toggle. FB falls on the 6th and rises on the 14th CK0 rising edge
after the CK0 falling edge that samples restart low, plus the divider delay.
At tt the retimed CKR rises 70 ps after a CK0 rising edge. When restart
falls 0.5 to 1.0 ns after the CKR edge that launched it, the first FB rising
edge comes 7.8 or 8.3 ns after that CKR edge, which is one reference period to
within one CK0 period.

Note that FB is driven high within about one CK0 period of the sampled
restart assertion. If FB was low at that moment, a rising FB edge appears at
the assertion, and the TDC reading of that reference cycle is not valid.

## 3. Results

The figures below are schematic figures from the tspc testbench. CK0 comes from
a pulse source with 30 ps edges through a kit inverter, restart is released
between a CK0 falling and rising edge, and FB drives a kit inverter (the retimer input)
and an estimated 5 fF route. first_edge_cycles counts CK0 periods from the
restart falling edge at the pin to the first FB rising edge.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| fb_mhz | 125 | 125 | 125 |
| fb_duty_pct | 50.12 | 50.19 | 50.14 |
| first_edge_cycles | 14.91 | 15.17 | 14.70 |
| idd_ua | 135.9 | 123.2 | 151.5 |
| CPU time (s) | 11.6 | 11.4 | 9.5 |

Both divider testbenches run with a 10 ps maximum step, 50 steps a CK0
period. A tt run of the tspc testbench with a 5 ps step gave the same figures
to within 0.01 %.

The restart sweep (tspc_restart testbench) releases restart at 100 phases,
5 ps apart, across one CK0 period in one transient. first_edge_spread_ps is
the spread over the cases of the time from the restart release to the first
FB rising edge. Every case lands on one of two adjacent CK0 edges, so the
spread is one CK0 period less one step (495 ps), and edge_jumps (the number of
cases whose first edge moves by more than half a period from the case before)
is 1. A case one CK0 period early or late would widen the spread to about
1000 ps.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| cases | 100 | 100 | 100 |
| first_edge_spread_ps | 495 | 495 | 495 |
| edge_jumps | 1 | 1 | 1 |
| first_edge_cycles_min | 14.17 | 14.43 | 13.96 |
| first_edge_cycles_max | 15.16 | 15.42 | 14.95 |
| CPU time (s) | 301 | 283 | 314 |

The tspc testbench was also run once, directly in ngspice with the kit corner
libraries, at two crossings outside the corner table: ss at -40 C and 1.14 V
with res and cap bcs, and ff at 125 C and 1.14 V with res and cap wcs. It
gave 125 MHz, a duty cycle of 49.99 % and 50.28 %, and first_edge_cycles of
15.36 and 14.77. Mismatch was not run.

## 4. Running

Both testbenches are make targets (make tspc and make tspc-restart, with
CORNER set to tt, ss_hot or ff_cold) and are not rows of the specification.
The targets need [[bench]] entries named tspc and tspc_restart in the project
configuration. The figures above were made with a configuration that lists
tspc_div16 and retimer as cells and holds those entries, for example

    signoff sim build/dev/tspc.toml tspc_restart --corner ff_cold

## 5. Corner crossings

Both testbenches were run once at each of the four crossing corners, outside
CI, with `make crossings` (run folders build/crossings/tspc-CORNER and
tspc_restart-CORNER, configuration benches/crossings.toml). The corners are
defined in section 5 of the bias datasheet (Bias: beta multiplier). The
schematic figures of the tspc testbench are listed below.

| Figure | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| fb_mhz | 125 | 125 | 125 | 125 |
| fb_duty_pct | 49.99 | 50.28 | 50.03 | 50.17 |
| first_edge_cycles | 15.36 | 14.77 | 15.14 | 14.74 |
| idd_ua | 119.9 | 138.6 | 129.1 | 143.7 |
| CPU time (s) | 4.4 | 4.2 | 4.4 | 4.5 |

The restart sweep at the same corners is listed below.

| Figure | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| cases | 100 | 100 | 100 | 100 |
| first_edge_spread_ps | 995 (missed) | 495 | 495 | 495 |
| edge_jumps | 2 (missed) | 1 | 1 | 1 |
| first_edge_cycles_min | 14.63 | 14.04 | 14.40 | 14.01 |
| first_edge_cycles_max | 16.62 | 15.03 | 15.39 | 15.00 |
| CPU time (s) | 141.8 | 135.9 | 136.7 | 149.1 |

The divider runs at every crossing. At ss_cold one release phase of the 100
put the first FB edge one CK0 period later than the phases beside it, so the
spread reached two CK0 periods less one step. The first TDC reading after a
restart at that phase would see FB 500 ps late. The phase is the first one
after the boundary between the two edges (case 88), and the note on the TSPC
restart at ss_cold gives the cause.

