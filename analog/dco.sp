* ------------------------------------------------------------------------------
* dco.sp    Class-C current-reuse LC DCO with code DACs
* ------------------------------------------------------------------------------

.subckt dco outp outn coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 fine_t30 fine_t29
+ fine_t28 fine_t27 fine_t26 fine_t25 fine_t24 fine_t23 fine_t22 fine_t21 fine_t20
+ fine_t19 fine_t18 fine_t17 fine_t16 fine_t15 fine_t14 fine_t13 fine_t12 fine_t11
+ fine_t10 fine_t9 fine_t8 fine_t7 fine_t6 fine_t5 fine_t4 fine_t3 fine_t2 fine_t1
+ fine_t0 fine_b4 fine_b3 fine_b2 fine_b1 fine_b0 bias2 bias1 bias0 res9 res8 res7 res6
+ res5 res4 res3 res2 res1 res0 vdda vss

* ------------------------------------------------------------------------------
* Code inputs
* ------------------------------------------------------------------------------

* A set coarse or fine bit pulls its control node low. The bias code drives
* the decode of the gate-bias section directly. The resistor DAC
* bits pass through buffers instead, because its NMOS switches must close on a
* set bit and a PMOS switch would have no gate drive at the source node.
Xic5        cc5 coarse5 vdda vss sg13g2_inv_1
Xic4        cc4 coarse4 vdda vss sg13g2_inv_1
Xic3        cc3 coarse3 vdda vss sg13g2_inv_1
Xic2        cc2 coarse2 vdda vss sg13g2_inv_1
Xic1        cc1 coarse1 vdda vss sg13g2_inv_1
Xic0        cc0 coarse0 vdda vss sg13g2_inv_1
Xit30       ct30 fine_t30 vdda vss sg13g2_inv_1
Xit29       ct29 fine_t29 vdda vss sg13g2_inv_1
Xit28       ct28 fine_t28 vdda vss sg13g2_inv_1
Xit27       ct27 fine_t27 vdda vss sg13g2_inv_1
Xit26       ct26 fine_t26 vdda vss sg13g2_inv_1
Xit25       ct25 fine_t25 vdda vss sg13g2_inv_1
Xit24       ct24 fine_t24 vdda vss sg13g2_inv_1
Xit23       ct23 fine_t23 vdda vss sg13g2_inv_1
Xit22       ct22 fine_t22 vdda vss sg13g2_inv_1
Xit21       ct21 fine_t21 vdda vss sg13g2_inv_1
Xit20       ct20 fine_t20 vdda vss sg13g2_inv_1
Xit19       ct19 fine_t19 vdda vss sg13g2_inv_1
Xit18       ct18 fine_t18 vdda vss sg13g2_inv_1
Xit17       ct17 fine_t17 vdda vss sg13g2_inv_1
Xit16       ct16 fine_t16 vdda vss sg13g2_inv_1
Xit15       ct15 fine_t15 vdda vss sg13g2_inv_1
Xit14       ct14 fine_t14 vdda vss sg13g2_inv_1
Xit13       ct13 fine_t13 vdda vss sg13g2_inv_1
Xit12       ct12 fine_t12 vdda vss sg13g2_inv_1
Xit11       ct11 fine_t11 vdda vss sg13g2_inv_1
Xit10       ct10 fine_t10 vdda vss sg13g2_inv_1
Xit9        ct9 fine_t9 vdda vss sg13g2_inv_1
Xit8        ct8 fine_t8 vdda vss sg13g2_inv_1
Xit7        ct7 fine_t7 vdda vss sg13g2_inv_1
Xit6        ct6 fine_t6 vdda vss sg13g2_inv_1
Xit5        ct5 fine_t5 vdda vss sg13g2_inv_1
Xit4        ct4 fine_t4 vdda vss sg13g2_inv_1
Xit3        ct3 fine_t3 vdda vss sg13g2_inv_1
Xit2        ct2 fine_t2 vdda vss sg13g2_inv_1
Xit1        ct1 fine_t1 vdda vss sg13g2_inv_1
Xit0        ct0 fine_t0 vdda vss sg13g2_inv_1
Xib4        cb4 fine_b4 vdda vss sg13g2_inv_1
Xib3        cb3 fine_b3 vdda vss sg13g2_inv_1
Xib2        cb2 fine_b2 vdda vss sg13g2_inv_1
Xib1        cb1 fine_b1 vdda vss sg13g2_inv_1
Xib0        cb0 fine_b0 vdda vss sg13g2_inv_1
Xir9        cr9 res9 vdda vss sg13g2_buf_1
Xir8        cr8 res8 vdda vss sg13g2_buf_1
Xir7        cr7 res7 vdda vss sg13g2_buf_1
Xir6        cr6 res6 vdda vss sg13g2_buf_1
Xir5        cr5 res5 vdda vss sg13g2_buf_1
Xir4        cr4 res4 vdda vss sg13g2_buf_1
Xir3        cr3 res3 vdda vss sg13g2_buf_1
Xir2        cr2 res2 vdda vss sg13g2_buf_1
Xir1        cr1 res1 vdda vss sg13g2_buf_1
Xir0        cr0 res0 vdda vss sg13g2_buf_1

