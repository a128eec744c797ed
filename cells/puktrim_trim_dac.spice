.subckt puktrim_trim_dac_stack top vbdac vss units=1

* One unit is six 10 um devices in series (W/L = 1/60) at 8.5 to 12 nA.
* A longer stack matches better but its gate time constant holds vbdac back
* after power-up. Eight devices left the scale 2.2 % short at the first
* decision at ff_hot, where the unit current is lowest (a run with the
* reference's vcm miswired, about 15 % low in current). Six settle, and
* 60 um^2 gives sigma(Iu)/Iu of about 1 % (0.085 LSB at the 31 to 32 step).
* A cell of N units takes m=N on each device, which gives it the area, and so
* the sigma, of N units in parallel.
XS1 top   vbdac n1    vss sg13_lv_nmos w=1u l=10u m={units}
XS2 n1    vbdac n2    vss sg13_lv_nmos w=1u l=10u m={units}
XS3 n2    vbdac n3    vss sg13_lv_nmos w=1u l=10u m={units}
XS4 n3    vbdac n4    vss sg13_lv_nmos w=1u l=10u m={units}
XS5 n4    vbdac n5    vss sg13_lv_nmos w=1u l=10u m={units}
XS6 n5    vbdac vss   vss sg13_lv_nmos w=1u l=10u m={units}
.ends puktrim_trim_dac_stack

.subckt puktrim_trim_dac vss vbdac foldp foldn trim5 trim4 trim3 trim2 trim1 trim0
+ trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 half halfb

* BINARY CELLS
* A set bit steers its cell to foldp, which lowers outp.
XC5 c5 vbdac vss puktrim_trim_dac_stack units=32
XC4 c4 vbdac vss puktrim_trim_dac_stack units=16
XC3 c3 vbdac vss puktrim_trim_dac_stack units=8
XC2 c2 vbdac vss puktrim_trim_dac_stack units=4
XC1 c1 vbdac vss puktrim_trim_dac_stack units=2
XC0 c0 vbdac vss puktrim_trim_dac_stack units=1

* HALF-LSB CELL
* Steered to foldn while half is asserted, so the search runs half a step
* below the final code and the residual ends centred on zero. Two unit
* stacks in series give half the unit current from unit devices, which
* tracks the unit where a narrower device would not.
XH1 ch    vbdac hmid puktrim_trim_dac_stack units=1
XH2 hmid  vbdac vss  puktrim_trim_dac_stack units=1

* STEERING SWITCHES
* The folded nodes sit within 0.2 V of vdd, so a gate at vdd runs these in
* triode and the off side sees about -0.9 V of VGS.
XP5 foldp trim5 c5 vss sg13_lv_nmos w=1u l=0.5u    ; L=0.5 keeps gate feedthrough small
XN5 foldn trimb5 c5 vss sg13_lv_nmos w=1u l=0.5u
XP4 foldp trim4 c4 vss sg13_lv_nmos w=1u l=0.5u
XN4 foldn trimb4 c4 vss sg13_lv_nmos w=1u l=0.5u
XP3 foldp trim3 c3 vss sg13_lv_nmos w=1u l=0.5u
XN3 foldn trimb3 c3 vss sg13_lv_nmos w=1u l=0.5u
XP2 foldp trim2 c2 vss sg13_lv_nmos w=1u l=0.5u
XN2 foldn trimb2 c2 vss sg13_lv_nmos w=1u l=0.5u
XP1 foldp trim1 c1 vss sg13_lv_nmos w=1u l=0.5u
XN1 foldn trimb1 c1 vss sg13_lv_nmos w=1u l=0.5u
XP0 foldp trim0 c0 vss sg13_lv_nmos w=1u l=0.5u
XN0 foldn trimb0 c0 vss sg13_lv_nmos w=1u l=0.5u
XPH foldp halfb ch vss sg13_lv_nmos w=1u l=0.5u
XNH foldn half ch vss sg13_lv_nmos w=1u l=0.5u

* ESTIMATED WIRE LOADS
Cw1 foldp vss 20f  ; estimated wire load, the DAC sits beside the OTA
Cw2 foldn vss 20f  ; estimated wire load
.ends puktrim_trim_dac
