.subckt puktrim vdd vss ibias vcm inp inn outp outn phi1 phi2 cal rstout fire half
+ trim5 trim4 trim3 trim2 trim1 trim0 cmp

* ANALOG CORE
Xbias vdd vss ibias vbp vbpc vbnc puktrim_bias
Xref vdd vss ibias vcm vbp vbpc vbnc vbdac puktrim_trim_ref
Xota vdd vss inp inn outp outn ibias vbnc vbpc cmc foldp foldn puktrim_ota
Xcmfb vdd vss cms vcm ibias vbnc vbpc cmc puktrim_cmfb_amp
Xsense vdd vss outp outn cms vcm phi1 phi1b phi2 phi2b puktrim_cmfb_sense
Xdac vss vbdac foldp foldn seg6 seg5 seg4 seg3 seg2 seg1 seg0
+ segb6 segb5 segb4 segb3 segb2 segb1 segb0 trimd2 trimd1 trimd0 trimb2 trimb1 trimb0 halfd halfb puktrim_trim_dac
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
Xit5 trimb5 trimd5 vdd vss sg13g2_inv_1
Xbt4 trimd4 trim4 vdd vss sg13g2_buf_1
Xit4 trimb4 trimd4 vdd vss sg13g2_inv_1
Xbt3 trimd3 trim3 vdd vss sg13g2_buf_1
Xit3 trimb3 trimd3 vdd vss sg13g2_inv_1
Xbt2 trimd2 trim2 vdd vss sg13g2_buf_1
Xit2 trimb2 trimd2 vdd vss sg13g2_inv_1
Xbt1 trimd1 trim1 vdd vss sg13g2_buf_1
Xit1 trimb1 trimd1 vdd vss sg13g2_inv_1
Xbt0 trimd0 trim0 vdd vss sg13g2_buf_1
Xit0 trimb0 trimd0 vdd vss sg13g2_inv_1

* SEGMENT LINES
Xcode vdd vss trimd5 trimd4 trimd3 trimb5 trimb4 trimb3 seg6 seg5 seg4 seg3 seg2 seg1 seg0
+ segb6 segb5 segb4 segb3 segb2 segb1 segb0 puktrim_trim_code
.ends puktrim

.subckt puktrim_trim_code vdd vss b5 b4 b3 bb5 bb4 bb3 seg6 seg5 seg4 seg3 seg2 seg1 seg0
+ segb6 segb5 segb4 segb3 segb2 segb1 segb0

* Segment k is on while the three upper bits exceed k.
Xs0 seg0 b5 b4 b3 vdd vss sg13g2_or3_1
Xs1 seg1 b5 b4 vdd vss sg13g2_or2_1
Xs2 seg2 b4 b3 b5 vdd vss sg13g2_a21o_1
Xs3 seg3 b5 vdd vss sg13g2_buf_1
Xs4 seg4 bb4 bb3 bb5 vdd vss sg13g2_a21oi_1
Xs5 seg5 b5 b4 vdd vss sg13g2_and2_1
Xs6 seg6 b5 b4 b3 vdd vss sg13g2_and3_1

* COMPLEMENTS
Xi0 segb0 seg0 vdd vss sg13g2_inv_1
Xi1 segb1 seg1 vdd vss sg13g2_inv_1
Xi2 segb2 seg2 vdd vss sg13g2_inv_1
Xi3 segb3 seg3 vdd vss sg13g2_inv_1
Xi4 segb4 seg4 vdd vss sg13g2_inv_1
Xi5 segb5 seg5 vdd vss sg13g2_inv_1
Xi6 segb6 seg6 vdd vss sg13g2_inv_1
.ends puktrim_trim_code
