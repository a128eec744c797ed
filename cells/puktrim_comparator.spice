.subckt puktrim_comparator vdd vss inp inn fire cmp

* INPUT PAIR AND TAIL
XMinp drainp inp tail vss sg13_lv_nmos w=6u l=1.5u ng=1    ; 9 um2, pair offset sigma 1.8 mV from AVT
XMinn drainn inn tail vss sg13_lv_nmos w=6u l=1.5u ng=1    ; as XMinp
XMtail tail fire vss vss sg13_lv_nmos w=2u l=0.5u ng=1     ; resolves 1 mV in under 3 ns at ss_cold

* REGENERATIVE LATCH
XMlatnp latchp latchn drainp vss sg13_lv_nmos w=4u l=1u ng=1      ; 4 um2, because at ff_hot the pair gains least and 1 um2 left 3.3 mV sigma
XMlatnn latchn latchp drainn vss sg13_lv_nmos w=4u l=1u ng=1      ; as XMlatnp
XMlatpp latchp latchn vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1       ; 1 um2, acts after the NMOS side has split, offset divided by about 25
XMlatpn latchn latchp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1       ; as XMlatpp

* PRECHARGE
XMprelp latchp fire vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; few ns reset of a 10 fF node
XMpreln latchn fire vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; as XMprelp
XMpredp drainp fire vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; resets the pair drains, no memory between fires
XMpredn drainn fire vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; as XMpredp

Clatchp latchp vss 2f    ; estimated wire load
Clatchn latchn vss 2f    ; estimated wire load
Cdrainp drainp vss 2f    ; estimated wire load
Cdrainn drainn vss 2f    ; estimated wire load

* TAIL AND FIRE WIRES
* Without these the tail and the fire gate held only junction and gate charge, and a fire could
* stop the transient with "timestep too small" as the tail device turned on.
Ctail tail vss 2f        ; estimated wire load
Cfire fire vss 3f        ; estimated wire load, five gates

* DRAIN CAPACITORS
* With one input at a rail the tail floats up to 1 V between fires, and the channel charge of the
* input device that turns on at the fire lifted its 2 fF drain 0.5 V above vdd, which forward-biased
* the precharge drain junction. 20 fF holds that to about 0.2 V and costs 0.4 ns of resolution.
XCdrainp drainp vss cap_cmim w=3.6u l=3.6u    ; 20 fF
XCdrainn drainn vss cap_cmim w=3.6u l=3.6u    ; as XCdrainp

* LATCH OUTPUT BUFFERS
* Both inverters start from the same state at every fire, so the latch sees equal loads. Without them
* the SR latch loads the two sides by its held state and the comparator keeps its last decision.
XMsetn setb latchp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1       ; small load on the latch
XMsetp setb latchp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1       ; as XMsetn
XMresetn resetb latchn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; as XMsetn
XMresetp resetb latchn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   ; as XMsetn

* SR LATCH
* NOR pair: setb high (latchp fell, inp above inn) sets cmp, resetb high clears it.
XMcmpn1 cmp resetb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1        ; drives one kit logic input
XMcmpn2 cmp cmpb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1          ; as XMcmpn1
XMcmpp1 stackp resetb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       ; twice the NMOS width for the series stack
XMcmpp2 cmp cmpb stackp vdd sg13_lv_pmos w=1u l=0.13u ng=1         ; as XMcmpp1
XMcmpbn1 cmpb setb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1        ; as XMcmpn1
XMcmpbn2 cmpb cmp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1         ; as XMcmpn1
XMcmpbp1 stackn setb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        ; as XMcmpp1
XMcmpbp2 cmpb cmp stackn vdd sg13_lv_pmos w=1u l=0.13u ng=1        ; as XMcmpp1

.ends puktrim_comparator
