* Whole circuit as in the system bench, with the trim code from code_source. Both recalibration decks
* include this file unchanged, because mismatch draws follow the order of the instances.

.include ../cells/puktrim.spice

.param vos=0

* SUPPLY, BIAS AND REFERENCE
vsupply vsrc 0 pwl(0 0 10u {vdd})
rsupply vsrc vdd 10
vmeas vdd vddip 0
vmeasb vdd biasfeed 0
ibias biasfeed ibias pwl(0 0 10u 1u)
rbias biasfeed ibias 100meg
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

* POWER-GOOD AND BYPASS
vpgood pgoodsrc 0 pwl(0 0 12.3u 0 12.302u {vdd})
rpgood pgoodsrc pgood 1k
vbypass bypasssrc 0 pwl(0 0 10u {vdd} 32.3u {vdd} 32.302u 0)
rbypass bypasssrc bypass 1k

* TRIM CODE
Xcode vdd 0 clk pgood bypass cmp cal rstout fire half trim5 trim4 trim3 trim2 trim1 trim0 done code_source

* DEVICE UNDER TEST
* The top cell is wired out, in its own order of instances, so that the bench offset can sit in
* series with the OTA's inp gate, where the cal switch and the charge amplifier both see inp.
Xbias vddip 0 ibias vbp vbpc vbnc puktrim_bias
Xref vddip 0 ibias vcm vbp vbpc vbnc vbdac puktrim_trim_ref
Xota vddip 0 inpg inn outp outn ibias vbnc vbpc cmc foldp foldn puktrim_ota
Xcmfb vddip 0 cms vcm ibias vbnc vbpc cmc puktrim_cmfb_amp
Xsense vddip 0 outp outn cms vcm phi1 phi1b phi2 phi2b puktrim_cmfb_sense
Xdac 0 vbdac foldp foldn seg14 seg13 seg12 seg11 seg10 seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0
+ segb14 segb13 segb12 segb11 segb10 segb9 segb8 segb7 segb6 segb5 segb4 segb3 segb2 segb1 segb0 trimd1 trimd0 trimb1 trimb0 halfd halfb puktrim_trim_dac
Xsw vddip 0 vcm inp inn outp outn cms cald calb rstd rstb puktrim_switch
Xcmp vddip 0 outp outn fired cmp puktrim_comparator
Cwcmc cmc 0 10f

* BENCH OFFSET
vos inpg inp {vos}

* PHASE COMPLEMENTS AND CONTROL BUFFERS
Xiphi1 phi1b phi1 vddip 0 sg13g2_inv_1
Xiphi2 phi2b phi2 vddip 0 sg13g2_inv_1
Xbcal cald cal vddip 0 sg13g2_buf_1
Xical calb cald vddip 0 sg13g2_inv_1
Xbrst rstd rstout vddip 0 sg13g2_buf_1
Xirst rstb rstd vddip 0 sg13g2_inv_1
Xbfire fired fire vddip 0 sg13g2_buf_1
Xbhalf halfd half vddip 0 sg13g2_buf_1
Xihalf halfb halfd vddip 0 sg13g2_inv_1
Xbt5 trimd5 trim5 vddip 0 sg13g2_buf_1
Xbt4 trimd4 trim4 vddip 0 sg13g2_buf_1
Xbt3 trimd3 trim3 vddip 0 sg13g2_buf_1
Xbt2 trimd2 trim2 vddip 0 sg13g2_buf_1
Xbt1 trimd1 trim1 vddip 0 sg13g2_buf_1
Xit1 trimb1 trimd1 vddip 0 sg13g2_inv_1
Xbt0 trimd0 trim0 vddip 0 sg13g2_buf_1
Xit0 trimb0 trimd0 vddip 0 sg13g2_inv_1
Xcode vddip 0 trimd5 trimd4 trimd3 trimd2 seg14 seg13 seg12 seg11 seg10 seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0
+ segb14 segb13 segb12 segb11 segb10 segb9 segb8 segb7 segb6 segb5 segb4 segb3 segb2 segb1 segb0 puktrim_trim_code

* CHARGE AMPLIFIER
vsp spsrc 0 pwl(0 0 10u {vdd/2})
rsp spsrc sp 1k
vsn snsrc 0 pwl(0 0 10u {vdd/2})
rsn snsrc sn 1k
Xamp vdd 0 sp sn inp inn outp outn rst charge_amp
venable ensrc 0 pwl(0 0 10u {vdd})
renable ensrc enable 1k
Xrstand rst enable done vdd 0 sg13g2_and2_1

* NEXT STAGE
XCLP outp 0 cap_cmim w=36.4u l=36.4u
XCLN outn 0 cap_cmim w=36.4u l=36.4u
