puktrim charge amplifier across the whole 0.8 Vpp differential swing
.include ../cells/puktrim.spice
.include fixture.inc
.include code.inc
.include charge_amp.inc
Xamp vdd 0 sp sn inp inn outp outn rst charge_amp

* PHASES
* phi1 starts closed, so the Cr plates have a DC path at the operating point.
vphi1 phi1src 0 pulse({vdd} 0 3.9u 2n 2n 4.096u 8u)
rphi1 phi1src phi1 1k
vphi2 phi2src 0 pulse(0 {vdd} 4.0u 2n 2n 3.8u 8u)
rphi2 phi2src phi2 1k

* PRESET, RESET, THEN A STEP TO +0.4 V AND ONE TO -0.4 V DIFFERENTIAL
vcal calsrc 0 pwl(0 {vdd} 4u {vdd} 4.002u 0)
rcal calsrc cal 1k
vrstout rstoutsrc 0 pwl(0 {vdd} 4u {vdd} 4.002u 0)
rrstout rstoutsrc rstout 1k
vrst rstsrc 0 pwl(0 {vdd} 20u {vdd} 20.002u 0)
rrst rstsrc rst 1k
vsp spsrc 0 pwl(0 {vdd/2} 24u {vdd/2} 24.002u {vdd/2+0.2} 56u {vdd/2+0.2} 56.002u {vdd/2-0.2})
rsp spsrc sp 1k
vsn snsrc 0 pwl(0 {vdd/2} 24u {vdd/2} 24.002u {vdd/2-0.2} 56u {vdd/2-0.2} 56.002u {vdd/2+0.2})
rsn snsrc sn 1k

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2} v(xdut.cms)={vdd/2}
Xdut vdd 0 ibias vcm inp inn outp outn phi1 phi2 cal rstout fire half
+ trim5 trim4 trim3 trim2 trim1 trim0 cmp puktrim

.control
tran 20n 88u 0 100n
let vod = v(outp)-v(outn)
meas tran vod_reset avg vod from=21u to=23.9u
meas tran vod_top avg vod from=48u to=55.9u
meas tran vod_bottom avg vod from=80u to=87.9u
meas tran vod_top_4us find vod at=28u
meas tran vod_bottom_4us find vod at=60u
meas tran outp_top avg v(outp) from=48u to=55.9u
meas tran outn_top avg v(outn) from=48u to=55.9u
let error_up_pct = 100*abs((vod_top-vod_reset)/0.4-1)
let error_down_pct = 100*abs((vod_bottom-vod_top)/(-0.8)-1)
let step_error_pct = max(error_up_pct, error_down_pct)
let settle_up_pct = 100*abs((vod_top_4us-vod_top)/0.4)
let settle_down_pct = 100*abs((vod_bottom_4us-vod_bottom)/0.8)
print error_up_pct error_down_pct step_error_pct settle_up_pct settle_down_pct
.endc
.end
