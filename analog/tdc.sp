* ------------------------------------------------------------------------------
* tdc.sp    Vernier TDC with PFD front end and output register
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Vernier stages
* ------------------------------------------------------------------------------
* Even stages take rising edges and odd stages falling ones.

.subckt tdc_stage_rise start_in start stop_in stop load load_n arb word vddd vss
* slow and fast inverters
XRs      start_in   start_g    vss rhigh w=0.5e-6 l=0.73e-6  $ sets the step; rhigh tempco holds its spread near 1.1x
XSn      start      start_g    vss        vss   sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ 0.6/0.9 um in both lines
XSp      start      start_g    vddd       vddd  sg13_lv_pmos w=0.9u l=0.13u ad=0.306p as=0.306p pd=2.48u ps=2.48u
XFn      stop       stop_in    vss        vss   sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XFp      stop       stop_in    vddd       vddd  sg13_lv_pmos w=0.9u l=0.13u ad=0.306p as=0.306p pd=2.48u ps=2.48u

* NAND arbiter
XAna     arb        start      mutex_na   vss   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ 0.3 um keeps the load on both lines light
XAnb     mutex_na   arb_stop   vss        vss   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XApa     arb        start      vddd       vddd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XApb     arb        arb_stop   vddd       vddd  sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ holds the winning side high while the register loads
XBna     arb_stop   stop       mutex_nb   vss   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XBnb     mutex_nb   arb        vss        vss   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XBpa     arb_stop   stop       vddd       vddd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XBpb     arb_stop   arb        vddd       vddd  sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u

* register bit
XQtn     hold       load       arb        vss   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ transmission gate, an NMOS alone cannot write a high
XQtp     hold       load_n     arb        vddd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XQfn     word       hold       vss        vss   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ drives the route to the logic
XQfp     word       hold       vddd       vddd  sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XQkn     hold       word       vss        vss   sg13_lv_nmos w=0.15u l=1.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ 1.5 um long so the gate overrides it
XQkp     hold       word       vddd       vddd  sg13_lv_pmos w=0.15u l=1.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends tdc_stage_rise

.subckt tdc_stage_fall start_in start stop_in stop load load_n arb word vddd vss
* slow and fast inverters
XRs      start_in   start_g    vss rhigh w=0.5e-6 l=0.73e-6  $ sets the step; rhigh tempco holds its spread near 1.1x
XSn      start      start_g    vss        vss   sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ 0.6/0.9 um in both lines
XSp      start      start_g    vddd       vddd  sg13_lv_pmos w=0.9u l=0.13u ad=0.306p as=0.306p pd=2.48u ps=2.48u
XFn      stop       stop_in    vss        vss   sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XFp      stop       stop_in    vddd       vddd  sg13_lv_pmos w=0.9u l=0.13u ad=0.306p as=0.306p pd=2.48u ps=2.48u

* taps
* Falling stages reach their arbiter through a pair of equal inverters, so every
* arbiter is the same NAND type deciding on rising edges.
XTsn     start_t    start      vss        vss   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ loads the line like a NAND arbiter input
XTsp     start_t    start      vddd       vddd  sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XTfn     stop_t     stop       vss        vss   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XTfp     stop_t     stop       vddd       vddd  sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u

* NAND arbiter
XAna     arb        start_t    mutex_na   vss   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ 0.3 um keeps the load on both lines light
XAnb     mutex_na   arb_stop   vss        vss   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XApa     arb        start_t    vddd       vddd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XApb     arb        arb_stop   vddd       vddd  sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ holds the winning side high while the register loads
XBna     arb_stop   stop_t     mutex_nb   vss   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XBnb     mutex_nb   arb        vss        vss   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XBpa     arb_stop   stop_t     vddd       vddd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XBpb     arb_stop   arb        vddd       vddd  sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u

* register bit
XQtn     hold       load       arb        vss   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ transmission gate, an NMOS alone cannot write a high
XQtp     hold       load_n     arb        vddd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XQfn     word       hold       vss        vss   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ drives the route to the logic
XQfp     word       hold       vddd       vddd  sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XQkn     hold       word       vss        vss   sg13_lv_nmos w=0.15u l=1.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ 1.5 um long so the gate overrides it
XQkp     hold       word       vddd       vddd  sg13_lv_pmos w=0.15u l=1.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends tdc_stage_fall

