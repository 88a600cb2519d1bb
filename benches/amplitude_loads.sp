* ------------------------------------------------------------------------------
* amplitude_loads.sp    Lighter tank loads for the amplitude searches
* ------------------------------------------------------------------------------

* The tank's loads of fixture tank_loads, with what the detector, the
* divider and the pre-drivers drive replaced by kit resistors and
* capacitors. The peak detector, bias cell, divider and both pre-drivers
* stay on transistors. A capacitor stands in for the idle comparator on
* each detector output, a resistor in series with a capacitor for the
* inputs of two converters with their loads on each divider output, and a
* capacitor for four lane drivers with their lane loads on each pre-driver
* output. The loop bench sizes them in each run from the admittance at
* 2 GHz that its load-fit deck (amplitude_load_fit) measures on the
* comparator and the lane drivers of tank_loads and on one converter.
.subckt amplitude_loads outp outn vdda vddc vddd vss lane=10u converter_r=6u converter_c=10u
+ comparator_peak=5u comparator_reference=5u

* ------------------------------------------------------------------------------
* Peak detector, idle
* ------------------------------------------------------------------------------

xbias vbn   vdda  vss   bias
xpk   outp  outn  vpk   vref  pd_rst pd_low vdda vss peakdet
xrrst pd_rst vss  vss   rppd  w=1u   l=10u
xrlow pd_low vss  vss   rppd  w=1u   l=10u

* ------------------------------------------------------------------------------
* Quadrature divider and pre-drivers
* ------------------------------------------------------------------------------

xdiv  outp outn ip in qp qn vbn vddc vss div2
xpi   ip in pi_p pi_n vbn vddc vss phase_buffer
xpq   qp qn pq_p pq_n vbn vddc vss phase_buffer

* ------------------------------------------------------------------------------
* Stand-ins: comparator, converters, lane drivers
* ------------------------------------------------------------------------------

xcpk  vpk   vss   cap_cmim w=4u l={comparator_peak}
xcref vref  vss   cap_cmim w=4u l={comparator_reference}

xrkip ip    kip   vss   rppd w=0.5u l={converter_r}
xrkin in    kin   vss   rppd w=0.5u l={converter_r}
xrkqp qp    kqp   vss   rppd w=0.5u l={converter_r}
xrkqn qn    kqn   vss   rppd w=0.5u l={converter_r}
xckip kip   vss   cap_cmim w=4u l={converter_c}
xckin kin   vss   cap_cmim w=4u l={converter_c}
xckqp kqp   vss   cap_cmim w=4u l={converter_c}
xckqn kqn   vss   cap_cmim w=4u l={converter_c}
xlpip pi_p  vss   cap_cmim w=4u l={lane}
xlpin pi_n  vss   cap_cmim w=4u l={lane}
xlpqp pq_p  vss   cap_cmim w=4u l={lane}
xlpqn pq_n  vss   cap_cmim w=4u l={lane}

* ------------------------------------------------------------------------------
* Estimated wire loads, as in the whole deck
* ------------------------------------------------------------------------------

cw_ip   ip    vss 15f
cw_in   in    vss 15f
cw_qp   qp    vss 15f
cw_qn   qn    vss 15f

.ends amplitude_loads
