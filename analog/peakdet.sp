* ------------------------------------------------------------------------------
* peakdet.sp    Differential peak detector with replica reference
* ------------------------------------------------------------------------------

.subckt peakdet inp inn vpk vref rst vdda vss

* ------------------------------------------------------------------------------
* Reference divider
* ------------------------------------------------------------------------------

* vhi - vb is the replica's share of k VDD / 2, so the ratio of xrhi to xrtop
* sets k. 23.67 um against 21.93 um gives k = 0.6, trimmed in simulation
* against the detector's own conduction offset. A new k needs a new ratio and
* a run of the peak detector testbench.
xrtop vdda  vhi   vss  rppd w=1u l=21.93u
xrhi  vhi   vb    vss  rppd w=1u l=23.67u
xrlo  vb    vlo   vss  rppd w=1u l=23.67u
xrbot vlo   vss   vss  rppd w=1u l=21.93u

* ------------------------------------------------------------------------------
* Input coupling
* ------------------------------------------------------------------------------

* AC coupling puts both detector gates at vb, the replica's own midpoint, so
* the tank common mode (0.55 to 0.65 V) drops out. 150 fF against about 5 fF
* at the gate keeps the attenuation near 0.97 and the tank load near 5 fF.
xcca  inp   ga          cap_cmim w=10u l=10u
xccb  inn   gb          cap_cmim w=10u l=10u
* 23 kOhm with 150 fF puts the high-pass corner near 45 MHz
xrga  ga    vb    vss  rhigh w=0.5u l=7u
xrgb  gb    vb    vss  rhigh w=0.5u l=7u

* ------------------------------------------------------------------------------
* Detector
* ------------------------------------------------------------------------------

* w x l = 1 um2 keeps the kit's delvto sigma at 3.9 mV a follower
xfa   vdda  ga    vpk   vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfb   vdda  gb    vpk   vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 250 fF hold and a 130 kOhm bleed (about 4 uA) leave 2 mV of ripple
xchp  vpk   vss         cap_cmim w=13u l=13u
xrbp  vpk   vss   vss  rhigh w=0.5u l=40u

* ------------------------------------------------------------------------------
* Replica
* ------------------------------------------------------------------------------

* Static followers at vhi and vlo. The bleed is 1.7 times the detector's,
* which matches the detector's conduction offset over temperature.
xfc   vdda  vhi   vref  vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfd   vdda  vlo   vref  vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xchr  vref  vss         cap_cmim w=13u l=13u
xrbr  vref  vss   vss  rhigh w=0.5u l=23u

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------

xirs1 rstb  rst   vdda vss sg13g2_inv_1
xirs2 rstd  rstb  vdda vss sg13g2_inv_1
xsw   vpk   rstd  vss   vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* off dummy, so both hold nodes see the same switch leakage
xswd  vref  vss   vss   vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends peakdet
