.subckt puktrim_trim_dac_octet top vbdac vss

* Eight separate unit devices, so that a cell's mismatch averages over its
* units as it does on silicon.
XU1 top vbdac vss vss sg13_lv_nmos w=1.2u l=48u
XU2 top vbdac vss vss sg13_lv_nmos w=1.2u l=48u
XU3 top vbdac vss vss sg13_lv_nmos w=1.2u l=48u
XU4 top vbdac vss vss sg13_lv_nmos w=1.2u l=48u
XU5 top vbdac vss vss sg13_lv_nmos w=1.2u l=48u
XU6 top vbdac vss vss sg13_lv_nmos w=1.2u l=48u
XU7 top vbdac vss vss sg13_lv_nmos w=1.2u l=48u
XU8 top vbdac vss vss sg13_lv_nmos w=1.2u l=48u
.ends puktrim_trim_dac_octet

.subckt puktrim_trim_dac vss vbdac foldp foldn seg6 seg5 seg4 seg3 seg2 seg1 seg0
+ segb6 segb5 segb4 segb3 segb2 segb1 segb0 trim2 trim1 trim0 trimb2 trimb1 trimb0 half halfb

* The unit is one W=1.2 L=48 device at about 10 nA, in moderate inversion at
* vbdac of 0.1 to 0.25 V, where the thin oxide's gate current stays well under
* 0.1 nA and is equal in every unit. The three upper bits drive seven
* thermometer segments of eight units, so the 31 to 32 step switches 15 units
* instead of 63. At 58 um^2 a unit its sigma is 0.046 LSB at ss_cold over 30
* draws of the drawn DAC, against 0.10 for a binary array of 60 um^2 units.

* BIAS DIODE
* 48 units take the reference's 48 Iu, so vbdac is a low-impedance node
* that settles before the first decision.
XD1 vbdac vbdac vss puktrim_trim_dac_octet
XD2 vbdac vbdac vss puktrim_trim_dac_octet
XD3 vbdac vbdac vss puktrim_trim_dac_octet
XD4 vbdac vbdac vss puktrim_trim_dac_octet
XD5 vbdac vbdac vss puktrim_trim_dac_octet
XD6 vbdac vbdac vss puktrim_trim_dac_octet

* SEGMENTS
XS6 c6 vbdac vss puktrim_trim_dac_octet
XS5 c5 vbdac vss puktrim_trim_dac_octet
XS4 c4 vbdac vss puktrim_trim_dac_octet
XS3 c3 vbdac vss puktrim_trim_dac_octet
XS2 c2 vbdac vss puktrim_trim_dac_octet
XS1 c1 vbdac vss puktrim_trim_dac_octet
XS0 c0 vbdac vss puktrim_trim_dac_octet

* BINARY CELLS
XB2A cb2 vbdac vss vss sg13_lv_nmos w=1.2u l=48u
XB2B cb2 vbdac vss vss sg13_lv_nmos w=1.2u l=48u
XB2C cb2 vbdac vss vss sg13_lv_nmos w=1.2u l=48u
XB2D cb2 vbdac vss vss sg13_lv_nmos w=1.2u l=48u
XB1A cb1 vbdac vss vss sg13_lv_nmos w=1.2u l=48u
XB1B cb1 vbdac vss vss sg13_lv_nmos w=1.2u l=48u
XB0A cb0 vbdac vss vss sg13_lv_nmos w=1.2u l=48u

* HALF-LSB CELL
* A unit under a shorter device. Two units in series gave 0.45 LSB, because
* the stack's extra source and drain edges weaken it, and a 35 um upper
* device brings the cell to 0.49 to 0.51 LSB over the corners.
XHA hm vbdac vss vss sg13_lv_nmos w=1.2u l=48u
XHB ch vbdac hm vss sg13_lv_nmos w=1.2u l=35u

* STEERING SWITCHES
* A set line steers its cell to foldp, which lowers outp. The folded nodes
* sit within 0.25 V of vdd, so a gate at vdd runs these in weak triode, and
* each switch has as many W=1 fingers as its cell has units. With equal
* switches the segment's drop was tens of millivolts more than the binary
* cells', and the units' drain conductance took 3.5 % off the 31 to 32 step.
* Wider single fingers left 3 % at ss_cold through the narrow-width effect.
XP6 foldp seg6 c6 vss sg13_lv_nmos w=1u l=0.5u m=8
XN6 foldn segb6 c6 vss sg13_lv_nmos w=1u l=0.5u m=8
XP5 foldp seg5 c5 vss sg13_lv_nmos w=1u l=0.5u m=8
XN5 foldn segb5 c5 vss sg13_lv_nmos w=1u l=0.5u m=8
XP4 foldp seg4 c4 vss sg13_lv_nmos w=1u l=0.5u m=8
XN4 foldn segb4 c4 vss sg13_lv_nmos w=1u l=0.5u m=8
XP3 foldp seg3 c3 vss sg13_lv_nmos w=1u l=0.5u m=8
XN3 foldn segb3 c3 vss sg13_lv_nmos w=1u l=0.5u m=8
XP2 foldp seg2 c2 vss sg13_lv_nmos w=1u l=0.5u m=8
XN2 foldn segb2 c2 vss sg13_lv_nmos w=1u l=0.5u m=8
XP1 foldp seg1 c1 vss sg13_lv_nmos w=1u l=0.5u m=8
XN1 foldn segb1 c1 vss sg13_lv_nmos w=1u l=0.5u m=8
XP0 foldp seg0 c0 vss sg13_lv_nmos w=1u l=0.5u m=8
XN0 foldn segb0 c0 vss sg13_lv_nmos w=1u l=0.5u m=8
XPB2 foldp trim2 cb2 vss sg13_lv_nmos w=1u l=0.5u m=4
XNB2 foldn trimb2 cb2 vss sg13_lv_nmos w=1u l=0.5u m=4
XPB1 foldp trim1 cb1 vss sg13_lv_nmos w=1u l=0.5u m=2
XNB1 foldn trimb1 cb1 vss sg13_lv_nmos w=1u l=0.5u m=2
XPB0 foldp trim0 cb0 vss sg13_lv_nmos w=1u l=0.5u
XNB0 foldn trimb0 cb0 vss sg13_lv_nmos w=1u l=0.5u
XPH foldp halfb ch vss sg13_lv_nmos w=1u l=0.5u
XNH foldn half ch vss sg13_lv_nmos w=1u l=0.5u

.ends puktrim_trim_dac
