puktrim model readings and a calibration on transistors, one mismatch draw
.include ../cells/puktrim.spice
.include model_controller.inc
.include charge_amp.inc

.param vos=0

* SUPPLY, BIAS AND REFERENCE
vsupply vsrc 0 pwl(0 0 10u {vdd})
rsupply vsrc vdd 10
ibias vdd ibias pwl(0 0 10u 1u)
rbias vdd ibias 100meg
rcmtop vdd vcmdiv 20k
rcmbot vcmdiv 0 20k
XCDEC vcmdiv 0 cap_cmim w=81.6u l=81.6u
rcm vcmdiv vcm 10k

* CLOCK AND PHASES
vclk clksrc 0 pulse(0 {vdd} 11u 2n 2n 498n 1u)
rclk clksrc clk 1k
vphi1 phi1src 0 pulse(0 {vdd} 0.1u 2n 2n 3.8u 8u)
rphi1 phi1src phi1 1k
vphi2 phi2src 0 pulse(0 {vdd} 4.1u 2n 2n 3.8u 8u)
rphi2 phi2src phi2 1k

* POWER-GOOD
vpgood pgoodsrc 0 pwl(0 0 199.3u 0 199.302u {vdd})
rpgood pgoodsrc pgood 1k
vbypass bypass 0 0

* BENCH TAKE-OVER
* 0 to 12 us     preset, as the controller holds it before pgood
* 12 to 112 us   unity feedback at the codes 0, 63, 31, 30, 29, 27, 23, 15, 32 and 31 with half,
*                10 us each
* 112 to 197.7   the code that the model chose from those offsets, read in unity feedback from
*                113.5 us, amplify from 114 us: the output at 0 and then at +0.2 V for the gain and
*                the drift, then a slow ramp through the comparator
* 157.7 us       two integrations of 16 cycles, half low and then high, each read by a fire
* 197.7 us       the controller takes over, pgood at 199.3 us, residual in unity feedback after done
* 328.5 us       amplify, and a charge step of 0.2 V through Cin at 330 us
* The controller's own sequence starts 40 us (five phase periods) later than in the system bench,
* so its windows keep their place against phi1 and phi2.
vselcode selcode 0 pwl(0 {vdd} 197.7u {vdd} 197.702u 0)
vselseq selseq 0 pwl(0 {vdd} 197.7u {vdd} 197.702u 0)
vbcal bcal 0 pwl(0 {vdd} 12u {vdd} 12.002u 0 157.7u 0 157.702u {vdd})
vbrstout brstout 0 pwl(0 {vdd} 12u {vdd} 12.002u 0 157.7u 0 157.702u {vdd} 161u {vdd} 161.002u 0
+ 178u 0 178.002u {vdd} 179u {vdd} 179.002u 0)
vbdone bdone 0 pwl(0 0 12u 0 12.002u {vdd} 114u {vdd} 114.002u 0)
vbhalf bhalf 0 pwl(0 0 102u 0 102.002u {vdd} 112u {vdd} 112.002u 0 178u 0 178.002u {vdd})
vbt5 bslot5 0 pwl(0 0 22u 0 22.002u {vdd} 32u {vdd} 32.002u 0 92u 0 92.002u {vdd} 102u {vdd}
+ 102.002u 0)
vbt4 bslot4 0 pwl(0 {vdd} 12u {vdd} 12.002u 0 22u 0 22.002u {vdd} 82u {vdd} 82.002u 0
+ 102u 0 102.002u {vdd} 112u {vdd} 112.002u 0)
vbt3 bslot3 0 pwl(0 {vdd} 12u {vdd} 12.002u 0 22u 0 22.002u {vdd} 72u {vdd} 72.002u 0
+ 82u 0 82.002u {vdd} 92u {vdd} 92.002u 0 102u 0 102.002u {vdd} 112u {vdd} 112.002u 0)
vbt2 bslot2 0 pwl(0 {vdd} 12u {vdd} 12.002u 0 22u 0 22.002u {vdd} 62u {vdd} 62.002u 0
+ 72u 0 72.002u {vdd} 92u {vdd} 92.002u 0 102u 0 102.002u {vdd} 112u {vdd} 112.002u 0)
vbt1 bslot1 0 pwl(0 {vdd} 12u {vdd} 12.002u 0 22u 0 22.002u {vdd} 52u {vdd} 52.002u 0
+ 62u 0 62.002u {vdd} 92u {vdd} 92.002u 0 102u 0 102.002u {vdd} 112u {vdd} 112.002u 0)
vbt0 bslot0 0 pwl(0 {vdd} 12u {vdd} 12.002u 0 22u 0 22.002u {vdd} 42u {vdd} 42.002u 0
+ 52u 0 52.002u {vdd} 92u {vdd} 92.002u 0 102u 0 102.002u {vdd} 112u {vdd} 112.002u 0)

