trim DAC alone, currents into held folded nodes at codes 31 and 32
vdd vdd 0 {vdd}
ibias vdd ibias 1u
rbias vdd ibias 100meg
vcmsrc vcmx 0 {vdd/2}
rcm vcmx vcm 10k
Xbias vdd 0 ibias vbp vbpc vbnc puktrim_bias
Xref vdd 0 ibias vcm vbp vbpc vbnc vbdac puktrim_trim_ref

* Folded nodes held 0.25 V below the supply, with ammeters
vfp vdd fp {0.25}
vfn vdd fn {0.25}
Xdac 0 vbdac fp fn s6 s5 s4 s3 s2 s1 s0 sb6 sb5 sb4 sb3 sb2 sb1 sb0
+ t2 t1 t0 tb2 tb1 tb0 th thb puktrim_trim_dac

* CODE
* Code 31 is three segments and the three binary cells, code 32 four segments.
.param u=0 c2=1 c1=1 c0=1 ch=0
vs6 s6 0 0
vs5 s5 0 0
vs4 s4 0 0
vs3 s3 0 {u*vdd}
vs2 s2 0 {vdd}
vs1 s1 0 {vdd}
vs0 s0 0 {vdd}
vsb6 sb6 0 {vdd}
vsb5 sb5 0 {vdd}
vsb4 sb4 0 {vdd}
vsb3 sb3 0 {(1-u)*vdd}
vsb2 sb2 0 0
vsb1 sb1 0 0
vsb0 sb0 0 0
vt2 t2 0 {c2*vdd}
vt1 t1 0 {c1*vdd}
vt0 t0 0 {c0*vdd}
vtb2 tb2 0 {(1-c2)*vdd}
vtb1 tb1 0 {(1-c1)*vdd}
vtb0 tb0 0 {(1-c0)*vdd}
vth th 0 {ch*vdd}
vthb thb 0 {(1-ch)*vdd}

.control
op
alterparam u=1
alterparam c2=0
alterparam c1=0
alterparam c0=0
reset
op
alterparam ch=1
reset
op
let d31 = op1.i(vfp)-op1.i(vfn)
let total = op1.i(vfp)+op1.i(vfn)
let d32 = op2.i(vfp)-op2.i(vfn)
let d32h = op3.i(vfp)-op3.i(vfn)
let iu_na = 1e9*total/63.5
let step_31_32_lsb = (d32-d31)/(2*total/63.5)
let half_lsb = (d32-d32h)/(2*total/63.5)
print iu_na step_31_32_lsb half_lsb
.endc
.end
