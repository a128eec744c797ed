.subckt puktrim_bias vdd vss ibias vbp vbpc vbnc

* NMOS MASTER, CASCODED
* ibias lands on the cascode drain, which is vbn, so the master sees the same
* drain voltage as the OTA sinks under their cascodes.
XMNM  nm   ibias vss vss sg13_lv_nmos w=4u l=8u m=2 ; 1 uA in two units of the OTA's NMOS unit
XMNMC ibias vbnc nm  vss sg13_lv_nmos w=16u l=8u m=2 ; cascode unit of the OTA

* NMOS CASCODE GATE
XMNCD vbnc vbnc vss vss sg13_lv_nmos w=1u l=5u      ; VGS above the cascode VGS by about 0.19 V of sink Vds, which splits the bottom headroom at 1.08 V
XMPB2 vbnc vbp  vdd vdd sg13_lv_pmos w=1u l=2u      ; 0.5 uA into the vbnc diode

* PMOS MASTER, CASCODED
* The pull-downs of vbp and vbpc carry no cascode, because a cascode gated by
* vbnc would let the whole bias rest with every current at zero.
XMNB2 vbp  ibias vss vss sg13_lv_nmos w=4u l=8u     ; 0.5 uA from vbn
XMPM  pm   vbp  vdd vdd sg13_lv_pmos w=1u l=2u      ; 0.5 uA, feeds only the bias branches and the trim reference
XMPMC vbp  vbpc pm  vdd sg13_lv_pmos w=4u l=2u      ; cascode, so the master matches its cascoded copies

* PMOS CASCODE GATE
XMNB3 vbpc ibias vss vss sg13_lv_nmos w=4u l=8u     ; 0.5 uA from vbn
XMPCD vbpc vbpc vdd vdd sg13_lv_pmos w=1u l=4u      ; VSG above the cascode VSG by about 0.18 V of source Vsd, which splits the top headroom at 1.08 V

* ESTIMATED WIRE LOADS
Cw1 ibias vss 10f   ; estimated wire load, distribution to every block
Cw2 vbp vss 10f     ; estimated wire load
Cw3 vbpc vss 5f     ; estimated wire load
Cw4 vbnc vss 5f     ; estimated wire load
.ends puktrim_bias
