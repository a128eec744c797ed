puktrim open-loop unity-gain frequency with 2 pF on each output
.include core_open.inc
.include fixture.inc

Xdut vdd 0 ibias vcm inp inn outp outn cmc cmc puktrim_open

* DC feedback through bench inductors, AC drive through large capacitors
lfp outp inn 1g
lfn outn inp 1g
vin srcv 0 dc 0 ac 0.5
rsrc srcv src 1k
ein srcnv 0 src 0 -1
rsrcn srcnv srcn 1k
cinp src inp 1
cinn srcn inn 1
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

* UNITY-GAIN FREQUENCY
ac dec 40 1 1g
let a = (v(outp)-v(outn))/(v(inp)-v(inn))
let adb = db(a)
meas ac a_10hz_db find adb at=10
meas ac ugf when adb=0
let ugf_mhz = ugf/1e6
print ugf_mhz
.endc
.end
