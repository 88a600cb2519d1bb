Osarq DCO tuning, fine weights and current
* ------------------------------------------------------------------------------
* dco.sp    DCO tuning range, band overlap and fine step
* ------------------------------------------------------------------------------

* Trap at a 5 ps step as in the loop deck. The loose trtol keeps the step at
* 5 ps, because a step that follows the truncation error moves the numerical
* slowdown of the tank by tens of ppm between windows.
.option method=trap trtol=40

* ------------------------------------------------------------------------------
* Supply, tank and loads
* ------------------------------------------------------------------------------

Vdda        vdda       0  {vdd}
Xcoil       outp outn 0   coil

* next stages: divide-by-2 input (2 x 15 fF of gate) and peak detector (10 fF)
Cloadp      outp       0  40f
Cloadn      outn       0  40f

* Start-up kick of 64 fC, about 20 mV across the tank. An .ic across the coil
* would hold a DC coil current of V/1.1 ohm in the operating point.
Ikick       outn    outp  PWL(0 0 0.5n 0 0.51n 1.6m 0.55n 1.6m 0.56n 0)

* ------------------------------------------------------------------------------
* Code drivers
* ------------------------------------------------------------------------------

* Every code input is driven through 1 kohm with 30 ps edges. The schedule
* is read back from the driven inputs by the post script.

* gate bias 7 and resistor code 512 throughout
Vbias       bias_on    0  {vdd}
Vres        res_off    0  0
Rbias2      bias_on    bias2   1k
Rbias1      bias_on    bias1   1k
Rbias0      bias_on    bias0   1k
Rres9       bias_on    res9      1k
Rres8       res_off    res8     1k
Rres7       res_off    res7     1k
Rres6       res_off    res6     1k
Rres5       res_off    res5     1k
Rres4       res_off    res4     1k
Rres3       res_off    res3     1k
Rres2       res_off    res2     1k
Rres1       res_off    res1     1k
Rres0       res_off    res0     1k

* coarse code
Vcoarse5    dcoarse5   0  PWL(0n {vdd} 117n {vdd} 117.03n 0 135n 0 135.03n {vdd}
+ 180n {vdd} 180.03n 0 198n 0 198.03n {vdd})
Rcoarse5    dcoarse5  coarse5  1k
Vcoarse4    dcoarse4   0  PWL(0n 0 117n 0 117.03n {vdd} 135n {vdd} 135.03n 0 171n 0
+ 171.03n {vdd} 189n {vdd} 189.03n 0 198n 0 198.03n {vdd})
Rcoarse4    dcoarse4  coarse4  1k
Vcoarse3    dcoarse3   0  PWL(0n 0 117n 0 117.03n {vdd} 135n {vdd} 135.03n 0 162n 0
+ 162.03n {vdd} 171n {vdd} 171.03n 0 198n 0 198.03n {vdd})
Rcoarse3    dcoarse3  coarse3  1k
Vcoarse2    dcoarse2   0  PWL(0n 0 117n 0 117.03n {vdd} 135n {vdd} 135.03n 0 153n 0
+ 153.03n {vdd} 162n {vdd} 162.03n 0 198n 0 198.03n {vdd})
Rcoarse2    dcoarse2  coarse2  1k
Vcoarse1    dcoarse1   0  PWL(0n 0 117n 0 117.03n {vdd} 135n {vdd} 135.03n 0 144n 0
+ 144.03n {vdd} 153n {vdd} 153.03n 0 198n 0 198.03n {vdd})
Rcoarse1    dcoarse1  coarse1  1k
Vcoarse0    dcoarse0   0  PWL(0n 0 117n 0 117.03n {vdd} 144n {vdd} 144.03n 0 198n 0
+ 198.03n {vdd})
Rcoarse0    dcoarse0  coarse0  1k

* fine binary bits
Vfine_b4    dfine_b4   0  PWL(0n 0 35n 0 35.03n {vdd} 40n {vdd} 40.03n 0 45n 0
+ 45.03n {vdd} 50n {vdd} 50.03n 0 111n 0 111.03n {vdd} 126n {vdd} 126.03n 0 198n 0
+ 198.03n {vdd})
Rfine_b4    dfine_b4  fine_b4  1k
Vfine_b3    dfine_b3   0  PWL(0n 0 35n 0 35.03n {vdd} 40n {vdd} 40.03n 0 55n 0
+ 55.03n {vdd} 60n {vdd} 60.03n 0 111n 0 111.03n {vdd} 126n {vdd} 126.03n 0 198n 0
+ 198.03n {vdd})
Rfine_b3    dfine_b3  fine_b3  1k
Vfine_b2    dfine_b2   0  PWL(0n 0 35n 0 35.03n {vdd} 40n {vdd} 40.03n 0 65n 0
+ 65.03n {vdd} 70n {vdd} 70.03n 0 111n 0 111.03n {vdd} 126n {vdd} 126.03n 0 198n 0
+ 198.03n {vdd})
Rfine_b2    dfine_b2  fine_b2  1k
Vfine_b1    dfine_b1   0  PWL(0n 0 35n 0 35.03n {vdd} 40n {vdd} 40.03n 0 75n 0
+ 75.03n {vdd} 80n {vdd} 80.03n 0 111n 0 111.03n {vdd} 126n {vdd} 126.03n 0 198n 0
+ 198.03n {vdd})
Rfine_b1    dfine_b1  fine_b1  1k
Vfine_b0    dfine_b0   0  PWL(0n 0 35n 0 35.03n {vdd} 40n {vdd} 40.03n 0 85n 0
+ 85.03n {vdd} 90n {vdd} 90.03n 0 111n 0 111.03n {vdd} 126n {vdd} 126.03n 0 198n 0
+ 198.03n {vdd})
Rfine_b0    dfine_b0  fine_b0  1k

