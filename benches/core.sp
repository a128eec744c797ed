puktrim drawn core, open-loop DC gain and CM loop phase margin
.include ../cells/puktrim_bias.spice
.include ../cells/puktrim_cmfb_sense.spice
.include ../cells/puktrim_switch.spice
.include ../cells/puktrim_comparator.spice
.include core_open.inc
.include fixture.inc

* GAIN
* DC feedback through bench inductors, AC drive through large capacitors.
* The fixture loads outp and outn.
Xgain vdd 0 ibias vcm inp inn outp outn cmc cmc puktrim_open
lfp outp inn 1g
lfn outn inp 1g
vin src 0 dc 0 ac 0
ein srcn 0 src 0 -1
cinp src inp 1
cinn srcn inn 1

* LOOPS
* A second copy with its own bias, loads and probes. Each output drives the
* opposite input through a DM probe pair, and the CM loop is broken at cmc.
ibiasl vdd ibiasl 1u
rbiasl vdd ibiasl 100meg
Xloop vdd 0 ibiasl vcm linp linn loutp loutn cmca cmcb puktrim_open
XCLPL loutp 0 cap_cmim w=36.4u l=36.4u
XCLNL loutn 0 cap_cmim w=36.4u l=36.4u
vprobe_p linn loutp dc 0 ac 0
vprobe_n linp loutn dc 0 ac 0
iprobe_p 0 linn dc 0 ac 0
iprobe_n 0 linp dc 0 ac 0
vprobe_cm cmcb cmca dc 0 ac 0
iprobe_cm 0 cmcb dc 0 ac 0

* Two copies of the circuit with the drawn trim need more operating-point
* iterations at ss_cold than the default 100.
.options itl1=1000 itl2=1000
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2}
.nodeset v(loutp)={vdd/2} v(loutn)={vdd/2} v(linp)={vdd/2} v(linn)={vdd/2}

.control
set wr_singlescale
set wr_vecnames

* Stop on a failed operating point. ngspice would otherwise fall back to a
* transient one, which need not be a DC solution.
optran 1 1 1 0 10u 0

* OPERATING POINT
* Both copies, the loop copy under the prefix loop_
op
let vocm_error = (v(outp)+v(outn))/2 - v(vcm)
let vod = v(outp) - v(outn)
let loop_vocm_error = (v(loutp)+v(loutn))/2 - v(vcm)
let loop_vod = v(loutp) - v(loutn)
wrdata op.dat vocm_error vod loop_vocm_error loop_vod

* GAIN AT 10 HZ
alter vin acmag = 1
ac lin 1 10 10
let gain_db = db((v(outp)-v(outn))/(v(inp)-v(inn)))
print gain_db
alter vin acmag = 0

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
let vb_vinj = ac2.v(linn) - ac2.v(linp)
let iprobe_vinj = ac2.i(vprobe_p) - ac2.i(vprobe_n)
let vb_iinj = v(linn) - v(linp)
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
let vb_vinj = ac4.v(cmcb)
let iprobe_vinj = ac4.i(vprobe_cm)
let vb_iinj = v(cmcb)
let iprobe_iinj = i(vprobe_cm)
wrdata stability_cm.dat vb_vinj iprobe_vinj vb_iinj iprobe_iinj
.endc
.end