.subckt tdc ref fbr fbr2 sel1 sel0 dither1 dither0 clr word39 word38 word37 word36
+ word35 word34 word33 word32 word31 word30 word29 word28 word27 word26
+ word25 word24 word23 word22 word21 word20 word19 word18 word17 word16
+ word15 word14 word13 word12 word11 word10 word9 word8 word7 word6
+ word5 word4 word3 word2 word1 word0 sign done vddd vss

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* Every pin sees three kit gate inputs of one size, so the external drivers are
* equally loaded. REF, FBR and FBR2 reach the start-side multiplexers only while
* a select needs them. An idle multiplexer input must stay still, because in
* lock REF and FBR arrive together and an idle edge pulls the selected one.
Xin_ref    ref_n      ref      sel0     vddd vss sg13g2_nor2_1
Xdum_ref1  ref_dum1   ref      vddd     vddd vss sg13g2_nand2_1
Xdum_ref2  ref_dum2   ref      vddd     vddd vss sg13g2_nand2_1
Xin_fbra   fbr_na     fbr      sel0     vddd vss sg13g2_nand2_1
Xin_fbrb   fbr_nb     fbr      sel1     vddd vss sg13g2_nand2_1
Xin_fbrc   fbr_nc     fbr      vddd     vddd vss sg13g2_nand2_1
Xin_fbr2   fbr2_n     fbr2     sel1     vddd vss sg13g2_nand2_1
Xdum_fbr21 fbr2_dum1  fbr2     vddd     vddd vss sg13g2_nand2_1
Xdum_fbr22 fbr2_dum2  fbr2     vddd     vddd vss sg13g2_nand2_1
Xin_dith1  dither1_n  dither1  vddd vss sg13g2_inv_1
Xin_dith0  dither0_n  dither0  vddd vss sg13g2_inv_1

* ------------------------------------------------------------------------------
* Start side
* ------------------------------------------------------------------------------
* input select
Xsel_ref   start_a    ref_n      fbr_na     sel0     vddd vss sg13g2_mux2_1
Xsel_per   start_b    fbr_nb     fbr2_n     sel0     vddd vss sg13g2_mux2_1

* matched delay
XMd1n       start_m1     start_a      vss          vss   sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMd1p       start_m1     start_a      vddd         vddd  sg13_lv_pmos w=0.9u l=0.13u ad=0.306p as=0.306p pd=2.48u ps=2.48u
XRmd1       start_m1     start_r1     vss rhigh w=0.5e-6 l=3e-6  $ sets the zero near mid-span
XMd2n       start_m2     start_r1     vss          vss   sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMd2p       start_m2     start_r1     vddd         vddd  sg13_lv_pmos w=0.9u l=0.13u ad=0.306p as=0.306p pd=2.48u ps=2.48u
XRmd2       start_m2     start_r2     vss rhigh w=0.5e-6 l=3e-6

Xsel_path  start_d    start_r2   start_b    sel1     vddd vss sg13g2_mux2_1

* dither loads
* A load gate inverts only when its channel side is low, so dither=1 adds its full gate capacitance.
XDith1      dither1_n    start_d      dither1_n    vss   sg13_lv_nmos w=1.95u l=0.13u ad=0.663p as=0.663p pd=4.48u ps=4.48u  $ half step
XDith0      dither0_n    start_d      dither0_n    vss   sg13_lv_nmos w=0.98u l=0.13u ad=0.3332p as=0.3332p pd=2.54u ps=2.54u  $ quarter step
XSckn       start_clk    start_d      vss          vss   sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XSckp       start_clk    start_d      vddd         vddd  sg13_lv_pmos w=0.9u l=0.13u ad=0.306p as=0.306p pd=2.48u ps=2.48u

* ------------------------------------------------------------------------------
* Stop side
* ------------------------------------------------------------------------------
Xdum_mux1  stop_a     fbr_nc     vss        vss      vddd vss sg13g2_mux2_1
XNd1n       stop_m1      stop_a       vss          vss   sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNd1p       stop_m1      stop_a       vddd         vddd  sg13_lv_pmos w=0.9u l=0.13u ad=0.306p as=0.306p pd=2.48u ps=2.48u
XRnd1       stop_m1      stop_r1      vss rhigh w=0.5e-6 l=11.5e-6  $ puts the sel=2 reading near the top of the span
XNd2n       stop_m2      stop_r1      vss          vss   sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNd2p       stop_m2      stop_r1      vddd         vddd  sg13_lv_pmos w=0.9u l=0.13u ad=0.306p as=0.306p pd=2.48u ps=2.48u
XRnd2       stop_m2      stop_r2      vss rhigh w=0.5e-6 l=11.5e-6
Xdum_mux2  stop_d     stop_r2    vss        vss      vddd vss sg13g2_mux2_1
XNdith1     vddd         stop_d       vddd         vss   sg13_lv_nmos w=1.95u l=0.13u ad=0.663p as=0.663p pd=4.48u ps=4.48u  $ dither loads as at code 0
XNdith0     vddd         stop_d       vddd         vss   sg13_lv_nmos w=0.98u l=0.13u ad=0.3332p as=0.3332p pd=2.54u ps=2.54u
XNckn       stop_clk     stop_d       vss          vss   sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNckp       stop_clk     stop_d       vddd         vddd  sg13_lv_pmos w=0.9u l=0.13u ad=0.306p as=0.306p pd=2.48u ps=2.48u

