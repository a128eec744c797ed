puktrim OTA noise in unity feedback for the model, a .noise estimate with the phases held
.include core_open.inc
.include fixture.inc

* The source sits in the feedback from outp to inn, so below the loop's bandwidth the output noise
* is the OTA's input noise, and above it the spectrum falls as the loop does.
Xdut vdd 0 ibias vcm inp inn outp outn cmc cmc puktrim_open
vin outp inn dc 0 ac 1
vfeedback outn inp dc 0
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2}

.control
set wr_singlescale
set wr_vecnames
noise v(outp,outn) vin dec 10 1 100meg
setplot noise1
wrdata model_noise.dat onoise_spectrum inoise_spectrum
echo "model_noise.dat holds a .noise estimate with the phases held; ngspice has no periodic noise analysis"
.endc
.end
