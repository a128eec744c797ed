OTA core with bias and CMFB, open loop, phases held
vdd vdd 0 {vdd}
ibias vdd ibias 1u
rbias vdd ibias 1g
vcmsrc vcmx 0 {vdd/2}
rcm vcmx vcm 10k
cvcm vcm 0 10p
vphi1 phi1 0 0
vphi1b phi1b 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2b phi2b 0 0

Xbias vdd 0 ibias vbp vbpc vbnc puktrim_bias
Xref vdd 0 ibias vcm vbp vbpc vbnc vbdac puktrim_trim_ref
Xota vdd 0 inp inn outp outn ibias vbnc vbpc cmc foldp foldn puktrim_ota
Xcmfb vdd 0 cms vcm ibias vbnc vbpc cmc puktrim_cmfb_amp
Xsense vdd 0 outp outn cms vcm phi1 phi1b phi2 phi2b puktrim_cmfb_sense
* Mid-scale, trim = 011111 with half low
Xdac 0 vbdac foldp foldn 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 vdd vdd 0 0 0 vdd puktrim_trim_dac

* cms has no DC path with the phases held
rcp outp cms 1g noisy=0
rcn outn cms 1g noisy=0
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2} v(cms)={vdd/2}

* loads
XCLP outp 0 cap_cmim w=36.4u l=36.4u
XCLN outn 0 cap_cmim w=36.4u l=36.4u

* DC feedback through bench inductors, AC drive through large capacitors
lfp outp inn 1g
lfn outn inp 1g
vin src 0 dc 0 ac 1
ein srcn 0 src 0 -1
cinp src inp 1
cinn srcn inn 1

.control
op
let vod = v(outp)-v(outn)
let vocm = (v(outp)+v(outn))/2
let vsd_src = v(vdd)-v(foldp)
let vsd_casp = v(foldp)-v(outp)
let vds_casn = v(outp)-v(xota.snkp)
let vds_snk = v(xota.snkp)
let vtail = v(xota.tail)
let vcmc = v(cmc)
let vmir = v(xcmfb.mir)
let vetail = v(xcmfb.etail)
let vbn=v(ibias)
let vbnc_=v(vbnc)
let vbp_=v(vbp)
let vbpc_=v(vbpc)
let vbdac_=v(vbdac)
let idd = -i(vdd)
let icm = vocm - v(vcm)
let vtailc=v(xota.tailc)
let vnm=v(xbias.nm)
let vqf=v(xcmfb.qf)
let vsd_q3=v(vdd)-v(xcmfb.mir)
let vsd_q4=v(vdd)-v(cmc)
print vsd_q3 vsd_q4
print vtailc vnm vqf
print vod vocm icm vsd_src vsd_casp vds_casn vds_snk vtail vcmc vmir vetail vbn vbnc_ vbp_ vbpc_ vbdac_ idd
ac dec 20 1 1g
let a = (v(outp)-v(outn))/(v(inp)-v(inn))
let adb = db(a)
let aph = 180/pi*cph(a)
meas ac a0_db find adb at=10
meas ac ugf when adb=0
meas ac ph_ugf find aph when adb=0
.endc
.end
