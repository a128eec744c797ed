model code choice from held-code offsets, balance near code 15
* The output difference steps through the held-code slots of benches/model.sp with an
* ideal DAC: 0.45 mV a code, falling with the code, mid-scale at 31.5, -7.7 mV of raw
* offset, and half a code from the half cell in the last slot.
vsupply vsrc 0 1.2
voutn outn 0 0
voutp outp 0 pwl(0 0 12u 0 12.01u 6.475m 22u 6.475m 22.01u -21.875m 32u -21.875m
+ 32.01u -7.475m 42u -7.475m 42.01u -7.025m 52u -7.025m 52.01u -6.575m 62u -6.575m
+ 62.01u -5.675m 72u -5.675m 72.01u -3.875m 82u -3.875m 82.01u -0.275m 92u -0.275m
+ 92.01u -7.925m 102u -7.925m 102.01u -7.25m 112u -7.25m 112.01u 0)

* BENCH LINES
vbt5 bslot5 0 0
vbt4 bslot4 0 0
vbt3 bslot3 0 0
vbt2 bslot2 0 0
vbt1 bslot1 0 0
vbt0 bslot0 0 0
vchoose5 btrim5 bslot5 dc 0
vchoose4 btrim4 bslot4 dc 0
vchoose3 btrim3 bslot3 dc 0
vchoose2 btrim2 bslot2 dc 0
vchoose1 btrim1 bslot1 dc 0
vchoose0 btrim0 bslot0 dc 0
rload5 btrim5 0 1meg
rload4 btrim4 0 1meg
rload3 btrim3 0 1meg
rload2 btrim2 0 1meg
rload1 btrim1 0 1meg
rload0 btrim0 0 1meg
cload outp 0 1p