* ------------------------------------------------------------------------------
* Current-reuse core
* ------------------------------------------------------------------------------

* The wide PMOS holds the outputs at 0.51 to 0.65 V over the corners, which
* leaves the NMOS its drain headroom. The NMOS width gives a small-signal loop
* gain of 2.4 at ss_hot, 4.0 GHz band and start codes, at a moderate overdrive.
Xmp         outp gp vdda vdda sg13_lv_pmos w=480u l=0.13u ng=96 ad=81.6p as=83.3p pd=512.6u ps=523.3u
Xmn         outn gn src vss sg13_lv_nmos w=320u l=0.13u ng=64 ad=54.4p as=56.1p pd=341.8u ps=352.4u

* coupling caps about 2 to 3 times the gate capacitance. A 26 um NMOS cap cut
* the gate drive, so the calibrated codes drew more current and bias 1 at
* ss_hot swung under 0.6 of the target.
Xccp        outn gp cap_cmim w=36u l=36u
Xccn        outp gn cap_cmim w=36u l=36u

* The PMOS gate follows outn (same DC level as outp across the coil) through
* 1.06 kohm. gp swings in phase with outn through Xccp, so that resistor
* carries almost no signal. 2.9 kohm to vss holds gp about 30 % below the
* outputs for the NMOS drain headroom at ss_hot, band 0, and is the one
* resistive load of outn. The NMOS gate takes the stiff vbn node through the
* same 2.9 kohm, so both outputs see the same bias load, lighter than the
* 5 kohm gate resistors of the seed design (5 kohm from outp to gp sees twice
* the single-ended swing). Gate time constant about 2.9 kohm x 1.5 pF.
Xrgp        outn gp vss rppd w=1u l=3.85u
Xrgq        gp vss vss rhigh w=1u l=1.84u
Xrgn        vbn gn vss rhigh w=1u l=1.84u

* class-C tail capacitor
Xctail      src vss cap_cmim w=80u l=80u

* ------------------------------------------------------------------------------
* Gate-bias DAC
* ------------------------------------------------------------------------------

* A pull-up into a diode-connected NMOS sets vbn, so the NMOS gate follows the
* core's own threshold over the corners. The diode and an 18 um square bypass
* hold vbn stiff (under about 1 kohm at every code), so a code step settles
* in a few ns instead of the 30 ns of a divider node. Each code below 7 adds
* pull-down segments (segment k on below code k), about 40 mV a code from
* 0.79 V at bias 7 to 0.48 V at bias 0 at tt; segment 7 alone drops about
* 90 mV so that step 1's first halving lands where the tank is current
* limited. The section draws about 0.37 mA averaged over the codes.
Xrbup       vdda vbn vss rhigh w=1u l=0.95u
Xmbd        vbn vbn vss vss sg13_lv_nmos w=5u l=1u ad=1.7p as=1.7p pd=10.68u ps=10.68u
Xcbn        vbn vss cap_cmim w=18u l=18u

* thermometer decode: sgk is high while the bias code is below k
Xds1        sg1 bias2 bias1 bias0 vdda vss sg13g2_nor3_1
Xds2        sg2 bias2 bias1 vdda vss sg13g2_nor2_1
Xds3        sg3 bias1 bias0 bias2 vdda vss sg13g2_a21oi_1
Xds4        sg4 bias2 vdda vss sg13g2_inv_1
Xds5        sg5 bias1 bias0 bias2 vdda vss sg13g2_o21ai_1
Xds6        sg6 bias2 bias1 vdda vss sg13g2_nand2_1
Xds7        sg7 bias2 bias1 bias0 vdda vss sg13g2_nand3_1

