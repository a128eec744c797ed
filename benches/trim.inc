* The OTA with its DAC and reference in unity feedback at held codes. Both
* trim decks include this file, the whole circuit's and the drawn core's.
vdd vdd 0 {vdd}
ibias vdd ibias 1u
rbias vdd ibias 100meg
vcmsrc vcmx 0 {vdd/2}
rcm vcmx vcm 10k
cvcm vcm 0 10p

* PHASES HELD, PHI2 CLOSED
vphi1 phi1 0 0
vphi1b phi1b 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2b phi2b 0 0

Xbias vdd 0 ibias vbp vbpc vbnc puktrim_bias
Xref vdd 0 ibias vcm vbp vbpc vbnc vbdac puktrim_trim_ref
Xota vdd 0 inp inn outp outn ibias vbnc vbpc cmc foldp foldn puktrim_ota
Xcmfb vdd 0 cms vcm ibias vbnc vbpc cmc puktrim_cmfb_amp
Xsense vdd 0 outp outn cms vcm phi1 phi1b phi2 phi2b puktrim_cmfb_sense
Xdac 0 vbdac foldp foldn s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0
+ sb14 sb13 sb12 sb11 sb10 sb9 sb8 sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0 t1 t0 tb1 tb0 th thb puktrim_trim_dac
Cwcmc cmc 0 10f

* cms has no DC path with the phases held
rcp outp cms 1g noisy=0
rcn outn cms 1g noisy=0

* UNITY FEEDBACK AND LOADS
* Vod then equals the input-referred offset at the held code.
lfp outp inn 1g
lfn outn inp 1g
XCLP outp 0 cap_cmim w=36.4u l=36.4u
XCLN outn 0 cap_cmim w=36.4u l=36.4u
* The fold nodes sit about 0.15 V under vdd at every corner. Without that hint
* Newton missed the operating point at code 63 of one ss_cold draw with the
* delta-V resistors twice as wide, although a supply ramp settles there.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2} v(cms)={vdd/2}
+ v(foldp)={vdd-0.15} v(foldn)={vdd-0.15}

* CODE
* Segment k is on while the code's four upper bits exceed k.
.param upper=0 lower=0 hc=0
vs14 s14 0 {(upper>14)*vdd}
vs13 s13 0 {(upper>13)*vdd}
vs12 s12 0 {(upper>12)*vdd}
vs11 s11 0 {(upper>11)*vdd}
vs10 s10 0 {(upper>10)*vdd}
vs9 s9 0 {(upper>9)*vdd}
vs8 s8 0 {(upper>8)*vdd}
vs7 s7 0 {(upper>7)*vdd}
vs6 s6 0 {(upper>6)*vdd}
vs5 s5 0 {(upper>5)*vdd}
vs4 s4 0 {(upper>4)*vdd}
vs3 s3 0 {(upper>3)*vdd}
vs2 s2 0 {(upper>2)*vdd}
vs1 s1 0 {(upper>1)*vdd}
vs0 s0 0 {(upper>0)*vdd}
vsb14 sb14 0 {(upper<=14)*vdd}
vsb13 sb13 0 {(upper<=13)*vdd}
vsb12 sb12 0 {(upper<=12)*vdd}
vsb11 sb11 0 {(upper<=11)*vdd}
vsb10 sb10 0 {(upper<=10)*vdd}
vsb9 sb9 0 {(upper<=9)*vdd}
vsb8 sb8 0 {(upper<=8)*vdd}
vsb7 sb7 0 {(upper<=7)*vdd}
vsb6 sb6 0 {(upper<=6)*vdd}
vsb5 sb5 0 {(upper<=5)*vdd}
vsb4 sb4 0 {(upper<=4)*vdd}
vsb3 sb3 0 {(upper<=3)*vdd}
vsb2 sb2 0 {(upper<=2)*vdd}
vsb1 sb1 0 {(upper<=1)*vdd}
vsb0 sb0 0 {(upper<=0)*vdd}
vt1 t1 0 {(lower>1)*vdd}
vt0 t0 0 {(lower-2*floor(lower/2)>0)*vdd}
vtb1 tb1 0 {(lower<=1)*vdd}
vtb0 tb0 0 {(lower-2*floor(lower/2)<=0)*vdd}
vth th 0 {hc*vdd}
vthb thb 0 {(1-hc)*vdd}

.control
* Stop on a failed operating point instead of a transient fallback.
optran 1 1 1 0 10u 0

* CODES 0, 31, 32, 63 AND 32 WITH HALF
op
alterparam upper=7
alterparam lower=3
reset
op
alterparam upper=8
alterparam lower=0
reset
op
alterparam upper=15
alterparam lower=3
reset
op
alterparam upper=8
alterparam lower=0
alterparam hc=1
reset
op
let vocm0 = (op1.v(outp)+op1.v(outn))/2 - op1.v(vcm)
let vocm63 = (op4.v(outp)+op4.v(outn))/2 - op4.v(vcm)
let v0 = op1.v(outp)-op1.v(outn)
let v31 = op2.v(outp)-op2.v(outn)
let v32 = op3.v(outp)-op3.v(outn)
let v63 = op4.v(outp)-op4.v(outn)
let v32h = op5.v(outp)-op5.v(outn)
let middle = (v31+v32)/2
let low_side = abs(v0-middle)
let high_side = abs(v63-middle)
let range_mv = 1e3*(low_side+high_side-abs(low_side-high_side))/2
let step_mv = 1e3*abs(v0-v63)/63
let step_31_32_mv = 1e3*abs(v32-v31)
let half_mv = 1e3*abs(v32h-v32)
let offset_31_mv = 1e3*v31
let vocm0_mv = 1e3*vocm0
let vocm63_mv = 1e3*vocm63
print range_mv step_mv step_31_32_mv half_mv offset_31_mv vocm0_mv vocm63_mv
.endc
.end
