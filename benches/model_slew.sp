puktrim open-loop core for the model: output current with the pair fully switched, phases held
.include core_open.inc

* SUPPLY, BIAS AND REFERENCE
vsupply vsrc 0 {vdd}
rsupply vsrc vdd 10
ibias vdd ibias 1u
rbias vdd ibias 100meg
rcmtop vdd vcmdiv 20k
rcmbot vcmdiv 0 20k
XCDEC vcmdiv 0 cap_cmim w=81.6u l=81.6u
rcm vcmdiv vcm 10k

* OUTPUTS HELD
* The outputs sit on sources at mid-rail, so their currents are the OTA's, and the inputs are
* driven apart about vcm by one source and its mirror. 0.3 V switches the weak-inversion pair to
* within 0.2 % of its tail at every corner.
Xdut vdd 0 ibias vcm inp inn outp outn cmc cmc puktrim_open
vholdp outp 0 {vdd/2}
vholdn outn 0 {vdd/2}
vapart inp vcm dc 0
eapart inn vcm inp vcm -1

.control
set wr_singlescale
set wr_vecnames
dc vapart -0.15 0.15 0.15
let apart = v(inp)-v(inn)
wrdata model_slew.dat apart i(vholdp) i(vholdn)
.endc
.end