* pull-down segments, rhigh through a 1/0.13 switch; lengths set the levels
Xrb1        vbn gb1 vss rhigh w=0.5u l=1.92u
Xmb1        gb1 sg1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xrb2        vbn gb2 vss rhigh w=0.5u l=2.17u
Xmb2        gb2 sg2 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xrb3        vbn gb3 vss rhigh w=0.5u l=2.43u
Xmb3        gb3 sg3 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xrb4        vbn gb4 vss rhigh w=0.5u l=2.68u
Xmb4        gb4 sg4 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xrb5        vbn gb5 vss rhigh w=0.5u l=2.94u
Xmb5        gb5 sg5 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xrb6        vbn gb6 vss rhigh w=0.5u l=3.19u
Xmb6        gb6 sg6 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xrb7        vbn gb7 vss rhigh w=0.5u l=1.35u
Xmb7        gb7 sg7 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ------------------------------------------------------------------------------
* Source-resistor DAC
* ------------------------------------------------------------------------------

* The 5 kohm base branch is weak, so the current follows the binary branches
* (13.5 kohm / 2^k, the switch scaled alike). Branches 1.4 times as strong as
* a bias-7-only DAC let step 2 reach the target at ss_hot, band 0 with the
* gate lowered by step 1.
Xrs         src vss vss rppd w=0.5u l=10.0u
Xrs9        src sr9 vss rppd w=0.5u l=26.0u m=512
Xms9        sr9 cr9 vss vss sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u m=512
Xrs8        src sr8 vss rppd w=0.5u l=26.0u m=256
Xms8        sr8 cr8 vss vss sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u m=256
Xrs7        src sr7 vss rppd w=0.5u l=26.0u m=128
Xms7        sr7 cr7 vss vss sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u m=128
Xrs6        src sr6 vss rppd w=0.5u l=26.0u m=64
Xms6        sr6 cr6 vss vss sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u m=64
Xrs5        src sr5 vss rppd w=0.5u l=26.0u m=32
Xms5        sr5 cr5 vss vss sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u m=32
Xrs4        src sr4 vss rppd w=0.5u l=26.0u m=16
Xms4        sr4 cr4 vss vss sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u m=16
Xrs3        src sr3 vss rppd w=0.5u l=26.0u m=8
Xms3        sr3 cr3 vss vss sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u m=8
Xrs2        src sr2 vss rppd w=0.5u l=26.0u m=4
Xms2        sr2 cr2 vss vss sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u m=4
Xrs1        src sr1 vss rppd w=0.5u l=26.0u m=2
Xms1        sr1 cr1 vss vss sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u m=2
Xrs0        src sr0 vss rppd w=0.5u l=26.0u
Xms0        sr0 cr0 vss vss sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u

* ------------------------------------------------------------------------------
* Coarse bank
* ------------------------------------------------------------------------------

