* ------------------------------------------------------------------------------
* phase_buffer.sp    CML pre-driver and lane driver stage
* ------------------------------------------------------------------------------

.subckt phase_buffer inp inn outp outn vbn vddc vss

* tail, k = 26 for 2.6 mA, near triode at ss_hot where it gives about 2 mA
XMT    tail   vbn    vss   vss  sg13_lv_nmos w=52u l=0.5u  ng=4 ad=9.88p  as=13.78p pd=53.52u ps=80.12u

* input pair, 20 um trades lane swing against pre-driver load
XMI1   outn   inp    tail  vss  sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p  as=5.3p   pd=21.52u ps=32.12u
XMI2   outp   inn    tail  vss  sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p  as=5.3p   pd=21.52u ps=32.12u

* Each input is coupled through 8 fF to the output that moves in phase with
* it. This cancels most of the Miller charge of the gate-drain overlap and
* lightens the load that four lane drivers put on a pre-driver.
XCN1   inp    outp   cap_cmim w=2.2u l=2.2u
XCN2   inn    outn   cap_cmim w=2.2u l=2.2u

* loads, 205 ohm
XR1    vddc   outp   vss   rppd w=4u l=2.85u
XR2    vddc   outn   vss   rppd w=4u l=2.85u

.ends phase_buffer