* ------------------------------------------------------------------------------
* Line flops
* ------------------------------------------------------------------------------
* The reset path runs through both lines and the register load, so the flops stay set until
* the word has been captured. An edge that arrives meanwhile is not converted.
Xpfd_start start0     start_qn   start_clk  vddd     reset_n  vddd vss sg13g2_dfrbp_1
Xpfd_stop  stop0      stop_qn    stop_clk   vddd     reset_n  vddd vss sg13g2_dfrbp_1

* ------------------------------------------------------------------------------
* Phase detector and sign
* ------------------------------------------------------------------------------
* A tri-state PFD on the same clocks, reset as soon as both sides are set, so it
* misses no edge while the line converts and keeps its side for any lag short of
* a whole reference period. The sign flop samples the start side at each rise of
* the stop side, so a saturated word takes its side from the PFD, not from the
* line. The start side reaches it through a delay of about half the span, so
* the sign flips near mid-span and agrees with a saturated word at either end.
Xpd_up     pd_up      pd_up_n    start_clk  vddd     pd_rst_n vddd vss sg13g2_dfrbp_1
Xpd_dn     pd_dn      pd_dn_n    stop_clk   vddd     pd_rst_n vddd vss sg13g2_dfrbp_1
Xpd_both   pd_both_n  pd_up      pd_dn      vddd vss sg13g2_nand2_1
Xpd_dly1   pd_dly1    pd_both_n  vddd vss sg13g2_inv_1
Xpd_dly2   pd_dly2    pd_dly1    vddd vss sg13g2_inv_1
Xpd_dly3   pd_both    pd_dly2    vddd vss sg13g2_inv_1  $ two extra inverters hold the reset until both flops have cleared
Xpd_rst    pd_rst_n   pd_both    clr      vddd vss sg13g2_nor2_1

* sign threshold delay
XSd1n       sign_d1      pd_up        vss          vss   sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XSd1p       sign_d1      pd_up        vddd         vddd  sg13_lv_pmos w=0.9u l=0.13u ad=0.306p as=0.306p pd=2.48u ps=2.48u
XRsd1       sign_d1      sign_r1      vss rhigh w=0.5e-6 l=5e-6  $ with the flop's setup puts the flip near mid-span
XSd2n       sign_d2      sign_r1      vss          vss   sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XSd2p       sign_d2      sign_r1      vddd         vddd  sg13_lv_pmos w=0.9u l=0.13u ad=0.306p as=0.306p pd=2.48u ps=2.48u
XRsd2       sign_d2      pd_up_late   vss rhigh w=0.5e-6 l=5e-6
Xsign_ff   sign_late  sign_early pd_dn      pd_up_late vddd   vddd vss sg13g2_dfrbp_1

