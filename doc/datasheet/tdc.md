# Vernier TDC

## 1. Design

The TDC converts the time from its start edge to FBR into a 40-bit
thermometer word that rises as REF arrives earlier relative to FBR. An input
select (kit multiplexers) feeds the start side with REF or FBR through a
matched delay, or with FBR or FBR2 through a bypass. The stop side always
takes FBR through a delay that sets the lock point near mid-span. A 2-bit
dither delays the start edge by switched NMOS gate loads, by 0 to about
three quarters of a step.

The vernier has 40 stages. Each stage has one inverter in each line (0.6/0.9
um), and each slow stage adds a small rhigh resistor, which sets the step.
The resistor's negative temperature coefficient holds the spread of the step
over the corners near 1.15, where a MOS-only step spread by 2.3. Each stage
ends in an arbiter of 8 devices (NAND type on even stages, NOR type on odd
ones), which feeds a 6-device register bit with a transmission-gate access.
The register is loaded by the done strobe once the last arbiter has resolved,
and holds its word for the rest of the reference cycle. A PFD of two
sg13g2_dfrbp_1 flip-flops, with its reset delayed through both lines, done
and the load pulse, gives `sign`.

## 2. Input select

The input select is listed below.

| sel | Start side | Reading |
|---|---|---|
| 0 | REF, matched delay | phase error plus zero |
| 1 | FBR, matched delay | zero |
| 2 | FBR, bypass | lower end of the period reading |
| 3 | FBR2, bypass | P steps below sel 2 |

## 3. Results

The figures below come from the tdc bench on the schematic (input swept from
0 to 275 ps, read clock swept from 0 to 500 ps after REF), one run a corner.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| step_ps | 10.50 | 10.84 | 9.29 |
| span_ps | 409 | 423 | 362 |
| zero_lsb | 19 | 19 | 19 |
| period_lsb | 24 | 23 | 28 |
| dnl_max_lsb | 0.48 | 0.51 | 0.56 |
| inl_max_lsb | 1.19 | 1.52 | 1.39 |
| bubbles (of 29 readings) | 3 | 17 | 2 |
| conv_ns (worst) | 2.61 | 3.43 | 2.01 |
| read_errors | 0 | 0 | 0 |

At ss_hot the word moves in pairs of codes, so the resolution there is about
21 ps until the arbiter offsets are equalised (note tdc-bubbles). The logic
therefore decodes the word by counting ones. Mismatch samples, the corner
crossings and dither codes 1 and 2 were not run.
