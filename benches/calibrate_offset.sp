puktrim calibration from pgood at the end of the supply ramp, with an input offset
.include ../cells/puktrim.spice
.include controller.inc

.param vos=0

* SUPPLY, BIAS AND REFERENCE
vsupply vsrc 0 pwl(0 0 10u {vdd})
rsupply vsrc vdd 10
ibias vdd ibias pwl(0 0 10u 1u)
rbias vdd ibias 100meg
rcmtop vdd vcmdiv 20k
rcmbot vcmdiv 0 20k
XCDEC vcmdiv 0 cap_cmim w=81.6u l=81.6u
rcm vcmdiv vcm 10k

* CLOCK AND PHASES
vclk clksrc 0 pulse(0 {vdd} 11u 2n 2n 498n 1u)
rclk clksrc clk 1k
vphi1 phi1src 0 pulse(0 {vdd} 0.1u 2n 2n 3.8u 8u)
rphi1 phi1src phi1 1k
vphi2 phi2src 0 pulse(0 {vdd} 4.1u 2n 2n 3.8u 8u)
rphi2 phi2src phi2 1k

* POWER-GOOD AT THE END OF THE RAMP
vpgood pgoodsrc 0 pwl(0 0 10u 0 10.002u {vdd})
rpgood pgoodsrc pgood 1k
vbypass bypass 0 0

* CONTROLLER
Xctl vdd 0 clk pgood bypass cmp cal rstout fire half trim5 trim4 trim3 trim2 trim1 trim0 done cal_controller

* LEAF CELLS
* The top cell is wired out here so that the offset source can sit in series
* with the OTA's inp gate, and so that ammeters can read the DAC currents.
Xbias vdd 0 ibias vbp vbpc vbnc puktrim_bias
Xref vdd 0 ibias vcm vbp vbpc vbnc vbdac puktrim_trim_ref
Xota vdd 0 inpg inn outp outn ibias vbnc vbpc cmc foldp foldn puktrim_ota
Xcmfb vdd 0 cms vcm ibias vbnc vbpc cmc puktrim_cmfb_amp
Xsense vdd 0 outp outn cms vcm phi1 phi1b phi2 phi2b puktrim_cmfb_sense
Xdac 0 vbdac dacp dacn seg14 seg13 seg12 seg11 seg10 seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0
+ segb14 segb13 segb12 segb11 segb10 segb9 segb8 segb7 segb6 segb5 segb4 segb3 segb2 segb1 segb0 trimd1 trimd0 trimb1 trimb0 halfd halfb puktrim_trim_dac
Xsw vdd 0 vcm inp inn outp outn cms cald calb rstd rstb puktrim_switch
Xcmp vdd 0 outp outn fired cmp puktrim_comparator
Cwcmc cmc 0 10f

* INPUT OFFSET AND DAC AMMETERS
vos inpg inp {vos}
vdacp foldp dacp 0
vdacn foldn dacn 0

* PHASE COMPLEMENTS AND CONTROL BUFFERS
Xiphi1 phi1b phi1 vdd 0 sg13g2_inv_1
Xiphi2 phi2b phi2 vdd 0 sg13g2_inv_1
Xbcal cald cal vdd 0 sg13g2_buf_1
Xical calb cald vdd 0 sg13g2_inv_1
Xbrst rstd rstout vdd 0 sg13g2_buf_1
Xirst rstb rstd vdd 0 sg13g2_inv_1
Xbfire fired fire vdd 0 sg13g2_buf_1
Xbhalf halfd half vdd 0 sg13g2_buf_1
Xihalf halfb halfd vdd 0 sg13g2_inv_1
Xbt5 trimd5 trim5 vdd 0 sg13g2_buf_1
Xbt4 trimd4 trim4 vdd 0 sg13g2_buf_1
Xbt3 trimd3 trim3 vdd 0 sg13g2_buf_1
Xbt2 trimd2 trim2 vdd 0 sg13g2_buf_1
Xbt1 trimd1 trim1 vdd 0 sg13g2_buf_1
Xit1 trimb1 trimd1 vdd 0 sg13g2_inv_1
Xbt0 trimd0 trim0 vdd 0 sg13g2_buf_1
Xit0 trimb0 trimd0 vdd 0 sg13g2_inv_1
Xcode vdd 0 trimd5 trimd4 trimd3 trimd2 seg14 seg13 seg12 seg11 seg10 seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0
+ segb14 segb13 segb12 segb11 segb10 segb9 segb8 segb7 segb6 segb5 segb4 segb3 segb2 segb1 segb0 puktrim_trim_code

* CHARGE AMPLIFIER
* Held in amplify until done, then reset (unity feedback) to read the residual.
vsp sp 0 pwl(0 0 10u {vdd/2})
vsn sn 0 pwl(0 0 10u {vdd/2})
.include charge_amp.inc
Xamp vdd 0 sp sn inp inn outp outn done charge_amp

* NEXT STAGE
XCLP outp 0 cap_cmim w=36.4u l=36.4u
XCLN outn 0 cap_cmim w=36.4u l=36.4u

.control
set wr_singlescale
set wr_vecnames

tran 20n 150u 0 100n

* CLOCK EDGES FROM PGOOD TO DONE
* Counted by the post on the controller's own clock node
wrdata calibration.dat v(clk) v(pgood) v(done)

let vod = v(outp)-v(outn)
let idac = i(vdacp)+i(vdacn)

* DAC scale over the last microsecond before the first fire, clear of the
* kickback at the fire edge
meas tran first_fire when v(fire)=0.5 rise=1
let window_start = first_fire-1.2u
let window_end = first_fire-0.2u
meas tran idac_first avg idac from=$&window_start to=$&window_end
meas tran idac_final avg idac from=140u to=150u
meas tran vod_after avg vod from=142u to=150u
meas tran vsupply_avg avg v(vdd) from=142u to=150u
meas tran done_at when v(done)=0.5 rise=1
let trim_code = (32*v(trim5)+16*v(trim4)+8*v(trim3)+4*v(trim2)+2*v(trim1)+v(trim0))/vsupply_avg
meas tran final_code find trim_code at=140u
let dac_scale_error_pct = 100*abs(idac_first/idac_final-1)
let offset_after_mv = 1000*abs(vod_after)
let first_fire_us = 1e6*first_fire
let done_us = 1e6*done_at
print dac_scale_error_pct offset_after_mv final_code first_fire_us done_us
.endc
.end
