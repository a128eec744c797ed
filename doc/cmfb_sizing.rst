CMFB error amplifier sizing
===========================

The common-mode loop runs from the outputs through the switched-capacitor
sense (``cms``) into a current-mirror-loaded NMOS pair. The pair's
single-ended output is the node ``cmc``, which is held low-impedance by a
cascoded PMOS diode (Q5) and drives the gates of the OTA's PMOS sources. Q5
carries a fixed 2 uA from the NMOS sink QF plus the difference current of the
pair, so ``cmc`` sits one PMOS VSG below vdd, like the mirror diode Q3.

The equations are those of the current-mirror-loaded differential amplifier
(*Electronic Technology: the Differential Amplifier with a Current-Mirror
Load*, sections "Differential gain of the current-mirror-loaded differential
amplifier", "Systematic input offset" and "Common-mode gain and common-mode
rejection"). The mirror units follow the geometric-ratio current source of
*Analog Electronic Technology, Chapter 4*, section "Geometric-ratio current
source".

Devices
-------

=======  ============================  =========  =====================================
Device   Size                          Current    Reason
=======  ============================  =========  =====================================
ME1/ME2  NMOS W=20 L=2                 1 uA each  weak inversion, large gm_e per uA
MET      NMOS W=4 L=8, m=4             2 uA       tail, four bias units
Q3/Q4    PMOS W=1 L=3, m=3             1 uA       same unit as Q5 and the OTA sources
Q5       PMOS W=1 L=3, m=7, cascoded   2 uA       the OTA sources are m=8 of this unit
QF       NMOS W=4 L=8, m=4, cascoded   2 uA       fixed diode current
=======  ============================  =========  =====================================

Differential gain
-----------------

The pair's transconductance is Gm = gm1,2 = gm_e, and the mirror copies the
ME1 current to the output, so the full Gm appears at ``cmc``. The output
resistance of the plain stage would be ro2 || ro4. Here the diode Q5 loads the
node instead, so the stage gain is gm_e / gm5 and ``cmc`` has no high-impedance
pole. Each OTA source then moves by r gm_e per volt of ``cms``, where
r = 8/7 is the source-to-diode unit ratio.

The input that sets the loop sign is ME1 on the mirror-diode side. A rise in
``cms`` raises the ME1 current, which Q4 returns to ``cmc``. Q5 then carries
less current, ``cmc`` rises, and the OTA sources throttle, so the outputs fall.

Common-mode gain and mirror error
---------------------------------

The common-mode gain of the pair is
Acm = -(1 - Am) Gmcm (Rom || Ro2), which for a simple mirror is close to
-1 / (2 gm3 RSS), where RSS is the tail's output resistance. The mirror-ratio
error (1 - Am) comes mostly from the Vsd difference between Q3 and Q4. Because
Q4's drain is the diode node ``cmc``, both devices sit one VSG below vdd and
the difference is under 20 mV. The systematic output common-mode error is
(1 - Am) Iss / (2 gm_e), referred to ``cms``.

A second static error comes from any mismatch eps between the current that the
OTA sources must carry (pair, sink and half the DAC, 2.35 uA a side) and what
r times the fixed diode current gives. The pair must unbalance by eps / r to
make it up, which is an error of eps / (r gm_e) at ``cms``. We chose the unit
counts (8 and 7 on 2 uA) so that eps is near zero at nominal.

Figures
-------

The sizing figures below are from the schematic, at the operating point of the
``cmfb_sizing`` block bench (``signoff sim signoff/puktrim.toml cmfb_sizing
--corner C --schematic``, nominal devices, no mismatch sample). The bench reads
each device's gm, gds and drain current through ngspice's device probes. These
need the schematic's instance names, so the bench is not run on the extracted
cells. Q3 and Q4 share gate and source, so we take 1 - Am as 1 - Id4/Id3 from
their currents at their actual Vsd. The estimate gds4 (Vsd3 - Vsd4) / Id4
agrees with it within 4 %.

====================================  ===============  ===============  ===============
Quantity                              tt               ss_cold          ff_hot
====================================  ===============  ===============  ===============
gm_e (ME1)                            31.7 uS          35.9 uS          27.8 uS
gm3 (Q3)                              12.5 uS          13.5 uS          11.5 uS
RSS = 1 / gds (MET)                   1.29 Mohm        1.04 Mohm        1.62 Mohm
Iss (MET)                             2.21 uA          2.13 uA          2.30 uA
Id ME1, ME2                           1.085, 1.129 uA  1.049, 1.080 uA  1.127, 1.176 uA
Acm = 1 / (2 gm3 RSS)                 0.031            0.036            0.027
Acm                                   -30.1 dB         -28.9 dB         -31.4 dB
Vsd Q3, Q4                            0.484, 0.471 V   0.543, 0.534 V   0.409, 0.392 V
gds Q3, Q4                            46.8, 48.4 nS    44.0, 44.9 nS    54.3, 57.6 nS
1 - Am = 1 - Id4/Id3                  5.7e-4           3.8e-4           8.3e-4
(1 - Am) Iss / (2 gm_e), predicted    0.020 mV         0.011 mV         0.034 mV
cms - vcm, same operating point       -0.93 mV         -0.56 mV         -1.15 mV
====================================  ===============  ===============  ===============

The W=4 tail unit has a lower output resistance than the W=1 unit of the first
circuit (commit 0a6f80d), where RSS was 2.16 Mohm and Acm was -34.6 dB at tt.

The predicted systematic error is under a tenth of the CM error measured at
the outputs. The extracted ``ota`` bench gives a static CM error of -0.37 to
-1.9 mV (table below), and the ``swing`` bench gives a cm_error_mv of 3.5, 2.2
and 4.0 mV at tt, ss_cold and ff_hot (``signoff sim signoff/puktrim.toml swing
--corner C``, extracted OTA and CMFB amplifier). The static error at ``cms``
follows the imbalance of the pair instead. ME2 carries 31 to 49 nA more than
ME1, which is the difference between the Q5 current that the OTA sources need
and the fixed QF current (the eps term above).

With the present sizes, the ``ota`` bench on the extracted OTA and CMFB
amplifier (``signoff sim signoff/puktrim.toml ota --corner C``) gives:

==========================  ======================  ======================
Quantity                    Value                   Corners
==========================  ======================  ======================
Vsd Q3, Q4                  0.482, 0.470 V          tt
Vsd Q3, Q4                  0.542, 0.534 V          ss_cold
Vsd Q3, Q4                  0.408, 0.392 V          ff_hot
static CM error (icm)       -0.37, -0.47, -1.9 mV   tt, ss_cold, ff_hot
==========================  ======================  ======================

The loop figures come from the ``stability`` bench, which breaks the loop at
``cmc`` (CI run of ``signoff run signoff/puktrim.toml``, extracted OTA and
CMFB amplifier). The CM unity-gain frequency is 1.38 MHz at tt with
64.4 degrees of margin, 1.61 MHz and 61.6 degrees at ss_cold, and 1.16 MHz
and 66.4 degrees at ff_hot. The fixed 2 uA in Q5 puts the ``cmc`` pole well
above it, which a 1 uA diode did not (see the design notes).
