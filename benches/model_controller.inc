* The controller of the system bench, with the bench able to take over its outputs in the digital
* domain: selcode hands the trim lines to the bench and selseq the sequence lines, each while high.
.subckt model_controller vdd vss clk pgood bypass cmp selcode selseq
+ bcal brstout bfire bhalf btrim5 btrim4 btrim3 btrim2 btrim1 btrim0 bdone
+ cal rstout fire half trim5 trim4 trim3 trim2 trim1 trim0 done

* INPUT BRIDGES
asense [%vd(clk vss) %vd(pgood vss) %vd(bypass vss) %vd(cmp vss)]
+ [clk_d pgood_d bypass_d cmp_d] input_bridge
abench [%vd(selcode vss) %vd(selseq vss) %vd(bcal vss) %vd(brstout vss) %vd(bfire vss) %vd(bhalf vss)
+ %vd(btrim5 vss) %vd(btrim4 vss) %vd(btrim3 vss) %vd(btrim2 vss) %vd(btrim1 vss) %vd(btrim0 vss)
+ %vd(bdone vss)]
+ [selcode_d selseq_d bcal_d brstout_d bfire_d bhalf_d btrim5_d btrim4_d btrim3_d btrim2_d btrim1_d
+ btrim0_d bdone_d] input_bridge
.model input_bridge adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)

* CONTROLLER
acore [clk_d pgood_d bypass_d cmp_d]
+ [ccal_d crstout_d cfire_d chalf_d ctrim5_d ctrim4_d ctrim3_d ctrim2_d ctrim1_d ctrim0_d cdone_d]
+ controller_rtl
.model controller_rtl d_cosim (simulation="ivlng" sim_args=["$ROOT/build/rtl/puktrim_cal_cosim.vvp"]
+ delay=500p)

* TAKE-OVER
ainvcode selcode_d ctlcode_d select_not
ainvseq selseq_d ctlseq_d select_not
.model select_not d_inverter (rise_delay=100p fall_delay=100p)
.model select_and d_and (rise_delay=100p fall_delay=100p)
.model select_or d_or (rise_delay=100p fall_delay=100p)

ackcal [ccal_d ctlseq_d] kcal_d select_and
abkcal [bcal_d selseq_d] jcal_d select_and
aocal [kcal_d jcal_d] cal_d select_or
ackrst [crstout_d ctlseq_d] krst_d select_and
abkrst [brstout_d selseq_d] jrst_d select_and
aorst [krst_d jrst_d] rstout_d select_or
ackfire [cfire_d ctlseq_d] kfire_d select_and
abkfire [bfire_d selseq_d] jfire_d select_and
aofire [kfire_d jfire_d] fire_d select_or
ackhalf [chalf_d ctlseq_d] khalf_d select_and
abkhalf [bhalf_d selseq_d] jhalf_d select_and
aohalf [khalf_d jhalf_d] half_d select_or
ackdone [cdone_d ctlseq_d] kdone_d select_and
abkdone [bdone_d selseq_d] jdone_d select_and
aodone [kdone_d jdone_d] done_d select_or
ackt5 [ctrim5_d ctlcode_d] kt5_d select_and
abkt5 [btrim5_d selcode_d] jt5_d select_and
aot5 [kt5_d jt5_d] trim5_d select_or
ackt4 [ctrim4_d ctlcode_d] kt4_d select_and
abkt4 [btrim4_d selcode_d] jt4_d select_and
aot4 [kt4_d jt4_d] trim4_d select_or
ackt3 [ctrim3_d ctlcode_d] kt3_d select_and
abkt3 [btrim3_d selcode_d] jt3_d select_and
aot3 [kt3_d jt3_d] trim3_d select_or
ackt2 [ctrim2_d ctlcode_d] kt2_d select_and
abkt2 [btrim2_d selcode_d] jt2_d select_and
aot2 [kt2_d jt2_d] trim2_d select_or
ackt1 [ctrim1_d ctlcode_d] kt1_d select_and
abkt1 [btrim1_d selcode_d] jt1_d select_and
aot1 [kt1_d jt1_d] trim1_d select_or
ackt0 [ctrim0_d ctlcode_d] kt0_d select_and
abkt0 [btrim0_d selcode_d] jt0_d select_and
aot0 [kt0_d jt0_d] trim0_d select_or

* OUTPUT BRIDGES
adrive [cal_d rstout_d fire_d half_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d done_d]
+ [%vd(cal vss) %vd(rstout vss) %vd(fire vss) %vd(half vss) %vd(trim5 vss) %vd(trim4 vss)
+ %vd(trim3 vss) %vd(trim2 vss) %vd(trim1 vss) %vd(trim0 vss) %vd(done vss)] output_bridge
.model output_bridge dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=2n t_fall=2n)

.ends model_controller
