.subckt puktrim_cmfb_amp vdd vss cms vcm ibias vbnc vbpc cmc

* ERROR PAIR
* cms drives the mirror-diode side, so a high output common mode lowers the
* diode current, raises cmc and throttles the OTA sources.
XME1 mir cms  etail vss sg13_lv_nmos w=20u l=2u     ; 1 uA, weak inversion, gm near 30 uS
XME2 cmc vcm  etail vss sg13_lv_nmos w=20u l=2u
XMET etail ibias vss vss sg13_lv_nmos w=4u l=8u m=4 ; 2 uA tail

* MIRROR LOAD
XMQ3 mir mir vdd vdd sg13_lv_pmos w=1u l=3u m=3     ; 1 uA; Q3 and Q4 both sit one VSG below vdd, so Am stays near 1
XMQ4 cmc mir vdd vdd sg13_lv_pmos w=1u l=3u m=3

* CMC DIODE
* Cascoded so that Q5 works at the OTA sources' Vsd, and the 8:7 ratio holds.
XMQ5  q5 cmc vdd vdd sg13_lv_pmos w=1u l=3u m=7     ; 2 uA, OTA sources are m=8 of the same unit
XMQ5C cmc vbpc q5 vdd sg13_lv_pmos w=4u l=2u m=4
XMQF  qf ibias vss vss sg13_lv_nmos w=4u l=8u m=4  ; 2 uA fixed
XMQFC cmc vbnc qf vss sg13_lv_nmos w=16u l=8u m=4

.ends puktrim_cmfb_amp
