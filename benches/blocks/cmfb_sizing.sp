cmfb_sizing: operating point of the CMFB error amplifier inside the OTA, phases held

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 1u
rbias vdd ibias 1g
vcmsrc vcmx 0 {vdd/2}
rcm vcmx vcm 10k
cvcm vcm 0 10p

* PHASES HELD
vphi1 phi1 0 0
vphi1b phi1b 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2b phi2b 0 0

* CORE
Xbias vdd 0 ibias vbp vbpc vbnc puktrim_bias
Xref vdd 0 ibias vcm vbp vbpc vbnc vbdac puktrim_trim_ref
Xota vdd 0 inp inn outp outn ibias vbnc vbpc cmc foldp foldn puktrim_ota
Xcmfb vdd 0 cms vcm ibias vbnc vbpc cmc puktrim_cmfb_amp
Xsense vdd 0 outp outn cms vcm phi1 phi1b phi2 phi2b puktrim_cmfb_sense
* Mid-scale, trim = 011111 with half low
Xdac 0 vbdac foldp foldn 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 vdd vdd 0 0 0 vdd puktrim_trim_dac

* cms has no DC path with the phases held
rcp outp cms 1g noisy=0
rcn outn cms 1g noisy=0
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2} v(cms)={vdd/2}

* LOADS
XCLP outp 0 cap_cmim w=36.4u l=36.4u
XCLN outn 0 cap_cmim w=36.4u l=36.4u

* DC FEEDBACK
lfp outp inn 1g
lfn outn inp 1g

.control
op

* DEVICE PROBES
* The kit hands m to the PSP device as mult, so gm, gds and ids are totals for each instance.
let gm_e = @n.xcmfb.xme1.nsg13_lv_nmos[gm]
let gm3 = @n.xcmfb.xmq3.nsg13_lv_pmos[gm]
let gds_tail = @n.xcmfb.xmet.nsg13_lv_nmos[gds]
let gds3 = @n.xcmfb.xmq3.nsg13_lv_pmos[gds]
let gds4 = @n.xcmfb.xmq4.nsg13_lv_pmos[gds]
let id3 = @n.xcmfb.xmq3.nsg13_lv_pmos[ids]
let id4 = @n.xcmfb.xmq4.nsg13_lv_pmos[ids]
let iss = @n.xcmfb.xmet.nsg13_lv_nmos[ids]
let id_e1 = @n.xcmfb.xme1.nsg13_lv_nmos[ids]
let id_e2 = @n.xcmfb.xme2.nsg13_lv_nmos[ids]
let vsd_q3 = v(vdd)-v(xcmfb.mir)
let vsd_q4 = v(vdd)-v(cmc)

* SIZING FIGURES
* Q3 and Q4 share gate and source, so their current ratio is the mirror ratio at the
* actual Vsd of each. The gds estimate is printed beside it as a check.
let rss = 1/gds_tail
let acm = 1/(2*gm3*rss)
let acm_db = db(acm)
let one_minus_am = 1-id4/id3
let one_minus_am_gds = gds4*(vsd_q3-vsd_q4)/id4
let cm_error_predicted_mv = 1e3*one_minus_am*iss/(2*gm_e)
let icm_mv = 1e3*((v(outp)+v(outn))/2-v(vcm))
let cms_error_mv = 1e3*(v(cms)-v(vcm))

* PRINTS
let gm_e_us = 1e6*gm_e
let gm3_us = 1e6*gm3
let gds_tail_ns = 1e9*gds_tail
let rss_mohm = 1e-6*rss
let gds3_ns = 1e9*gds3
let gds4_ns = 1e9*gds4
let id3_ua = 1e6*id3
let id4_ua = 1e6*id4
let iss_ua = 1e6*iss
let id_e1_ua = 1e6*id_e1
let id_e2_ua = 1e6*id_e2
print gm_e_us gm3_us gds_tail_ns rss_mohm gds3_ns gds4_ns id3_ua id4_ua iss_ua id_e1_ua id_e2_ua
print vsd_q3 vsd_q4 acm acm_db one_minus_am one_minus_am_gds cm_error_predicted_mv icm_mv cms_error_mv
.endc
.end
