* ------------------------------------------------------------------------------
* dco.sp    DCO on its coil and the whole deck's tank loads
* ------------------------------------------------------------------------------

* Included by every deck of the dco bench, which adds the code drivers (each
* input driven through 1 kohm from a source named d<input>) and the analysis.

* ------------------------------------------------------------------------------
* Supplies, tank and loads
* ------------------------------------------------------------------------------

Vdda        vdda       0  {vdd}
Vddc        vddc       0  {vdd}
Vddd        vddd       0  {vdd}
Xcoil       outp outn 0   coil
Xloads      outp outn vdda vddc vddd 0 tank_loads

* Start-up kick of 64 fC, about 20 mV across the tank. An .ic across the coil
* would hold a DC coil current of V/1.1 ohm in the operating point.
Ikick       outn    outp  PWL(0 0 0.5n 0 0.51n 1.6m 0.55n 1.6m 0.56n 0)

* ------------------------------------------------------------------------------
* DCO
* ------------------------------------------------------------------------------

Xdco outp outn coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 fine_t30 fine_t29
+ fine_t28 fine_t27 fine_t26 fine_t25 fine_t24 fine_t23 fine_t22 fine_t21 fine_t20
+ fine_t19 fine_t18 fine_t17 fine_t16 fine_t15 fine_t14 fine_t13 fine_t12 fine_t11
+ fine_t10 fine_t9 fine_t8 fine_t7 fine_t6 fine_t5 fine_t4 fine_t3 fine_t2 fine_t1
+ fine_t0 fine_b4 fine_b3 fine_b2 fine_b1 fine_b0 bias2 bias1 bias0 res9 res8 res7
+ res6 res5 res4 res3 res2 res1 res0 vdda 0 dco
