puktrim whole circuit: power-up, bypass, calibration and a charge step
.include ../cells/puktrim.spice
.include controller.inc

* SUPPLY, BIAS AND REFERENCE
* The supply ramps in 10 us. The IP's own current runs through vmeas, and
* ibias is drawn from the same rail, so both count as supply power.
vsupply vsrc 0 pwl(0 0 10u {vdd})
rsupply vsrc vdd 10
vmeas vdd vddip 0
vmeasb vdd biasfeed 0
ibias biasfeed ibias pwl(0 0 10u 1u)
rbias biasfeed ibias 100meg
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

* POWER-GOOD AND BYPASS
* pgood rises with bypass high to read the raw offset, then bypass falls and
* the controller calibrates.
vpgood pgoodsrc 0 pwl(0 0 12.3u 0 12.302u {vdd})
rpgood pgoodsrc pgood 1k
vbypass bypasssrc 0 pwl(0 0 10u {vdd} 32.3u {vdd} 32.302u 0)
rbypass bypasssrc bypass 1k

* CONTROLLER
Xctl vdd 0 clk pgood bypass cmp cal rstout fire half trim5 trim4 trim3 trim2 trim1 trim0 done cal_controller

* DEVICE UNDER TEST
Xdut vddip 0 ibias vcm inp inn outp outn phi1 phi2 cal rstout fire half
+ trim5 trim4 trim3 trim2 trim1 trim0 cmp puktrim

* CHARGE AMPLIFIER
* The reset closes only while the bench enables it and done is high, so it
* stays open for the whole calibration.
vsp spsrc 0 pwl(0 0 10u {vdd/2} 162u {vdd/2} 162.002u {vdd/2+0.1})
rsp spsrc sp 1k
vsn snsrc 0 pwl(0 0 10u {vdd/2} 162u {vdd/2} 162.002u {vdd/2-0.1})
rsn snsrc sn 1k
.include charge_amp.inc
Xamp vdd 0 sp sn inp inn outp outn rst charge_amp
venable ensrc 0 pwl(0 0 10u {vdd} 160.5u {vdd} 160.502u 0)
renable ensrc enable 1k
Xrstand rst enable done vdd 0 sg13g2_and2_1

* NEXT STAGE
XCLP outp 0 cap_cmim w=36.4u l=36.4u
XCLN outn 0 cap_cmim w=36.4u l=36.4u

.control
set wr_singlescale
set wr_vecnames
tran 20n 180u 0 100n
let vod = v(outp)-v(outn)
meas tran vod_before avg vod from=24u to=32u
meas tran vod_after avg vod from=152u to=160u
meas tran vod_hold avg vod from=161u to=161.9u
meas tran vod_step avg vod from=170u to=178u
meas tran idd avg i(vmeas) from=152u to=160u
meas tran vsupply_avg avg v(vdd) from=152u to=160u
meas tran ibias_avg avg i(vmeasb) from=152u to=160u
let offset_before_mv = 1000*abs(vod_before)
let offset_after_mv = 1000*abs(vod_after)
let power_uw = 1e6*vsupply_avg*(idd+ibias_avg)
let charge_error_pct = 100*abs((vod_step-vod_hold)/0.2-1)
let trim_code = (32*v(trim5)+16*v(trim4)+8*v(trim3)+4*v(trim2)+2*v(trim1)+v(trim0))/vsupply_avg
meas tran final_code find trim_code at=150u
print offset_before_mv offset_after_mv power_uw charge_error_pct
let request = v(bypass)
let reset = v(rst)
wrdata system.dat v(clk) request v(done) reset v(outp) v(outn) v(fire) v(rstout) trim_code
.endc
.end
