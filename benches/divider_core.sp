* ------------------------------------------------------------------------------
* divider_core.sp    Quadrature divider and bias as the tank sees them
* ------------------------------------------------------------------------------

* The divider of the whole deck with its bias cell and the estimated wire
* loads on its outputs. The pre-drivers, lane drivers, lane loads and
* converters behind it are left out, because the tank sees only the
* AC-coupled clock pair. The dead-tank check datasheet gives the run that
* compared this load with the whole one.
.subckt divider_core outp outn vdda vddc vss

xbias vbn   vdda  vss   bias
xdiv  outp  outn  ip    in    qp    qn    vbn   vddc  vss   div2

* ------------------------------------------------------------------------------
* Estimated wire loads, as in the whole deck
* ------------------------------------------------------------------------------

cw_ip ip    vss   15f
cw_in in    vss   15f
cw_qp qp    vss   15f
cw_qn qn    vss   15f

.ends divider_core
