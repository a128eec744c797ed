puktrim open-loop core for the model: noise, input capacitance and transconductance, phases held
.include core_open.inc
.include fixture.inc

* NOISE IN UNITY FEEDBACK
* The source sits in the feedback from outp to inn, so below the loop's bandwidth the output noise
* is the OTA's input noise, and above it the spectrum falls as the loop does.
Xdut vdd 0 ibias vcm inp inn outp outn cmc cmc puktrim_open
vin outp inn dc 0 ac 1
vfeedback outn inp dc 0
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2}

* OPEN LOOP, SMALL SIGNAL
* This copy has its own supply, bias and reference, so that its devices add nothing to
* the noise above. DC feedback runs through bench inductors and the AC drive through large
* capacitors, with an ammeter into each input. cextra adds 1 pF to each output for the second run.
vsupplya vsrca 0 {vdd}
rsupplya vsrca vdda 10
ibiasa vdda ibiasa 1u
rbiasa vdda ibiasa 100meg
rcmtopa vdda vcmdiva 20k
rcmbota vcmdiva 0 20k
XCDECA vcmdiva 0 cap_cmim w=81.6u l=81.6u
rcma vcmdiva vcma 10k
XCLPA outpa 0 cap_cmim w=36.4u l=36.4u
XCLNA outna 0 cap_cmim w=36.4u l=36.4u
cextrap outpa 0 1f
cextran outna 0 1f
Xopen vdda 0 ibiasa vcma inpa inna outpa outna cmca cmca puktrim_open
lfpa outpa inna 1g
lfna outna inpa 1g
vdrive drive 0 dc 0 ac 0.5
edrive driven 0 drive 0 -1
cdrivep drive drivep 1
cdriven driven drivenc 1
vammp drivep inpa 0
vammn drivenc inna 0
.nodeset v(outpa)={vdd/2} v(outna)={vdd/2} v(inpa)={vdd/2} v(inna)={vdd/2}

* The trim reference's loops need more iterations at ss_cold, and a failed operating point must
* stop the bench rather than fall back to a transient one.
.options itl1=1000 itl2=1000

.control
optran 1 1 1 0 10u 0
set wr_singlescale
set wr_vecnames
noise v(outp,outn) vin dec 10 1 100meg
* The spectrum is the plot before the integrated noise. Its number moves with every raw file
* that the session has loaded, so it is not named.
setplot previous
wrdata model_noise.dat onoise_spectrum inoise_spectrum
echo "model_noise.dat holds a .noise estimate with the phases held; ngspice has no periodic noise analysis"

ac dec 10 10k 1meg
let vod = v(outpa)-v(outna)
let vid = v(inpa)-v(inna)
wrdata model_open.dat vod vid v(inpa) v(inna) i(vammp) i(vammn)
alter cextrap = 1.001e-12
alter cextran = 1.001e-12
ac dec 10 10k 1meg
let vod = v(outpa)-v(outna)
let vid = v(inpa)-v(inna)
wrdata model_open_loaded.dat vod vid

.endc
.end