* LSB of about 29 fF a side, switch 6 um per LSB. A set bit opens the switch, its
* pull-downs (w/8) release the two nodes, and a small PMOS lifts them to vdda
* through rhigh, 4.8 kohm for the MSB and doubling for each lower bit. The
* resistor leaves the removed capacitor floating: each bit loads the tank by
* about its resistance, and all six together add at most 2.4 % to the loss at
* band 63. The nodes settle in about 20 ns. A bare PMOS pull-up held the removed
* capacitors across the tank through tens of ohms.
Xcp5        outp kp5 cap_cmim w=21.6u l=32.4u
Xcn5        outn kn5 cap_cmim w=21.6u l=32.4u
Xmk5        kp5 cc5 kn5 vss sg13_lv_nmos w=192u l=0.13u ng=24 ad=32.64p as=35.36p pd=200.2u ps=216.8u
Xmkp5       kp5 cc5 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 ad=4.08p as=6.12p pd=25.36u ps=38.04u
Xmkn5       kn5 cc5 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 ad=4.08p as=6.12p pd=25.36u ps=38.04u
Xmup5       up5 cc5 vdda vdda sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xrup5       kp5 up5 vss rhigh w=0.5u l=1.76u
Xmun5       un5 cc5 vdda vdda sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xrun5       kn5 un5 vss rhigh w=0.5u l=1.76u
Xcp4        outp kp4 cap_cmim w=21.6u l=16.2u
Xcn4        outn kn4 cap_cmim w=21.6u l=16.2u
Xmk4        kp4 cc4 kn4 vss sg13_lv_nmos w=96u l=0.13u ng=12 ad=16.32p as=19.04p pd=100.1u ps=116.8u
Xmkp4       kp4 cc4 vss vss sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.04p as=4.08p pd=12.68u ps=25.36u
Xmkn4       kn4 cc4 vss vss sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.04p as=4.08p pd=12.68u ps=25.36u
Xmup4       up4 cc4 vdda vdda sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xrup4       kp4 up4 vss rhigh w=0.5u l=3.53u
Xmun4       un4 cc4 vdda vdda sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xrun4       kn4 un4 vss rhigh w=0.5u l=3.53u
Xcp3        outp kp3 cap_cmim w=10.8u l=16.2u
Xcn3        outn kn3 cap_cmim w=10.8u l=16.2u
Xmk3        kp3 cc3 kn3 vss sg13_lv_nmos w=48u l=0.13u ng=6 ad=8.16p as=10.88p pd=50.04u ps=66.72u
Xmkp3       kp3 cc3 vss vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
Xmkn3       kn3 cc3 vss vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
Xmup3       up3 cc3 vdda vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xrup3       kp3 up3 vss rhigh w=0.5u l=7.06u
Xmun3       un3 cc3 vdda vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xrun3       kn3 un3 vss rhigh w=0.5u l=7.06u
Xcp2        outp kp2 cap_cmim w=10.8u l=8.1u
Xcn2        outn kn2 cap_cmim w=10.8u l=8.1u
Xmk2        kp2 cc2 kn2 vss sg13_lv_nmos w=24u l=0.13u ng=4 ad=4.08p as=6.12p pd=25.36u ps=38.04u
Xmkp2       kp2 cc2 vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
Xmkn2       kn2 cc2 vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
Xmup2       up2 cc2 vdda vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xrup2       kp2 up2 vss rhigh w=0.5u l=14.12u
Xmun2       un2 cc2 vdda vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xrun2       kn2 un2 vss rhigh w=0.5u l=14.12u
Xcp1        outp kp1 cap_cmim w=5.4u l=8.1u
Xcn1        outn kn1 cap_cmim w=5.4u l=8.1u
Xmk1        kp1 cc1 kn1 vss sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.04p as=4.08p pd=12.68u ps=25.36u
Xmkp1       kp1 cc1 vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xmkn1       kn1 cc1 vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xmup1       up1 cc1 vdda vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xrup1       kp1 up1 vss rhigh w=0.5u l=28.24u
Xmun1       un1 cc1 vdda vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xrun1       kn1 un1 vss rhigh w=0.5u l=28.24u
Xcp0        outp kp0 cap_cmim w=5.4u l=4.05u
Xcn0        outn kn0 cap_cmim w=5.4u l=4.05u
Xmk0        kp0 cc0 kn0 vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
Xmkp0       kp0 cc0 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xmkn0       kn0 cc0 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xmup0       up0 cc0 vdda vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xrup0       kp0 up0 vss rhigh w=0.5u l=56.47u
Xmun0       un0 cc0 vdda vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xrun0       kn0 un0 vss rhigh w=0.5u l=56.47u

* ------------------------------------------------------------------------------
* Fine array
* ------------------------------------------------------------------------------

* The LSB is one minimum PMOS capacitor a side and a thermometer unit holds 32
* a side. The array hangs behind 4.5 pF so that one LSB moves the tank by
* about 22 kHz.
Xcsp        outp fp cap_cmim w=55u l=55u
Xcsn        outn fn cap_cmim w=55u l=55u

* The gates return to vss through 1 kohm, so the charge a code edge kicks into
* fp and fn drains in about 5 ns. A divider bias at vdda/2 held it for 0.5 us.
* The pair adds an estimated 7 % to the tank loss.
Xrfp        fp vss vss rppd w=1u l=3.65u
Xrfn        fn vss vss rppd w=1u l=3.65u

