* ------------------------------------------------------------------------------
* peakdet.sp    Differential peak detector with replica reference
* ------------------------------------------------------------------------------

.subckt peakdet inp inn vpk vref rst low vdda vss

* ------------------------------------------------------------------------------
* Reference divider
* ------------------------------------------------------------------------------

* vhi - vb is the replica's share of k VDD / 2, so the ratio of the upper
* arm to the top arm sets k. 23.40 um against 21.66 um gives k = 0.6, trimmed
* in simulation against the detector's own conduction offset. A new k needs a
* new ratio and a run of the peak detector testbench.

* Every arm is made of two pieces, so all four carry the same number of
* heads and k holds at every corner, although the heads do not scale with
* the sheet resistance. Each arm is 0.27 um shorter than a single piece
* would be, to make up for its two extra heads (about 70 Ohm).

* vtap sets the low threshold near 0.45 of the target rather than a third.
* The detector has little slope near zero swing, and at a third a stopped
* tank left vpk only about 25 mV below vref at ss_hot.
xrtpa vdda  vtop  vss  rppd w=1u l=10.83u
xrtpb vtop  vhi   vss  rppd w=1u l=10.83u
xrhia vhi   vtap  vss  rppd w=1u l=12.40u
xrhib vtap  vb    vss  rppd w=1u l=11.00u
xrloa vb    vmid  vss  rppd w=1u l=11.70u
xrlob vmid  vlo   vss  rppd w=1u l=11.70u
xrbta vlo   vbot  vss  rppd w=1u l=10.83u
xrbtb vbot  vss   vss  rppd w=1u l=10.83u

* ------------------------------------------------------------------------------
* Input coupling
* ------------------------------------------------------------------------------

* AC coupling puts both detector gates at vb, the replica's own midpoint, so
* the tank common mode (0.55 to 0.65 V) drops out. 600 fF against about
* 20 fF at the gate keeps the attenuation near 0.97.
xcca  inp   ga          cap_cmim w=20u l=20u
xccb  inn   gb          cap_cmim w=20u l=20u
* About 6 kOhm, so the gate bias recovers in under 4 ns after the followers'
* gate charge moves it at the peaks. 23 kOhm left a 3 mV overshoot that
* decayed with 14 ns.
xrga  ga    vb    vss  rhigh w=0.5u l=1.8u
xrgb  gb    vb    vss  rhigh w=0.5u l=1.8u

* ------------------------------------------------------------------------------
* Detector
* ------------------------------------------------------------------------------

* w x l = 4 um2 halves the 3.9 mV delvto sigma of the first 1 um2 followers.
* w/l stays at 4, so the conduction offset and the divider trim hold.
xfa   vdda  ga    vpk   vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xfb   vdda  gb    vpk   vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 250 fF hold and a 130 kOhm bleed (about 4 uA) leave 2 mV of ripple
xchp  vpk   vss         cap_cmim w=13u l=13u
xrbp  vpk   vss   vss  rhigh w=0.5u l=40u

* ------------------------------------------------------------------------------
* Replica
* ------------------------------------------------------------------------------

* Static followers at vsel and vlo. The bleed is 1.7 times the detector's,
* which matches the detector's conduction offset over temperature.
xfc   vdda  vsel  vref  vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xfd   vdda  vlo   vref  vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xchr  vref  vss         cap_cmim w=13u l=13u
xrbr  vref  vss   vss  rhigh w=0.5u l=23u

* ------------------------------------------------------------------------------
* Threshold select
* ------------------------------------------------------------------------------

* vsel takes vhi while low is 0 and vtap while it is 1. The switches are PMOS
* because vhi sits at 0.76 VDD, where an NMOS would have under 0.3 V of gate
* drive. They carry no DC current, so the normal threshold does not depend on
* their on resistance.
xilo1 lowb  low   vdda vss sg13g2_inv_1
xilo2 lowd  lowb  vdda vss sg13g2_inv_1
xswh  vsel  lowd  vhi   vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xswl  vsel  lowb  vtap  vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------

xirs1 rstb  rst   vdda vss sg13g2_inv_1
xirs2 rstd  rstb  vdda vss sg13g2_inv_1
xsw   vpk   rstd  vss   vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* off dummy, so both hold nodes see the same switch leakage
xswd  vref  vss   vss   vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends peakdet
