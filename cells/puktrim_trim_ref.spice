.subckt puktrim_trim_ref vdd vss ibias vcm vbp vbpc vbnc vbdac

* The unit current follows gm1, so the input-referred trim step hardly moves
* with temperature or process. A replica of the input pair, at its size,
* length and tail current, sees a fixed dV across its gates. Its current
* difference, gm1 dV, is divided by six into the DAC's 16-unit bias diode, so
* Iu = gm1 dV / 96 and the step 2 Iu / gm1 is dV / 48. dV is a copy of ibias
* through rppd.

* DELTA-V
* One current runs from a PMOS source through both halves of the resistor to
* an NMOS sink, with vcm at the middle, so vcm carries only the mismatch of
* the two copies of ibias and the gates sit at vcm +- dV/2. The sink has no
* cascode, so its drain sits near the drain of the bias's vbp pull-down, which
* sets the PMOS copy. With a cascoded sink vcm carried 100 nA at tt.
XMDP  dp   vbp  vdd vdd sg13_lv_pmos w=1u l=2u      ; unit of the bias's PMOS master, about 0.6 uA
XMDPC gp   vbpc dp  vdd sg13_lv_pmos w=4u l=2u
XRP1  gp   rp   vss rppd w=1u l=33.6u               ; dV near 21 mV, far above the replica's 0.33 mV sigma, below its tanh knee
XRP2  rp   vcm  vss rppd w=1u l=33.6u
XRN1  vcm  rn   vss rppd w=1u l=33.6u
XRN2  rn   gn   vss rppd w=1u l=33.6u
XMDN  gn   ibias vss vss sg13_lv_nmos w=4u l=8u     ; NMOS unit of the OTA

* REPLICA PAIR
XMR1  diff gp   rtail vss sg13_lv_nmos w=72u l=4u   ; the input device, so gm/I tracks at every corner
XMR2  dio  gn   rtail vss sg13_lv_nmos w=72u l=4u

* REPLICA TAIL
XMRT  rtailc ibias vss vss sg13_lv_nmos w=4u l=8u m=6 ; 3 uA, as the OTA tail
XMRTC rtail vbnc rtailc vss sg13_lv_nmos w=4u l=2u m=6 ; the OTA cascode's W/L on a quarter of its area

* LOAD MIRROR
* The low side's current is copied onto the high side, which draws the
* difference from its own diode. Every PMOS is cascoded by vbpc.
XML1  l1   dio  vdd vdd sg13_lv_pmos w=64u l=4u     ; weak inversion, 256 um^2 for 0.3 % matching
XML1C dio  vbpc l1  vdd sg13_lv_pmos w=4u l=2u
XML2  l2   dio  vdd vdd sg13_lv_pmos w=64u l=4u
XML2C diff vbpc l2  vdd sg13_lv_pmos w=4u l=2u

* DIFFERENCE MIRROR
* Six to one into the DAC's bias diode, so dV stays large against the
* replica's own offset (step sigma 4 % over ten draws at one to one) while the
* diode needs only 16 units. The difference costs no supply current, because
* it is part of the tail's.
XMDD  d1   diff vdd vdd sg13_lv_pmos w=4u l=8u m=6  ; 32 um^2 a unit for 1 % matching
XMDDC diff vbpc d1  vdd sg13_lv_pmos w=4u l=2u m=6
XMDO  d2   diff vdd vdd sg13_lv_pmos w=4u l=8u
XMDOC vbdac vbpc d2 vdd sg13_lv_pmos w=4u l=2u

.ends puktrim_trim_ref
