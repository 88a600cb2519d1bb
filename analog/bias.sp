* ------------------------------------------------------------------------------
* bias.sp    Beta-multiplier bias with start-up, 100 uA unit
* ------------------------------------------------------------------------------

.subckt bias vbn vdda vss

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------

* M1 and M2 run near weak inversion (K = 8, M1 at 0.6 A/m and gm/ID about 21
* in the tt gm/ID table), so the core current is about n Ut ln(K) / R, 24 uA.
* R is 30 % rsil and 70 % rppd by value. The rsil share cancels the PTAT rise
* over temperature, and a larger share lets the resistor process corners
* (wcs hot, bcs cold) dominate.
xm1   n1   n1   vss  vss  sg13_lv_nmos w=40u  l=1u ng=8  ad=7.6p  as=9.1p  pd=43.04u ps=53.64u
xm2   pg   n1   ns   vss  sg13_lv_nmos w=320u l=1u ng=64 ad=60.8p as=62.3p pd=344.3u ps=354.9u
xrs   ns   nr   vss       rsil w=1u l=150u
xrp   nr   vss  vss       rppd w=1u l=9u

* PMOS mirror, 5 um fingers
* Keep w/ng at 5 um or less. A single PMOS finger wider than about 10 um
* carries less current than a narrower one in this model.
xm3   pg   pg   vdda vdda sg13_lv_pmos w=20u  l=1u ng=4  ad=3.8p  as=5.3p  pd=21.52u ps=32.12u
xm4   n1   pg   vdda vdda sg13_lv_pmos w=20u  l=1u ng=4  ad=3.8p  as=5.3p  pd=21.52u ps=32.12u

* ------------------------------------------------------------------------------
* Output unit
* ------------------------------------------------------------------------------

* 4x mirror into the reference diode that every CML tail copies
xm5   vbn  pg   vdda vdda sg13_lv_pmos w=80u  l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
xmo   vbn  vbn  vss  vss  sg13_lv_nmos w=2u   l=0.5u     ad=0.68p as=0.68p pd=4.68u  ps=4.68u
xcd   vbn  vss            cap_cmim w=18.26u l=18.26u

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* While vbn is low the weak pull-up holds st high and xs3 pulls pg down,
* which starts the loop. Once vbn rises xs2 grounds st and xs3 turns off.
xs1   st   vss  vdda vdda sg13_lv_pmos w=0.5u l=10u     ad=0.17p as=0.17p pd=1.68u  ps=1.68u
xs2   st   vbn  vss  vss  sg13_lv_nmos w=1u   l=0.5u    ad=0.34p as=0.34p pd=2.68u  ps=2.68u
xs3   pg   st   n1   vss  sg13_lv_nmos w=1u   l=0.5u    ad=0.34p as=0.34p pd=2.68u  ps=2.68u

.ends bias
