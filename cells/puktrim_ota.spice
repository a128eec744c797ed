.subckt puktrim_ota vdd vss inp inn outp outn ibias vbnc vbpc cmc foldp foldn

* Matched currents are built from one unit each, with m= on the kit device,
* because the kit's narrow-width effect put a W=6 tail 29 % above a W=2
* master of equal density. NMOS unit W=4 L=8 at 0.5 uA, PMOS unit W=1 L=3
* at 0.29 uA, cascode units W=16 L=8 (NMOS) and W=4 L=2 (PMOS).

* INPUT PAIR
* foldp feeds outp, so the device on foldp takes inn.
XM1 foldn inp tail vss sg13_lv_nmos w=72u l=4u      ; 1.5 uA, weak inversion; L=4 halves the pair's share of the folded-node conductance
XM2 foldp inn tail vss sg13_lv_nmos w=72u l=4u

* TAIL
XM0  tailc ibias vss vss sg13_lv_nmos w=4u l=8u m=6 ; 3 uA
XM0C tail vbnc tailc vss sg13_lv_nmos w=16u l=8u m=6 ; keeps the tail at the master's Vds

* PMOS SOURCES
* The whole source follows cmc. The static CM error is the bias mismatch
* times n UT over the controlled current, so controlling all of it keeps
* that error smallest.
XM3 foldn cmc vdd vdd sg13_lv_pmos w=1u l=3u m=8    ; 2.35 uA at 2 uA in the CMFB diode (m=7): pair, sink and half the DAC
XM4 foldp cmc vdd vdd sg13_lv_pmos w=1u l=3u m=8

* CASCODES
XM5 outn vbpc foldn vdd sg13_lv_pmos w=4u l=2u m=2  ; 0.5 uA, deep weak inversion for a low Vsd at the top of the swing
XM6 outp vbpc foldp vdd sg13_lv_pmos w=4u l=2u m=2
XM7 outn vbnc snkn vss sg13_lv_nmos w=16u l=8u      ; L=8, because the NMOS side sets the output resistance at 85 C
XM8 outp vbnc snkp vss sg13_lv_nmos w=16u l=8u

* NMOS SINKS
XM9  snkn ibias vss vss sg13_lv_nmos w=4u l=8u      ; 0.5 uA, the cascoded resistance grows as 1/I
XM10 snkp ibias vss vss sg13_lv_nmos w=4u l=8u

.ends puktrim_ota
