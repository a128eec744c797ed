puktrim loop stability, DM at unity feedback and CM broken at cmc
.include core_open.inc
.include fixture.inc

* Each output drives its opposite input through a DM probe pair, and the CM
* loop runs from the CMFB amplifier (cmca) to the OTA sources (cmcb) through
* its own probe. Each loop is measured by Tian's two injections, with the
* other loop's probes at zero.
Xdut vdd 0 ibias vcm inp inn outp outn cmca cmcb puktrim_open
vprobe_p inn outp dc 0 ac 0
vprobe_n inp outn dc 0 ac 0
iprobe_p 0 inn dc 0 ac 0
iprobe_n 0 inp dc 0 ac 0
vprobe_cm cmcb cmca dc 0 ac 0
iprobe_cm 0 cmcb dc 0 ac 0
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2}

.control
set wr_singlescale
set wr_vecnames

* Stop on a failed operating point. ngspice would otherwise fall back to a
* transient one, which need not be a DC solution.
optran 1 1 1 0 10u 0

* OPERATING POINT
op
let vocm_error = (v(outp)+v(outn))/2 - v(vcm)
let vod = v(outp) - v(outn)
wrdata op.dat vocm_error vod

* DM LOOP
alter vprobe_p acmag = 0.5
alter vprobe_n acmag = 0.5
alter vprobe_n acphase = 180
ac dec 20 10 1g
alter vprobe_p acmag = 0
alter vprobe_n acmag = 0
alter iprobe_p acmag = 0.5
alter iprobe_n acmag = 0.5
alter iprobe_n acphase = 180
ac dec 20 10 1g
let vb_vinj = ac1.v(inn) - ac1.v(inp)
let iprobe_vinj = ac1.i(vprobe_p) - ac1.i(vprobe_n)
let vb_iinj = v(inn) - v(inp)
let iprobe_iinj = i(vprobe_p) - i(vprobe_n)
wrdata stability_dm.dat vb_vinj iprobe_vinj vb_iinj iprobe_iinj

* CM LOOP
alter iprobe_p acmag = 0
alter iprobe_n acmag = 0
alter vprobe_cm acmag = 1
ac dec 20 10 1g
alter vprobe_cm acmag = 0
alter iprobe_cm acmag = 1
ac dec 20 10 1g
let vb_vinj = ac3.v(cmcb)
let iprobe_vinj = ac3.i(vprobe_cm)
let vb_iinj = v(cmcb)
let iprobe_iinj = i(vprobe_cm)
wrdata stability_cm.dat vb_vinj iprobe_vinj vb_iinj iprobe_iinj
.endc
.end