* Chosen code, added to the held codes, which are all low after 112 us. The control section
* sets these sources when it pauses the transient at 112 us.
vchoose5 btrim5 bslot5 dc 0
vchoose4 btrim4 bslot4 dc 0
vchoose3 btrim3 bslot3 dc 0
vchoose2 btrim2 bslot2 dc 0
vchoose1 btrim1 bslot1 dc 0
vchoose0 btrim0 bslot0 dc 0

* Comparator fires: 20 on the ramp, then one after each integration. The two sources never
* pulse together, so their sum is their OR.
vbfireramp bfiremid 0 pulse(0 {vdd} 137.5u 2n 2n 498n 1u 20)
vbfireint bfire bfiremid pwl(0 0 177u 0 177.002u {vdd} 178u {vdd} 178.002u 0
+ 195u 0 195.002u {vdd} 196u {vdd} 196.002u 0)

* CONTROLLER
Xctl vdd 0 clk pgood bypass cmp selcode selseq bcal brstout bfire bhalf
+ btrim5 btrim4 btrim3 btrim2 btrim1 btrim0 bdone
+ cal rstout fire half trim5 trim4 trim3 trim2 trim1 trim0 done model_controller

* DEVICE UNDER TEST
* puktrim_offset is the top cell with a source of vos in series with the OTA's inp gate, inside
* the calibration switch. puktrim/model_bench.py derives it from cells/puktrim.spice.
Xdut vdd 0 ibias vcm inp inn outp outn phi1 phi2 cal rstout fire half
+ trim5 trim4 trim3 trim2 trim1 trim0 cmp puktrim_offset

* CHARGE AMPLIFIER
* A step of the output from 0 to +0.2 V at 115 us, held for 20 us, for the gain and the drift of
* the input nodes, then a ramp of the output from -20 to +20 mV, and after the calibration a step
* of +0.1 V on sp and -0.1 V on sn, as in the system bench.
vsp spsrc 0 pwl(0 {vdd/2} 115u {vdd/2} 115.002u {vdd/2+0.1} 135u {vdd/2+0.1}
+ 135.002u {vdd/2-0.01} 137u {vdd/2-0.01} 157u {vdd/2+0.01}
+ 157.5u {vdd/2} 330u {vdd/2} 330.002u {vdd/2+0.1})
rsp spsrc sp 1k
vsn snsrc 0 pwl(0 {vdd/2} 115u {vdd/2} 115.002u {vdd/2-0.1} 135u {vdd/2-0.1}
+ 135.002u {vdd/2+0.01} 137u {vdd/2+0.01} 157u {vdd/2-0.01}
+ 157.5u {vdd/2} 330u {vdd/2} 330.002u {vdd/2-0.1})
rsn snsrc sn 1k
Xamp vdd 0 sp sn inp inn outp outn rst charge_amp
venable enablesrc 0 pwl(0 {vdd} 328.5u {vdd} 328.502u 0)
renable enablesrc enable 1k
Xrstand rst enable done vdd 0 sg13g2_and2_1

* NEXT STAGE
XCLP outp 0 cap_cmim w=36.4u l=36.4u
XCLN outn 0 cap_cmim w=36.4u l=36.4u

.control
set wr_singlescale
set wr_vecnames

* CODE CHOICE
* The transient pauses just after the last held-code slot, the model's own selection writes the
* code nearest balance from the offsets read so far, and alter puts it on the vchoose sources
* before the same transient resumes. d_cosim survives stop and resume, while a reset or a second
* transient would lose it.
stop when time > 111.96u
tran 20n 346u 0 100n
set transient = $curplot
let vod = v(outp)-v(outn)
wrdata model_slots.dat vod v(vsrc)
shell python3 -m puktrim.model_bench --choose model_slots.dat model_choice.raw
load model_choice.raw
alter vchoose5 dc = $&bit5
alter vchoose4 dc = $&bit4
alter vchoose3 dc = $&bit3
alter vchoose2 dc = $&bit2
alter vchoose1 dc = $&bit1
alter vchoose0 dc = $&bit0
setplot $transient
delete all
resume

let vod = v(outp)-v(outn)
let vid = v(inp)-v(inn)
wrdata model.dat vod vid v(vsrc) v(cmp) v(fire) v(rstout) v(half) v(done)
+ v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

* OPEN-LOOP CORE
* d_cosim does not survive a second analysis of this circuit, so the noise, the input capacitance,
* the transconductance and the slew current are read on the open-loop core in two more circuits of
* the same session, written beside this deck. The slew circuit runs first, because its fully
* switched pair can need ngspice's transient operating point, which the noise circuit turns off.
source model_slew.sp
source model_noise.sp
.endc
.end
