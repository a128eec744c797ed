.subckt puktrim_trim_dac_quad top vbdac vss

* Four separate unit devices, so that a cell's mismatch averages over its
* units as it does on silicon.
XU1 top vbdac vss vss sg13_lv_nmos w=0.4u l=40u
XU2 top vbdac vss vss sg13_lv_nmos w=0.4u l=40u
XU3 top vbdac vss vss sg13_lv_nmos w=0.4u l=40u
XU4 top vbdac vss vss sg13_lv_nmos w=0.4u l=40u
.ends puktrim_trim_dac_quad

.subckt puktrim_trim_dac vss vbdac foldp foldn seg14 seg13 seg12 seg11 seg10 seg9 seg8
+ seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0 segb14 segb13 segb12 segb11 segb10 segb9 segb8
+ segb7 segb6 segb5 segb4 segb3 segb2 segb1 segb0 trim1 trim0 trimb1 trimb0 half halfb

* The unit is one W=0.4 L=40 device at about 10 nA with vbdac near 0.2 V. At
* W/L = 0.01 it sits higher in moderate inversion than a wider unit of the
* same area, and its current matches better (0.052 against 0.078 LSB of
* 31 to 32 sigma for W=0.6 L=20 at ss_cold). The four upper bits drive
* fifteen thermometer segments of four units, so the 31 to 32 step switches
* 7 units.

* BIAS DIODE
* 16 units take the reference's 16 Iu. At 16 um^2 a unit the whole array
* holds under a fifth of the former gate area, so this diode settles vbdac
* faster than the former 48-unit one.
XD3 vbdac vbdac vss puktrim_trim_dac_quad
XD2 vbdac vbdac vss puktrim_trim_dac_quad
XD1 vbdac vbdac vss puktrim_trim_dac_quad
XD0 vbdac vbdac vss puktrim_trim_dac_quad

* SEGMENTS
XS14 c14 vbdac vss puktrim_trim_dac_quad
XS13 c13 vbdac vss puktrim_trim_dac_quad
XS12 c12 vbdac vss puktrim_trim_dac_quad
XS11 c11 vbdac vss puktrim_trim_dac_quad
XS10 c10 vbdac vss puktrim_trim_dac_quad
XS9  c9  vbdac vss puktrim_trim_dac_quad
XS8  c8  vbdac vss puktrim_trim_dac_quad
XS7  c7  vbdac vss puktrim_trim_dac_quad
XS6  c6  vbdac vss puktrim_trim_dac_quad
XS5  c5  vbdac vss puktrim_trim_dac_quad
XS4  c4  vbdac vss puktrim_trim_dac_quad
XS3  c3  vbdac vss puktrim_trim_dac_quad
XS2  c2  vbdac vss puktrim_trim_dac_quad
XS1  c1  vbdac vss puktrim_trim_dac_quad
XS0  c0  vbdac vss puktrim_trim_dac_quad

* BINARY CELLS
XB1A cb1 vbdac vss vss sg13_lv_nmos w=0.4u l=40u
XB1B cb1 vbdac vss vss sg13_lv_nmos w=0.4u l=40u
XB0A cb0 vbdac vss vss sg13_lv_nmos w=0.4u l=40u

* HALF-LSB CELL
* A unit under a shorter device, whose 35 um brings the cell to 0.50 LSB
* within 0.01 over the corners.
XHA hm vbdac vss vss sg13_lv_nmos w=0.4u l=40u
XHB ch vbdac hm vss sg13_lv_nmos w=0.4u l=35u

* STEERING SWITCHES
* A set line steers its cell to foldp, which lowers outp. The folded nodes
* sit within 0.25 V of vdd, so a gate at vdd runs these in weak triode, and
* each switch has as many W=1 fingers as its cell has units, so that every
* unit's drain sits at the same drop.
XP14 foldp seg14 c14 vss sg13_lv_nmos w=1u l=0.5u m=4
XN14 foldn segb14 c14 vss sg13_lv_nmos w=1u l=0.5u m=4
XP13 foldp seg13 c13 vss sg13_lv_nmos w=1u l=0.5u m=4
XN13 foldn segb13 c13 vss sg13_lv_nmos w=1u l=0.5u m=4
XP12 foldp seg12 c12 vss sg13_lv_nmos w=1u l=0.5u m=4
XN12 foldn segb12 c12 vss sg13_lv_nmos w=1u l=0.5u m=4
XP11 foldp seg11 c11 vss sg13_lv_nmos w=1u l=0.5u m=4
XN11 foldn segb11 c11 vss sg13_lv_nmos w=1u l=0.5u m=4
XP10 foldp seg10 c10 vss sg13_lv_nmos w=1u l=0.5u m=4
XN10 foldn segb10 c10 vss sg13_lv_nmos w=1u l=0.5u m=4
XP9  foldp seg9  c9  vss sg13_lv_nmos w=1u l=0.5u m=4
XN9  foldn segb9  c9  vss sg13_lv_nmos w=1u l=0.5u m=4
XP8  foldp seg8  c8  vss sg13_lv_nmos w=1u l=0.5u m=4
XN8  foldn segb8  c8  vss sg13_lv_nmos w=1u l=0.5u m=4
XP7  foldp seg7  c7  vss sg13_lv_nmos w=1u l=0.5u m=4
XN7  foldn segb7  c7  vss sg13_lv_nmos w=1u l=0.5u m=4
XP6  foldp seg6  c6  vss sg13_lv_nmos w=1u l=0.5u m=4
XN6  foldn segb6  c6  vss sg13_lv_nmos w=1u l=0.5u m=4
XP5  foldp seg5  c5  vss sg13_lv_nmos w=1u l=0.5u m=4
XN5  foldn segb5  c5  vss sg13_lv_nmos w=1u l=0.5u m=4
XP4  foldp seg4  c4  vss sg13_lv_nmos w=1u l=0.5u m=4
XN4  foldn segb4  c4  vss sg13_lv_nmos w=1u l=0.5u m=4
XP3  foldp seg3  c3  vss sg13_lv_nmos w=1u l=0.5u m=4
XN3  foldn segb3  c3  vss sg13_lv_nmos w=1u l=0.5u m=4
XP2  foldp seg2  c2  vss sg13_lv_nmos w=1u l=0.5u m=4
XN2  foldn segb2  c2  vss sg13_lv_nmos w=1u l=0.5u m=4
XP1  foldp seg1  c1  vss sg13_lv_nmos w=1u l=0.5u m=4
XN1  foldn segb1  c1  vss sg13_lv_nmos w=1u l=0.5u m=4
XP0  foldp seg0  c0  vss sg13_lv_nmos w=1u l=0.5u m=4
XN0  foldn segb0  c0  vss sg13_lv_nmos w=1u l=0.5u m=4
XPB1 foldp trim1 cb1 vss sg13_lv_nmos w=1u l=0.5u m=2
XNB1 foldn trimb1 cb1 vss sg13_lv_nmos w=1u l=0.5u m=2
XPB0 foldp trim0 cb0 vss sg13_lv_nmos w=1u l=0.5u
XNB0 foldn trimb0 cb0 vss sg13_lv_nmos w=1u l=0.5u
XPH  foldp halfb ch vss sg13_lv_nmos w=1u l=0.5u
XNH  foldn half ch vss sg13_lv_nmos w=1u l=0.5u

.ends puktrim_trim_dac
