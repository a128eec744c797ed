* Whole circuit as in the system bench, with the trim code from code_source. Both recalibration decks
* include this file unchanged, because mismatch draws follow the order of the instances.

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
Xdut vddip 0 ibias vcm inp inn outp outn phi1 phi2 cal rstout fire half
+ trim5 trim4 trim3 trim2 trim1 trim0 cmp puktrim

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
