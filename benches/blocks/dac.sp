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
Xdac 0 vbdac fp fn s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0
+ sb14 sb13 sb12 sb11 sb10 sb9 sb8 sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0 t1 t0 tb1 tb0 th thb puktrim_trim_dac

* CODE
* Code 31 is seven segments and both binary cells, code 32 eight segments.
.param u=0 c1=1 c0=1 ch=0
vs0 s0 0 {vdd}
vsb0 sb0 0 0
vs1 s1 0 {vdd}
vsb1 sb1 0 0
vs2 s2 0 {vdd}
vsb2 sb2 0 0
vs3 s3 0 {vdd}
vsb3 sb3 0 0
vs4 s4 0 {vdd}
vsb4 sb4 0 0
vs5 s5 0 {vdd}
vsb5 sb5 0 0
vs6 s6 0 {vdd}
vsb6 sb6 0 0
vs7 s7 0 {u*vdd}
vsb7 sb7 0 {(1-u)*vdd}
vs8 s8 0 0
vsb8 sb8 0 {vdd}
vs9 s9 0 0
vsb9 sb9 0 {vdd}
vs10 s10 0 0
vsb10 sb10 0 {vdd}
vs11 s11 0 0
vsb11 sb11 0 {vdd}
vs12 s12 0 0
vsb12 sb12 0 {vdd}
vs13 s13 0 0
vsb13 sb13 0 {vdd}
vs14 s14 0 0
vsb14 sb14 0 {vdd}
vt1 t1 0 {c1*vdd}
vt0 t0 0 {c0*vdd}
vtb1 tb1 0 {(1-c1)*vdd}
vtb0 tb0 0 {(1-c0)*vdd}
vth th 0 {ch*vdd}
vthb thb 0 {(1-ch)*vdd}

.control
op
alterparam u=1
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
