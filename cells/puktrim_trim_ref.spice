.subckt puktrim_trim_ref vdd vss ibias vcm vbpc vbnc vbdac

* The unit current follows gm1, so the input-referred trim step hardly moves
* with temperature or process. A replica of the input pair, at its size,
* length and tail current, sees a fixed dV across its gates. Its current
* difference, about gm1 dV, is doubled onto 160 DAC unit stacks, so the step
* is near 2 dV / 80. dV is a copy of ibias through rppd, whose sheet corner
* (+-10 %) sets the spread of the step.

* DELTA-V
* The replica's gates sit at vcm, as the input pair's do. The sink pulls its
* copy of ibias from vcm through the resistor, and a PMOS mirror of a second
* unit returns the same current to vcm, so vcm carries only their mismatch.
XRD   vcm  gn   vss rppd w=1u l=154u                ; 20 mV, far above the replica's 0.23 mV sigma, well below its tanh knee
XMRSC gn   vbnc rs  vss sg13_lv_nmos w=16u l=8u     ; cascode unit of the OTA
XMRS  rs   ibias vss vss sg13_lv_nmos w=4u l=8u     ; 0.5 uA, NMOS unit of the OTA
XMRRC rr   vbnc rrs vss sg13_lv_nmos w=16u l=8u
XMRR  rrs  ibias vss vss sg13_lv_nmos w=4u l=8u     ; second unit, for the return
XMRP  rp   rr   vdd vdd sg13_lv_pmos w=4u l=8u
XMRPC rr   vbpc rp  vdd sg13_lv_pmos w=4u l=2u
XMRQ  rq   rr   vdd vdd sg13_lv_pmos w=4u l=8u
XMRQC vcm  vbpc rq  vdd sg13_lv_pmos w=4u l=2u

* REPLICA PAIR
XMR1  diff vcm  rtail vss sg13_lv_nmos w=72u l=4u   ; the input device, so gm/I tracks at every corner
XMR2  dio  gn   rtail vss sg13_lv_nmos w=72u l=4u

* REPLICA TAIL
XMRT  rtailc ibias vss vss sg13_lv_nmos w=4u l=8u m=6 ; 3 uA, as the OTA tail
XMRTC rtail vbnc rtailc vss sg13_lv_nmos w=16u l=8u m=6

* LOAD MIRROR
* The low side's current is copied onto the high side, which draws the
* difference from its own diode. Every PMOS is cascoded by vbpc.
XML1  l1   dio  vdd vdd sg13_lv_pmos w=64u l=4u     ; weak inversion, 256 um^2 for 0.3 % matching
XML1C dio  vbpc l1  vdd sg13_lv_pmos w=4u l=2u
XML2  l2   dio  vdd vdd sg13_lv_pmos w=64u l=4u
XML2C diff vbpc l2  vdd sg13_lv_pmos w=4u l=2u

* DIFFERENCE MIRROR
* The narrow diode holds diff about 0.1 V below dio. The replica's drain
* conductance then takes a share of the difference that grows with
* temperature, which offsets part of the resistor's 170 ppm/K and of the
* fading tanh compression (step +3.2 % from -20 to 85 C at tt, against
* +5.0 % with the drains within 20 mV). The output doubles the difference,
* because twice the current into twice the stacks settles vbdac before the
* first decision.
XMDD  d1   diff vdd vdd sg13_lv_pmos w=3u l=8u
XMDDC diff vbpc d1  vdd sg13_lv_pmos w=4u l=2u
XMDO  d2   diff vdd vdd sg13_lv_pmos w=3u l=8u m=2
XMDOC vbdac vbpc d2 vdd sg13_lv_pmos w=4u l=2u m=2

* REPLICA STACK
* 160 unit stacks in parallel, of the units' own device, so each DAC unit
* carries 1/80 of the difference.
XMS1 vbdac vbdac s1    vss sg13_lv_nmos w=1u l=10u m=160
XMS2 s1    vbdac s2    vss sg13_lv_nmos w=1u l=10u m=160
XMS3 s2    vbdac s3    vss sg13_lv_nmos w=1u l=10u m=160
XMS4 s3    vbdac s4    vss sg13_lv_nmos w=1u l=10u m=160
XMS5 s4    vbdac s5    vss sg13_lv_nmos w=1u l=10u m=160
XMS6 s5    vbdac vss   vss sg13_lv_nmos w=1u l=10u m=160

* ESTIMATED WIRE LOADS
Cw1 vbdac vss 10f   ; estimated wire load, runs under the DAC array
Cw2 gn vss 5f       ; estimated wire load
Cw3 diff vss 5f     ; estimated wire load
Cw4 dio vss 5f      ; estimated wire load
.ends puktrim_trim_ref
