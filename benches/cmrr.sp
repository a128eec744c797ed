puktrim DC common-mode rejection, phases held
.include core_open.inc
.include fixture.inc

Xdut vdd 0 ibias vcm inp inn outp outn cmc cmc puktrim_open

* DC feedback through bench inductors, AC drive through large capacitors.
* The first run drives the inputs apart, the second together.
lfp outp inn 1g
lfn outn inp 1g
vinp srcpv 0 dc 0 ac 0.5
rsrcp srcpv srcp 1k
vinn srcnv 0 dc 0 ac 0.5 180
rsrcn srcnv srcn 1k
cinp srcp inp 1
cinn srcn inn 1
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2}
* One mismatch draw at ss_cold (sample 4) does not reach its operating point
* within the default iteration limits.
.options itl1=1000 itl2=1000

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

* DM, THEN CM
ac lin 1 10 10
let adm = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
alter vinn acphase = 0
ac lin 1 10 10
let acm = mag((v(outp)-v(outn))/((v(inp)+v(inn))/2))
let cmrr_db = db(ac1.adm/acm)
print cmrr_db
.endc
.end