* fine thermometer units in three groups: 0 to 15, 16, and 17 to 30
Vtherm_low  dtherm_low 0  PWL(0n {vdd} 105n {vdd} 105.03n 0 111n 0 111.03n {vdd}
+ 126n {vdd} 126.03n 0 198n 0 198.03n {vdd})
Vtherm_mid  dtherm_mid 0  PWL(0n 0 95n 0 95.03n {vdd} 100n {vdd} 100.03n 0 111n 0
+ 111.03n {vdd} 126n {vdd} 126.03n 0 198n 0 198.03n {vdd})
Vtherm_high dtherm_high 0  PWL(0n 0 111n 0 111.03n {vdd} 126n {vdd} 126.03n 0 198n 0
+ 198.03n {vdd})
Rfine_t0      dtherm_low   fine_t0  1k
Rfine_t1      dtherm_low   fine_t1  1k
Rfine_t2      dtherm_low   fine_t2  1k
Rfine_t3      dtherm_low   fine_t3  1k
Rfine_t4      dtherm_low   fine_t4  1k
Rfine_t5      dtherm_low   fine_t5  1k
Rfine_t6      dtherm_low   fine_t6  1k
Rfine_t7      dtherm_low   fine_t7  1k
Rfine_t8      dtherm_low   fine_t8  1k
Rfine_t9      dtherm_low   fine_t9  1k
Rfine_t10     dtherm_low   fine_t10  1k
Rfine_t11     dtherm_low   fine_t11  1k
Rfine_t12     dtherm_low   fine_t12  1k
Rfine_t13     dtherm_low   fine_t13  1k
Rfine_t14     dtherm_low   fine_t14  1k
Rfine_t15     dtherm_low   fine_t15  1k
Rfine_t16     dtherm_mid   fine_t16  1k
Rfine_t17     dtherm_high  fine_t17  1k
Rfine_t18     dtherm_high  fine_t18  1k
Rfine_t19     dtherm_high  fine_t19  1k
Rfine_t20     dtherm_high  fine_t20  1k
Rfine_t21     dtherm_high  fine_t21  1k
Rfine_t22     dtherm_high  fine_t22  1k
Rfine_t23     dtherm_high  fine_t23  1k
Rfine_t24     dtherm_high  fine_t24  1k
Rfine_t25     dtherm_high  fine_t25  1k
Rfine_t26     dtherm_high  fine_t26  1k
Rfine_t27     dtherm_high  fine_t27  1k
Rfine_t28     dtherm_high  fine_t28  1k
Rfine_t29     dtherm_high  fine_t29  1k
Rfine_t30     dtherm_high  fine_t30  1k

* ------------------------------------------------------------------------------
* DCO
* ------------------------------------------------------------------------------

Xdco outp outn coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 fine_t30 fine_t29
+ fine_t28 fine_t27 fine_t26 fine_t25 fine_t24 fine_t23 fine_t22 fine_t21 fine_t20
+ fine_t19 fine_t18 fine_t17 fine_t16 fine_t15 fine_t14 fine_t13 fine_t12 fine_t11
+ fine_t10 fine_t9 fine_t8 fine_t7 fine_t6 fine_t5 fine_t4 fine_t3 fine_t2 fine_t1
+ fine_t0 fine_b4 fine_b3 fine_b2 fine_b1 fine_b0 bias2 bias1 bias0 res9 res8 res7
+ res6 res5 res4 res3 res2 res1 res0 vdda 0 dco

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

* A 25 kHz step is only 6 ppm, so single steps are not measured. Each bit
* weight is taken in a 4 ns window at band 32, between two windows of the base
* code 512 that remove the slow drift of the bias nodes. The post script
* builds every carry from these weights by superposition in 1/f^2, which is
* linear in the tank capacitance, and measures the coarse bank the same way
* from single-bit changes about band 32. Coarse segments are 9 ns long because
* a change of several coarse bits upsets the output level for about 4 ns.

.save v(outp) v(outn) i(Vdda) v(coarse5) v(coarse4) v(coarse3) v(coarse2) v(coarse1)
+ v(coarse0) v(fine_b4) v(fine_b3) v(fine_b2) v(fine_b1) v(fine_b0) v(fine_t0) v(fine_t16) v(fine_t17)

.control
set num_threads=1
tran 5p 207n 0 5p

set wr_singlescale
set wr_vecnames
wrdata dco.dat v(outp) v(outn) i(Vdda) v(coarse5) v(coarse4) v(coarse3) v(coarse2) v(coarse1)
+ v(coarse0) v(fine_b4) v(fine_b3) v(fine_b2) v(fine_b1) v(fine_b0) v(fine_t0) v(fine_t16) v(fine_t17)
.endc

.end
