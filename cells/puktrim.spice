.subckt puktrim vdd vss ibias vcm inp inn outp outn phi1 phi2 cal rstout fire half
+ trim5 trim4 trim3 trim2 trim1 trim0 cmp

* ANALOG CORE
Xbias vdd vss ibias vbp vbpc vbnc puktrim_bias
Xref vdd vss ibias vcm vbp vbpc vbnc vbdac puktrim_trim_ref
Xota vdd vss inp inn outp outn ibias vbnc vbpc cmc foldp foldn puktrim_ota
Xcmfb vdd vss cms vcm ibias vbnc vbpc cmc puktrim_cmfb_amp
Xsense vdd vss outp outn cms vcm phi1 phi1b phi2 phi2b puktrim_cmfb_sense
Xdac vss vbdac foldp foldn seg14 seg13 seg12 seg11 seg10 seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0
+ segb14 segb13 segb12 segb11 segb10 segb9 segb8 segb7 segb6 segb5 segb4 segb3 segb2 segb1 segb0 trimd1 trimd0 trimb1 trimb0 halfd halfb puktrim_trim_dac
Xsw vdd vss vcm inp inn outp outn cms cald calb rstd rstb puktrim_switch
Xcmp vdd vss outp outn fired cmp puktrim_comparator

* ESTIMATED WIRES BETWEEN BLOCKS
Cwcmc cmc vss 10f       ; CMFB amplifier to both OTA halves

* PHASE COMPLEMENTS
Xiphi1 phi1b phi1 vdd vss sg13g2_inv_1
Xiphi2 phi2b phi2 vdd vss sg13g2_inv_1

* CONTROL BUFFERS AND COMPLEMENTS
Xbcal cald cal vdd vss sg13g2_buf_1
Xical calb cald vdd vss sg13g2_inv_1
Xbrst rstd rstout vdd vss sg13g2_buf_1
Xirst rstb rstd vdd vss sg13g2_inv_1
Xbfire fired fire vdd vss sg13g2_buf_1
Xbhalf halfd half vdd vss sg13g2_buf_1
Xihalf halfb halfd vdd vss sg13g2_inv_1
Xbt5 trimd5 trim5 vdd vss sg13g2_buf_1
Xbt4 trimd4 trim4 vdd vss sg13g2_buf_1
Xbt3 trimd3 trim3 vdd vss sg13g2_buf_1
Xbt2 trimd2 trim2 vdd vss sg13g2_buf_1
Xbt1 trimd1 trim1 vdd vss sg13g2_buf_1
Xit1 trimb1 trimd1 vdd vss sg13g2_inv_1
Xbt0 trimd0 trim0 vdd vss sg13g2_buf_1
Xit0 trimb0 trimd0 vdd vss sg13g2_inv_1

* SEGMENT LINES
Xcode vdd vss trimd5 trimd4 trimd3 trimd2 seg14 seg13 seg12 seg11 seg10 seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0
+ segb14 segb13 segb12 segb11 segb10 segb9 segb8 segb7 segb6 segb5 segb4 segb3 segb2 segb1 segb0 puktrim_trim_code
.ends puktrim

.subckt puktrim_trim_code vdd vss b5 b4 b3 b2 seg14 seg13 seg12 seg11 seg10 seg9 seg8
+ seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0 segb14 segb13 segb12 segb11 segb10 segb9 segb8
+ segb7 segb6 segb5 segb4 segb3 segb2 segb1 segb0

* Segment 4a + j is on while the four upper bits exceed it, that is while
* b5 b4 exceeds a, or equals or exceeds a with b3 b2 above j.

* UPPER AND LOWER PAIRS
Xu0 seg3 b5 b4 vdd vss sg13g2_or2_1
Xu1 seg7 b5 vdd vss sg13g2_buf_1
Xu2 seg11 b5 b4 vdd vss sg13g2_and2_1
Xl0 low0 b3 b2 vdd vss sg13g2_or2_1
Xl2 low2 b3 b2 vdd vss sg13g2_and2_1

* SEGMENTS
Xs0 seg0 seg3 low0 vdd vss sg13g2_or2_1
Xs1 seg1 seg3 b3 vdd vss sg13g2_or2_1
Xs2 seg2 seg3 low2 vdd vss sg13g2_or2_1
Xs4 seg4 seg3 low0 seg7 vdd vss sg13g2_a21o_1
Xs5 seg5 seg3 b3 seg7 vdd vss sg13g2_a21o_1
Xs6 seg6 seg3 low2 seg7 vdd vss sg13g2_a21o_1
Xs8 seg8 seg7 low0 seg11 vdd vss sg13g2_a21o_1
Xs9 seg9 seg7 b3 seg11 vdd vss sg13g2_a21o_1
Xs10 seg10 seg7 low2 seg11 vdd vss sg13g2_a21o_1
Xs12 seg12 seg11 low0 vdd vss sg13g2_and2_1
Xs13 seg13 seg11 b3 vdd vss sg13g2_and2_1
Xs14 seg14 seg11 low2 vdd vss sg13g2_and2_1

* COMPLEMENTS
Xi0 segb0 seg0 vdd vss sg13g2_inv_1
Xi1 segb1 seg1 vdd vss sg13g2_inv_1
Xi2 segb2 seg2 vdd vss sg13g2_inv_1
Xi3 segb3 seg3 vdd vss sg13g2_inv_1
Xi4 segb4 seg4 vdd vss sg13g2_inv_1
Xi5 segb5 seg5 vdd vss sg13g2_inv_1
Xi6 segb6 seg6 vdd vss sg13g2_inv_1
Xi7 segb7 seg7 vdd vss sg13g2_inv_1
Xi8 segb8 seg8 vdd vss sg13g2_inv_1
Xi9 segb9 seg9 vdd vss sg13g2_inv_1
Xi10 segb10 seg10 vdd vss sg13g2_inv_1
Xi11 segb11 seg11 vdd vss sg13g2_inv_1
Xi12 segb12 seg12 vdd vss sg13g2_inv_1
Xi13 segb13 seg13 vdd vss sg13g2_inv_1
Xi14 segb14 seg14 vdd vss sg13g2_inv_1
.ends puktrim_trim_code