* sign register bit
XQ0tn       hold0        load         sign_early   vss   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XQ0tp       hold0        load_n       sign_early   vddd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XQ0fn       sign         hold0        vss          vss   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XQ0fp       sign         hold0        vddd         vddd  sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XQ0kn       hold0        sign         vss          vss   sg13_lv_nmos w=0.15u l=1.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XQ0kp       hold0        sign         vddd         vddd  sg13_lv_pmos w=0.15u l=1.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ------------------------------------------------------------------------------
* Vernier line
* ------------------------------------------------------------------------------
* arb k falls and word k-1 is set when the start edge wins stage k
Xstage1   start0   start1   stop0   stop1   load load_n arb1   word0   vddd vss tdc_stage_fall
Xstage2   start1   start2   stop1   stop2   load load_n arb2   word1   vddd vss tdc_stage_rise
Xstage3   start2   start3   stop2   stop3   load load_n arb3   word2   vddd vss tdc_stage_fall
Xstage4   start3   start4   stop3   stop4   load load_n arb4   word3   vddd vss tdc_stage_rise
Xstage5   start4   start5   stop4   stop5   load load_n arb5   word4   vddd vss tdc_stage_fall
Xstage6   start5   start6   stop5   stop6   load load_n arb6   word5   vddd vss tdc_stage_rise
Xstage7   start6   start7   stop6   stop7   load load_n arb7   word6   vddd vss tdc_stage_fall
Xstage8   start7   start8   stop7   stop8   load load_n arb8   word7   vddd vss tdc_stage_rise
Xstage9   start8   start9   stop8   stop9   load load_n arb9   word8   vddd vss tdc_stage_fall
Xstage10  start9   start10  stop9   stop10  load load_n arb10  word9   vddd vss tdc_stage_rise
Xstage11  start10  start11  stop10  stop11  load load_n arb11  word10  vddd vss tdc_stage_fall
Xstage12  start11  start12  stop11  stop12  load load_n arb12  word11  vddd vss tdc_stage_rise
Xstage13  start12  start13  stop12  stop13  load load_n arb13  word12  vddd vss tdc_stage_fall
Xstage14  start13  start14  stop13  stop14  load load_n arb14  word13  vddd vss tdc_stage_rise
Xstage15  start14  start15  stop14  stop15  load load_n arb15  word14  vddd vss tdc_stage_fall
Xstage16  start15  start16  stop15  stop16  load load_n arb16  word15  vddd vss tdc_stage_rise
Xstage17  start16  start17  stop16  stop17  load load_n arb17  word16  vddd vss tdc_stage_fall
Xstage18  start17  start18  stop17  stop18  load load_n arb18  word17  vddd vss tdc_stage_rise
Xstage19  start18  start19  stop18  stop19  load load_n arb19  word18  vddd vss tdc_stage_fall
Xstage20  start19  start20  stop19  stop20  load load_n arb20  word19  vddd vss tdc_stage_rise
Xstage21  start20  start21  stop20  stop21  load load_n arb21  word20  vddd vss tdc_stage_fall
Xstage22  start21  start22  stop21  stop22  load load_n arb22  word21  vddd vss tdc_stage_rise
Xstage23  start22  start23  stop22  stop23  load load_n arb23  word22  vddd vss tdc_stage_fall
Xstage24  start23  start24  stop23  stop24  load load_n arb24  word23  vddd vss tdc_stage_rise
Xstage25  start24  start25  stop24  stop25  load load_n arb25  word24  vddd vss tdc_stage_fall
Xstage26  start25  start26  stop25  stop26  load load_n arb26  word25  vddd vss tdc_stage_rise
Xstage27  start26  start27  stop26  stop27  load load_n arb27  word26  vddd vss tdc_stage_fall
Xstage28  start27  start28  stop27  stop28  load load_n arb28  word27  vddd vss tdc_stage_rise
Xstage29  start28  start29  stop28  stop29  load load_n arb29  word28  vddd vss tdc_stage_fall
Xstage30  start29  start30  stop29  stop30  load load_n arb30  word29  vddd vss tdc_stage_rise
Xstage31  start30  start31  stop30  stop31  load load_n arb31  word30  vddd vss tdc_stage_fall
Xstage32  start31  start32  stop31  stop32  load load_n arb32  word31  vddd vss tdc_stage_rise
Xstage33  start32  start33  stop32  stop33  load load_n arb33  word32  vddd vss tdc_stage_fall
Xstage34  start33  start34  stop33  stop34  load load_n arb34  word33  vddd vss tdc_stage_rise
Xstage35  start34  start35  stop34  stop35  load load_n arb35  word34  vddd vss tdc_stage_fall
Xstage36  start35  start36  stop35  stop36  load load_n arb36  word35  vddd vss tdc_stage_rise
Xstage37  start36  start37  stop36  stop37  load load_n arb37  word36  vddd vss tdc_stage_fall
Xstage38  start37  start38  stop37  stop38  load load_n arb38  word37  vddd vss tdc_stage_rise
Xstage39  start38  start39  stop38  stop39  load load_n arb39  word38  vddd vss tdc_stage_fall
Xstage40  start39  start40  stop39  stop40  load load_n arb40  word39  vddd vss tdc_stage_rise

* ------------------------------------------------------------------------------
* Done, load and reset
* ------------------------------------------------------------------------------
Xdone_and  done_n     start40    stop40     vddd vss sg13g2_nand2_1
Xdone_buf  done       done_n     vddd vss sg13g2_inv_2
Xdly1      dly1       done       vddd vss sg13g2_inv_1
XRdly       dly1         dly1_r       vss rhigh w=0.5e-6 l=16e-6  $ load pulse about 370 ps at tt, twice the write time
Xdly2      dly2       dly1_r     vddd vss sg13g2_inv_1
Xdly3      dly3       dly2       vddd vss sg13g2_inv_1
Xdly4      done_late  dly3       vddd vss sg13g2_inv_1

* load pulse, done high and done_late still low
XLdn1       load         done_n       vss          vss   sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ drives 41 transmission gates
XLdn2       load         done_late    vss          vss   sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XLdp1       load_p       done_n       vddd         vddd  sg13_lv_pmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XLdp2       load         done_late    load_p       vddd  sg13_lv_pmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XLdin       load_n       load         vss          vss   sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XLdip       load_n       load         vddd         vddd  sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u

Xreset     reset_n    done_late  clr      vddd vss sg13g2_nor2_1
.ends tdc
