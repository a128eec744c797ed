* The analog blocks wired as in cells/puktrim.spice, for the small-signal
* benches. The phases are held with phi2 closed, the code sits at mid-scale,
* and cms, which then has no DC path, gets its operating point through
* 1 Gohm from each output. The CM loop is brought out at cmc (cmca from the
* CMFB amplifier, cmcb to the OTA sources) so that it can be broken.
.subckt puktrim_open vdd vss ibias vcm inp inn outp outn cmca cmcb
Xbias vdd vss ibias vbp vbpc vbnc puktrim_bias
Xref vdd vss ibias vcm vbp vbpc vbnc vbdac puktrim_trim_ref
Xota vdd vss inp inn outp outn ibias vbnc vbpc cmcb foldp foldn puktrim_ota
Xcmfb vdd vss cms vcm ibias vbnc vbpc cmca puktrim_cmfb_amp
Xsense vdd vss outp outn cms vcm vss vdd vdd vss puktrim_cmfb_sense
Xdac vss vbdac foldp foldn vss vss vss vss vss vss vss vss vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vss vss vss vss vss vss vss vdd vdd vss vss vss vdd puktrim_trim_dac
Xsw vdd vss vcm inp inn outp outn cms vss vdd vss vdd puktrim_switch
Xcmp vdd vss outp outn vss cmp puktrim_comparator
Cwcmc cmca vss 10f
rcp outp cms 1g noisy=0
rcn outn cms 1g noisy=0
.ends puktrim_open
