puktrim input noise density, a .noise estimate with the phases held
.include core_open.inc
.include fixture.inc

Xdut vdd 0 ibias vcm inp inn outp outn cmc cmc puktrim_open

* DC feedback through bench inductors, the input source on inp alone. The
* source resistance is noiseless, so the figure is the OTA's own.
lfp outp inn 1g
lfn outn inp 1g
vin srcv 0 dc 0 ac 1
rsrc srcv src 1k noisy=0
cinp src inp 1
cinn 0 inn 1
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

* NOISE AT 10 KHZ
noise v(outp,outn) vin lin 1 10k 10k
setplot noise1
let vn_10k_nv = inoise_spectrum*1e9
print vn_10k_nv
echo "vn_10k_nv is a .noise estimate with the phases held; ngspice has no periodic noise analysis"
.endc
.end
