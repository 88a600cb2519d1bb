* ------------------------------------------------------------------------------
* cml2cmos.sp    AC-coupled CML to CMOS clock converter
* ------------------------------------------------------------------------------

.subckt cml2cmos inp inn out vddd vss

* ------------------------------------------------------------------------------
* Input, one self-biased inverter a side
* ------------------------------------------------------------------------------

* coupling, about 100 fF against 4 fF of gate
XCP    inp    gatep  cap_cmim w=8u l=8u
XCN    inn    gaten  cap_cmim w=8u l=8u

* The feedback resistors hold each gate at its own inverter threshold, so the
* duty cycle does not depend on the CML common mode.
XRP    invp   gatep  vss   rhigh w=0.5u l=7.5u
XRN    invn   gaten  vss   rhigh w=0.5u l=7.5u

XMNP   invp   gatep  vss   vss   sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPP   invp   gatep  vddd  vddd  sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNN   invn   gaten  vss   vss   sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPN   invn   gaten  vddd  vddd  sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ------------------------------------------------------------------------------
* Gain stages, output from the inn side
* ------------------------------------------------------------------------------

* The inp side ends in a dummy so that both CML inputs see the same load.
XMN2P  midp   invp   vss   vss   sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP2P  midp   invp   vddd  vddd  sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN2N  midn   invn   vss   vss   sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP2N  midn   invn   vddd  vddd  sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* output driver, two flip-flop clock pins
XMON   out    midn   vss   vss   sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMOP   out    midn   vddd  vddd  sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMDN   dummy  midp   vss   vss   sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDP   dummy  midp   vddd  vddd  sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

.ends cml2cmos
