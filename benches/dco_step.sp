Osarq DCO frequency against the maximum time step
* ------------------------------------------------------------------------------
* dco_step.sp    DCO frequency at 5, 2, 1 and 0.5 ps steps
* ------------------------------------------------------------------------------

* trtol as in the dco bench, so that the step stays at its maximum
.option method=trap trtol=40

* ------------------------------------------------------------------------------
* Supply, tank and loads
* ------------------------------------------------------------------------------

Vdda        vdda       0  {vdd}
Xcoil       outp outn 0   coil

* next stages: divide-by-2 input (2 x 15 fF of gate) and peak detector (10 fF)
Cloadp      outp       0  40f
Cloadn      outn       0  40f

* start-up kick of 64 fC, about 20 mV across the tank
Ikick       outn    outp  PWL(0 0 0.5n 0 0.51n 1.6m 0.55n 1.6m 0.56n 0)

* ------------------------------------------------------------------------------
* Codes: coarse 32, fine 512, bias 7, res 512
* ------------------------------------------------------------------------------

Vhigh       code_high  0  {vdd}
Vlow        code_low   0  0
Rcoarse5    code_high  coarse5   1k
Rcoarse4    code_low   coarse4   1k
Rcoarse3    code_low   coarse3   1k
Rcoarse2    code_low   coarse2   1k
Rcoarse1    code_low   coarse1   1k
Rcoarse0    code_low   coarse0   1k
Rfine_t30   code_low   fine_t30  1k
Rfine_t29   code_low   fine_t29  1k
Rfine_t28   code_low   fine_t28  1k
Rfine_t27   code_low   fine_t27  1k
Rfine_t26   code_low   fine_t26  1k
Rfine_t25   code_low   fine_t25  1k
Rfine_t24   code_low   fine_t24  1k
Rfine_t23   code_low   fine_t23  1k
Rfine_t22   code_low   fine_t22  1k
Rfine_t21   code_low   fine_t21  1k
Rfine_t20   code_low   fine_t20  1k
Rfine_t19   code_low   fine_t19  1k
Rfine_t18   code_low   fine_t18  1k
Rfine_t17   code_low   fine_t17  1k
Rfine_t16   code_low   fine_t16  1k
Rfine_t15   code_high  fine_t15  1k
Rfine_t14   code_high  fine_t14  1k
Rfine_t13   code_high  fine_t13  1k
Rfine_t12   code_high  fine_t12  1k
Rfine_t11   code_high  fine_t11  1k
Rfine_t10   code_high  fine_t10  1k
Rfine_t9    code_high  fine_t9   1k
Rfine_t8    code_high  fine_t8   1k
Rfine_t7    code_high  fine_t7   1k
Rfine_t6    code_high  fine_t6   1k
Rfine_t5    code_high  fine_t5   1k
Rfine_t4    code_high  fine_t4   1k
Rfine_t3    code_high  fine_t3   1k
Rfine_t2    code_high  fine_t2   1k
Rfine_t1    code_high  fine_t1   1k
Rfine_t0    code_high  fine_t0   1k
Rfine_b4    code_low   fine_b4   1k
Rfine_b3    code_low   fine_b3   1k
Rfine_b2    code_low   fine_b2   1k
Rfine_b1    code_low   fine_b1   1k
Rfine_b0    code_low   fine_b0   1k
Rbias2      code_high  bias2     1k
Rbias1      code_high  bias1     1k
Rbias0      code_high  bias0     1k
Rres9       code_high  res9      1k
Rres8       code_low   res8      1k
Rres7       code_low   res7      1k
Rres6       code_low   res6      1k
Rres5       code_low   res5      1k
Rres4       code_low   res4      1k
Rres3       code_low   res3      1k
Rres2       code_low   res2      1k
Rres1       code_low   res1      1k
Rres0       code_low   res0      1k

Xdco outp outn coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 fine_t30 fine_t29
+ fine_t28 fine_t27 fine_t26 fine_t25 fine_t24 fine_t23 fine_t22 fine_t21 fine_t20
+ fine_t19 fine_t18 fine_t17 fine_t16 fine_t15 fine_t14 fine_t13 fine_t12 fine_t11
+ fine_t10 fine_t9 fine_t8 fine_t7 fine_t6 fine_t5 fine_t4 fine_t3 fine_t2 fine_t1
+ fine_t0 fine_b4 fine_b3 fine_b2 fine_b1 fine_b0 bias2 bias1 bias0 res9 res8 res7
+ res6 res5 res4 res3 res2 res1 res0 vdda 0 dco

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

* Rising crossings 40 to 54 fall between about 10 and 13.5 ns, after the
* amplitude has settled.
.save v(outp) v(outn)

.control
set num_threads=1
* 5 ps maximum step
tran 0.5p 14n 0 5p
let vd = v(outp) - v(outn)
meas tran t_first when vd=0 rise=40
meas tran t_last when vd=0 rise=54
let freq = 14 / (t_last - t_first) / 1e9
echo "freq_5ps_ghz = $&freq"

* 2 ps maximum step
tran 0.5p 14n 0 2p
let vd = v(outp) - v(outn)
meas tran t_first when vd=0 rise=40
meas tran t_last when vd=0 rise=54
let freq = 14 / (t_last - t_first) / 1e9
echo "freq_2ps_ghz = $&freq"

* 1 ps maximum step
tran 0.5p 14n 0 1p
let vd = v(outp) - v(outn)
meas tran t_first when vd=0 rise=40
meas tran t_last when vd=0 rise=54
let freq = 14 / (t_last - t_first) / 1e9
echo "freq_1ps_ghz = $&freq"

* 0.5 ps maximum step
tran 0.5p 14n 0 0.5p
let vd = v(outp) - v(outn)
meas tran t_first when vd=0 rise=40
meas tran t_last when vd=0 rise=54
let freq = 14 / (t_last - t_first) / 1e9
echo "freq_0p5ps_ghz = $&freq"
.endc

.end