* Plain PSP devices. With rfmode=1 the ff_cold transient stopped at an internal
* node of these devices on a fine code edge.
Xfbp0       cb0 fp cb0 cb0 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xfbn0       cb0 fn cb0 cb0 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xfbp1       cb1 fp cb1 cb1 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=2
Xfbn1       cb1 fn cb1 cb1 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=2
Xfbp2       cb2 fp cb2 cb2 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=4
Xfbn2       cb2 fn cb2 cb2 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=4
Xfbp3       cb3 fp cb3 cb3 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=8
Xfbn3       cb3 fn cb3 cb3 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=8
Xfbp4       cb4 fp cb4 cb4 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=16
Xfbn4       cb4 fn cb4 cb4 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=16
Xftp30      ct30 fp ct30 ct30 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftn30      ct30 fn ct30 ct30 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftp29      ct29 fp ct29 ct29 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftn29      ct29 fn ct29 ct29 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftp28      ct28 fp ct28 ct28 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftn28      ct28 fn ct28 ct28 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftp27      ct27 fp ct27 ct27 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftn27      ct27 fn ct27 ct27 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftp26      ct26 fp ct26 ct26 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftn26      ct26 fn ct26 ct26 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftp25      ct25 fp ct25 ct25 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftn25      ct25 fn ct25 ct25 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftp24      ct24 fp ct24 ct24 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftn24      ct24 fn ct24 ct24 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftp23      ct23 fp ct23 ct23 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftn23      ct23 fn ct23 ct23 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftp22      ct22 fp ct22 ct22 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftn22      ct22 fn ct22 ct22 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftp21      ct21 fp ct21 ct21 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftn21      ct21 fn ct21 ct21 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftp20      ct20 fp ct20 ct20 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftn20      ct20 fn ct20 ct20 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftp19      ct19 fp ct19 ct19 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftn19      ct19 fn ct19 ct19 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftp18      ct18 fp ct18 ct18 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftn18      ct18 fn ct18 ct18 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftp17      ct17 fp ct17 ct17 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftn17      ct17 fn ct17 ct17 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftp16      ct16 fp ct16 ct16 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftn16      ct16 fn ct16 ct16 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftp15      ct15 fp ct15 ct15 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftn15      ct15 fn ct15 ct15 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftp14      ct14 fp ct14 ct14 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftn14      ct14 fn ct14 ct14 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftp13      ct13 fp ct13 ct13 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftn13      ct13 fn ct13 ct13 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftp12      ct12 fp ct12 ct12 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftn12      ct12 fn ct12 ct12 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftp11      ct11 fp ct11 ct11 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftn11      ct11 fn ct11 ct11 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftp10      ct10 fp ct10 ct10 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftn10      ct10 fn ct10 ct10 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftp9       ct9 fp ct9 ct9 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftn9       ct9 fn ct9 ct9 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftp8       ct8 fp ct8 ct8 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftn8       ct8 fn ct8 ct8 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftp7       ct7 fp ct7 ct7 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftn7       ct7 fn ct7 ct7 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftp6       ct6 fp ct6 ct6 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftn6       ct6 fn ct6 ct6 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftp5       ct5 fp ct5 ct5 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftn5       ct5 fn ct5 ct5 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftp4       ct4 fp ct4 ct4 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftn4       ct4 fn ct4 ct4 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftp3       ct3 fp ct3 ct3 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftn3       ct3 fn ct3 ct3 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftp2       ct2 fp ct2 ct2 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftn2       ct2 fn ct2 ct2 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftp1       ct1 fp ct1 ct1 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftn1       ct1 fn ct1 ct1 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftp0       ct0 fp ct0 ct0 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32
Xftn0       ct0 fn ct0 ct0 sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32

* ------------------------------------------------------------------------------
* Fixed tank and loads
* ------------------------------------------------------------------------------

* puts 4.0 GHz at band 34 at tt, 48 at ss_hot and 18 at ff_cold
Xcfix       outp outn cap_cmim w=36.3u l=36.3u

* estimated wire load of the outputs to the divider and peak detector
Cwp         outp vss 20f
Cwn         outn vss 20f

.ends dco
