puktrim datasheet
=================

puktrim is a fully differential folded-cascode OTA for the switched-capacitor
charge amplifier of an always-on MEMS readout, drawing 18.5 uW at tt with its
bias (``system`` bench, extracted, below). It is built
on IHP SG13G2 with sg13_lv devices and runs from 1.08 to 1.32 V over -20 to
85 C. At power-up it trims its own input offset to within 0.5 mV.

The input pair is NMOS in weak inversion. A 6-bit current DAC steers current
between the folded nodes, with a half-LSB cell that centres the residual. Its
four upper bits drive fifteen thermometer segments and its two lower bits
binary cells, all of one unit device. The unit current comes from a replica
of the input pair unbalanced by a fixed voltage, so the input-referred step
follows the input pair's transconductance and holds over temperature. A successive-approximation controller uses the OTA as an
open-loop integrator in front of a StrongARM comparator, so the comparator's
offset is divided by the integration gain. The output common mode is sensed
by switched capacitors (cap_cmim) and held by a current-mirror-loaded error
amplifier, which drives the OTA's PMOS sources.

Sources of figures
------------------

Every figure below names where it comes from:

- **extracted**: the OTA, the CMFB amplifier, the trim DAC and the trim
  reference from their drawn layouts (capacitance only), the other cells
  from their schematics. This is how every bench of ``signoff/puktrim.toml``
  runs.
- **schematic**: every cell from its schematic (``--schematic``).
- **model**: ``puktrim/model.py``, from block figures that the ``model``
  bench reads on the extracted netlist at the same corner.
- **flow**: the stock OpenROAD flow on the controller (``flow/run.sh``).

"CI" is one ``signoff run signoff/puktrim.toml`` in ``.ci/run``, at tt
(1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C) and ff_hot (ff, 1.32 V, 85 C),
with fixed mismatch seeds where a row asks for them. Noise is always a
``.noise`` estimate, because ngspice has no periodic noise analysis and its
devices are silent in transient.

Block diagram
-------------

::

    ibias --> puktrim_bias --vbp, vbnc, vbpc---------+
                   |                                 |
                   v                                 |
    vcm -----> puktrim_trim_ref --vbdac-------------------------------------+
               (replica pair, dV)                    |                    |
    inp, inn --+-- puktrim_switch (cal to vcm)       v                    v
               |                              puktrim_ota <-- foldp, foldn -- puktrim_trim_dac
               +----------------------------> (folded cascode)               ^ seg[6:0], trim[2:0], half
                                                     |                       |
                                                     |         puktrim_trim_code <-- trim[5:3]
                                                     | outp, outn
                 +-----------------------------------+--------------------+
                 v                                   v                    v
      puktrim_switch (rstout to vcm)    puktrim_cmfb_sense --cms-->  puktrim_comparator --> cmp
                                         (Cc, Cr on phi1, phi2)      (StrongARM, fire)
                                                     |
                                         puktrim_cmfb_amp --cmc--> OTA PMOS sources

    puktrim_cal (controller): clk, pgood, bypass, cmp --> cal, rstout, fire, half, trim[5:0], done

Pins
----

The analog macro is ``puktrim`` (``cells/puktrim.spice``) and the controller
is ``puktrim_cal`` (``rtl/puktrim_cal.sv``).

===================  =========  ==========================================================
Pin                  Direction  Description
===================  =========  ==========================================================
``vdd``, ``vss``     supply     1.08 to 1.32 V
``ibias``            input      1 uA drawn from ``vdd`` into the bias diode
``vcm``              input      common-mode reference, vdd/2, through 10 kohm or less; carries the trim reference's mismatch current, 17, -2 and 32 nA at tt, ss_cold and ff_hot (nominal, reference extracted, an operating point of the ``dac`` bench's circuit with an ammeter added, run by hand)
``inp``, ``inn``     input      OTA inputs, the charge amplifier's virtual ground
``outp``, ``outn``   output     OTA outputs, 2 pF each, 0.8 Vpp differential
``phi1``, ``phi2``   input      non-overlapping phases of the output common-mode sense
``cal``              input      ties both inputs to ``vcm`` while high
``rstout``           input      ties the outputs and the sense node to ``vcm`` while high
``fire``             input      comparator clock, evaluates while high
``half``             input      steers the half-LSB cell to ``foldn`` while high; the cell always conducts
``trim[5:0]``        input      trim code, offset binary, mid-scale 31
``cmp``              output     comparator decision, held between fires
``clk``              input      controller clock, 1 MHz
``pgood``            input      power good, asynchronous, low resets the controller
``bypass``           input      leaves the OTA untrimmed at mid-scale while high
``done``             output     calibration finished, or bypass
===================  =========  ==========================================================

Operating conditions
--------------------

===========================  ===============================
Condition                    Value
===========================  ===============================
Supply                       1.08 to 1.32 V
Temperature                  -20 to 85 C
Bias current                 1 uA
Common-mode reference        vdd/2
Controller clock             1 MHz
Sense phases                 125 kHz, non-overlapping
Load                         2 pF on each output
Charge amplifier             Cin = Cf = 1 pF on each side
===========================  ===============================

Operation
---------

Calibration at power-up
~~~~~~~~~~~~~~~~~~~~~~~

While ``pgood`` is low, the controller holds ``cal`` and ``rstout`` high, so the
inputs, the outputs and the sense capacitors sit at ``vcm``. The trim code is
31 and ``half`` is low. When ``pgood`` rises, it is synchronised in two clock
cycles and the search starts with ``half`` high. For each bit from the MSB the
controller sets the trial bit and holds ``rstout`` for one cycle. The OTA then
integrates its residual open-loop for 16 cycles, and ``fire`` is raised for one
cycle. A high ``cmp`` keeps the bit. After the sixth bit ``half`` is cleared,
``cal`` opens and ``done`` rises, 112 cycles after ``pgood``.

The half-LSB cell is on during the search only, so the search finds the
code just above the zero crossing and the residual ends within half a step of
zero.

Bypass
~~~~~~

While ``bypass`` is high, the controller leaves the OTA free (``cal`` and
``rstout`` low) at code 31 with ``half`` low, and raises ``done``. Production
test reads the raw offset this way. Releasing ``bypass`` with ``pgood`` high
clears ``done`` and runs a full calibration. ``bypass`` takes effect only
after it has been stable for two clock cycles in either direction, so a
one-cycle glitch changes nothing.

Recovery
~~~~~~~~

The controller checks its own state on every clock edge. An illegal state, a
``trial`` register that is not one-hot while a bit is under test, or an
output that does not match the state (as a runt on ``pgood`` can leave them)
returns it to the preset, and a new calibration starts with ``done`` low.
``done`` is never high while ``rstout`` or ``fire`` pulses.

Recalibration
~~~~~~~~~~~~~

A low pulse on ``pgood`` of any width presets the controller at once, and a
full calibration follows when it rises again. A stored code holds over
temperature, because the DAC's unit current follows gm1. ``make
recalibration`` (schematic, commit 879fae3 with the former segments of
eight, not rerun on the present trim, ``doc/corners.rst``) gives the
span over which a code stored at the corner's own temperature holds 0.5 mV:

==============================  ===============  ===============  ===============  ===============
Stored at                       -12 mV           -6 mV            +6 mV            +12 mV
==============================  ===============  ===============  ===============  ===============
27 C, tt                        -20 to 85 C      stopped          -20 to 85 C      -20 to 71 C
-20 C, ss_cold                  -20 to 77 C      -20 to 63 C      -20 to 85 C      stopped
85 C, ff_hot                    -7 to 85 C       -16 to 85 C      -20 to 85 C      58 to 85 C
==============================  ===============  ===============  ===============  ===============

Five mismatch draws at each corner held over the whole range, apart from
draw 4 at ss_cold, whose replay stopped. The runs are schematic, where the
trim's single wide fingers give a larger step than the drawn trim, so the
spans are a guide to the drawn part. A part that may be calibrated at one
end of the range and used at the other should pulse ``pgood`` after a change
of more than about 25 C when its offset exceeds 6 mV. A stored code also moves
with the supply, so for an offset near the ends of the trim range a change of
supply after calibration can leave more than 0.5 mV. Pulse ``pgood`` after the
supply changes.

Trim DAC and reference
~~~~~~~~~~~~~~~~~~~~~~

The DAC is offset binary: each code step moves one unit current Iu from
``foldn`` to ``foldp``, so the input-referred step is s = 2 Iu / gm1 and code
31 with ``half`` low sits half a step below the middle. Every current comes
from one unit device, a W=0.4 L=40 NMOS at about 10 nA with its gate on
``vbdac`` (0.13 V at ff_hot to 0.30 V at ss_cold, nominal, extracted, the
operating point named below for the reference's current):

==========================  ========  ======================================================
Cell                        Units     Control
==========================  ========  ======================================================
Segments c14 to c0          15 x 4    segment k on while ``trim[5:2]`` exceeds k (kit gates)
Binary cells                2, 1      ``trim[1]``, ``trim[0]``
Half cell                   1         a unit under a W=0.4 L=35 device, ``half``
Bias diode on ``vbdac``     16        none, fed by the reference
==========================  ========  ======================================================

A set line steers its cell to ``foldp`` through an NMOS switch of one W=1
L=0.5 finger a unit. The thermometer segments make the 31 to 32 transition
switch 7 units instead of 63, which sets the DAC's worst step error.

The reference ``puktrim_trim_ref`` holds a replica of the input pair (W=72
L=4, 3 uA tail) with its gates at ``vcm`` plus and minus dV/2, where dV is a
copy of ``ibias`` through two rppd halves with ``vcm`` at their middle
(dV = 20.9 mV at tt). A sixth of the replica's current difference gm1 dV
feeds the 16 diode units, so Iu = gm1 dV / 96 and s = dV / 48 apart from the
replica's tanh compression and the units' drain voltage.
n UT drops out of the step, which is why a stored code holds over
temperature, and the rppd sheet spread is the main term of its spread over
process. The reference draws 3.64 to 3.77 uA from ``vdd`` over the corners,
and ``vcm`` carries 17, -2 and 32 nA at tt, ss_cold and ff_hot (nominal,
extracted, an operating point of the ``dac`` bench's circuit with ammeters
in the reference's ``vdd`` and ``vcm``).

Usage rules
-----------

- The charge amplifier's reset switches must stay open while ``done`` is low.
  A reset inside an integration window clamps the outputs, and the
  comparator then decides on its own offset.
- During calibration each output carries its 2 pF load, the comparator and,
  through Cf, the input capacitors. The integration gain (149 at ff_hot in the
  ``model`` bench, extracted) is inversely proportional to that load, so a
  larger load divides the comparator's offset less.
- The sense phases must keep running during calibration, because they hold
  the output common mode.
- ``vcm`` must be settled before ``pgood`` rises, because the preset and the
  search tie the inputs, the outputs and the sense node to it. The benches
  feed it through 10 kohm from a decoupled divider.

Electrical characteristics
--------------------------

Every figure is the worst over the corners tt, ss_cold and ff_hot, and over
the mismatch draws where the row has them, from ``.ci/run`` on a clean clone
of commit 8f9f0a9. The last four rows are from that run's ``signoff run
signoff/puktrim_core.toml``, where only the drawn cells are extracted. A limit is the specification's, and a row marked
"own" is a row of ours.

========================================================  =====================  =================  ====================  ==========================
Parameter                                                 Limit                  Worst              Where                 Source, bench
========================================================  =====================  =================  ====================  ==========================
Input offset after calibration, 5 draws a corner          at most 0.5 mV         0.204 mV           ss_cold, draw 4       extracted, ``system``
Input offset before calibration, 5 draws a corner         at most 12 mV          1.24 mV            ff_hot, draw 3        extracted, ``system``
Offset after calibration, pgood at ramp end (own)         at most 0.5 mV         0.190 mV           ff_hot, +12 mV        extracted, ``calibrate_offset``
DAC scale at the first decision, pgood at ramp end (own)  at most 0.5 %          0.065 %            ff_hot, +12 mV        extracted, ``calibrate_offset``
Model against transistors, residual offset                at most 0.15 mV        0.0004 mV          ss_cold, draw 1       model, ``model``
Model against transistors, charge error (own)             at most 0.005 %        0.0030 %           ss_cold               model, ``model``
Model, residual at +8.5 and -8.5 mV (own)                 at most 0.15 mV        0.0059 mV          tt, -8.5 mV           model, ``model``
Model, charge error at +8.5 and -8.5 mV (own)             at most 0.005 %        0.0031 %           ss_cold, -8.5 mV      model, ``model``
Trim range over 10 draws, input-referred (own)            at least +-12 mV       +-13.0 mV          ff_hot, draw 10       extracted, ``trim``
Trim step over 10 draws, input-referred (own)             0.35 to 0.50 mV        0.415 to 0.466 mV  ff_hot to ss_cold     extracted, ``trim``
DAC 31 to 32 step, mean +-3 sigma of 30 draws (own)       0.75 to 1.25 LSB       0.792 to 1.209     ss_cold               extracted, ``dac``
Half-LSB cell (own)                                       0.47 to 0.53 LSB       0.496 to 0.498     ss_cold to ff_hot     extracted, ``dac``
Open-loop DC gain                                         at least 65 dB         70.3 dB            ff_hot                extracted, ``gain``
Open-loop DC gain at -20/85 C and 1.08/1.32 V (own)       at least 65 dB         68.2 dB            ff_hot, 85 C, 1.08 V  extracted, ``gain``
Unity-gain frequency, 2 pF on each output                 at least 1.5 MHz       1.82 MHz           ff_hot                extracted, ``ac``
Lower of the DM and CM loop phase margins                 at least 50 deg        62.0 deg           ss_cold               extracted, ``stability``
Output common-mode error over 0.8 Vpp                     at most 20 mV          7.8 mV             ff_hot                extracted, ``swing``
Calibration time from the ``bypass`` release              at most 120 cycles     113 cycles         every corner          extracted, ``system``
Calibration time from ``pgood`` (own)                     at most 120 cycles     112 cycles         every corner          extracted, ``calibrate_offset``
Supply power after calibration, ``ibias`` included        at most 24 uW          18.5 uW            tt                    extracted, ``system``
Charge amplifier error against Cin/Cf, typical            at most 0.5 %          0.086 %            tt                    extracted, ``system``
Charge amplifier error against Cin/Cf                     at most 0.5 %          0.101 %            ff_hot                extracted, ``system``
Charge amplifier error, steps to +-0.4 V (own)            at most 0.5 %          0.196 %            ff_hot, 85 C, 1.08 V  extracted, ``step``
Start-up, end of supply ramp to output CM within 20 mV    at most 20 us          3.5 us             ss_cold               extracted, ``startup``
Comparator offset, mean +-3 sigma of 30 draws (own)       within +-9 mV          5.6 mV             ff_hot                schematic, ``comparator``
Input noise at 10 kHz (stretch)                           at most 60 nV/rtHz     69.0, missed       ff_hot, 2 of 3        .noise estimate, ``noise``
DC CMRR, 5 draws (stretch)                                at least 80 dB         88.6 dB            tt, draw 5            extracted, ``cmrr``
Open-loop DC gain, drawn OTA alone                        at least 65 dB         72.4 dB            ff_hot                extracted, ``core``
CM loop phase margin, drawn CMFB amplifier                at least 50 deg        62.0 deg           ss_cold               extracted, ``core``
Trim range, drawn DAC                                     at least 12 mV         13.4 mV            ff_hot                extracted, ``trim`` (core)
Trim range, drawn reference                               at least 12 mV         13.4 mV            ff_hot                extracted, ``trim`` (core)
========================================================  =====================  =================  ====================  ==========================

The offset rows are on the whole circuit with the controller in d_cosim. The
comparator has no extracted cell in its bench, so its row is schematic. The
trim rows with draws take the reference's own replica offset, which sets most
of the step's spread (sigma about 2.2 %). The trim range falls below 12 mV at
slow transistors with the resistors at their low corner, a crossing that CI's
corners do not run, and is listed in ``signoff/pending``.

The OTA's inputs each carry 0.78 to 0.79 pF of their own (Cp, ``model``
bench, open-loop core at 10 kHz), so the charge amplifier's feedback factor
is about 0.36 with Cin = Cf = 1 pF. ``make mismatch`` (30 draws at each
corner) and ``make recalibration`` record their runs in ``doc/corners.rst``.

Model and records
-----------------

``puktrim/model.py`` predicts the calibration and long charge-amplifier
records from block figures. The ``model`` bench (``puktrim/model_bench.py``,
decks ``benches/model.sp``, ``benches/model_noise.sp`` and
``benches/model_slew.sp``) reads them in one ngspice session for each corner
and draw, so the block figures and the transistor calibration share one
mismatch draw. In a single transient of the whole circuit the bench takes
over the controller's outputs in the digital domain and reads, before
``pgood`` rises:

- the offset in unity feedback at codes 0, 63, 31, 30, 29, 27, 23, 15 and 32,
  and at 31 with the half cell on, which gives the pre-trim offset (code 31),
  the five low bit steps about mid-scale, the half cell, the MSB transition
  and the range,
- then, at the code nearest balance by those offsets, the offset in unity
  feedback, the open-loop DC gain from an output step of 0 to +0.2 V (the
  span of the charge step, read 8 to 16 us after the step as the charge
  step is), the leakage of the input nodes as the drift of
  vod + vid / beta at +0.2 V, the
  comparator's threshold from a slow ramp of the outputs with a fire every
  microsecond, and the integration gain and the integration's own offset
  from two integrations of 16 cycles with the half cell off and on.

The transient pauses after the last fixed code, the model's own selection
(``python3 -m puktrim.model_bench --choose``) picks the code from the offsets
read so far, and the bench writes it into its code sources with ``alter``
before the same transient resumes. Away from balance the open-loop
integration reaches the rails, so readings at a fixed code hold only for
small offsets.

Then ``pgood`` rises, the controller calibrates, and the bench reads the
transistors' code, their residual and a 0.2 V charge step through
Cin = Cf = 1 pF. The model never sees any of these. The OTA's noise spectrum,
its input capacitance Cp, the coupling Cfb from each output to its input,
the transconductance, the output capacitance and the output current of the
fully switched pair come from the open-loop core, in second and third
circuits of the same session, because d_cosim does not survive a second
analysis of the first one.

The model replays the successive-approximation search exactly as the
controller runs it. A trial code c with the half cell on integrates to
G V(c, 1) + Vi at the comparator, where G is the integration gain and Vi the
integration offset, and the bit is kept when that lies on the high side of
the comparator's threshold. The residual is V(c, 0) at the final code. The
``model_agreement`` row holds the difference between this residual and the
transistors' residual to 0.15 mV at each corner, over two draws. A bench
offset can be set (``--at vos=``), and with 0.1226 mV at tt the model chose
code 32 where the transistors chose 31, because the model's first decision
lay 2 uV from its threshold (``doc/design_notes.rst``).

In the clean-clone rehearsal of ``.ci/run`` on commit 8f9f0a9 (the
transistors with every drawn cell extracted) the model found the
controller's code in every run, from readings taken before ``pgood``:

=================  ==========  ==========  ======================  ==========  ==========  ===========
Corner, case       Pre-trim    Codes       Residuals, model and    Residual    Charge      Integration
                               (model,     transistors             difference  error       gain
                               circuit)                                        difference
=================  ==========  ==========  ======================  ==========  ==========  ===========
tt                 0.108 mV    31, 31      0.1075, 0.1075 mV       0.0000 mV   0.0012 %    192
tt, draw 1         -0.754 mV   29, 29      0.1134, 0.1134 mV       0.0000 mV   (0.0058 %)  193
tt, draw 2         0.461 mV    32, 32      0.0408, 0.0409 mV       0.0000 mV   (0.0048 %)  191
tt, +8.5 mV        8.605 mV    51, 51      0.0234, 0.0291 mV       0.0057 mV   0.0019 %    192
tt, -8.5 mV        -8.390 mV   11, 11      0.1846, 0.1905 mV       0.0059 mV   0.0010 %    192
ss_cold            0.108 mV    31, 31      0.1096, 0.1080 mV       0.0016 mV   0.0030 %    232
ss_cold, draw 1    -0.743 mV   29, 29      0.1283, 0.1287 mV       0.0004 mV   (0.0015 %)  234
ss_cold, draw 2    0.446 mV    32, 32      0.0310, 0.0307 mV       0.0004 mV   (0.0008 %)  231
ss_cold, +8.5 mV   8.606 mV    51, 51      -0.0185, -0.0139 mV     0.0046 mV   0.0025 %    232
ss_cold, -8.5 mV   -8.390 mV   12, 12      -0.2036, -0.2013 mV     0.0022 mV   0.0031 %    233
ff_hot             0.106 mV    31, 31      0.1062, 0.1061 mV       0.0000 mV   0.0018 %    150
ff_hot, draw 1     -0.766 mV   29, 29      0.0913, 0.0913 mV       0.0001 mV   (0.0063 %)  151
ff_hot, draw 2     0.482 mV    32, 32      0.0610, 0.0609 mV       0.0000 mV   (0.0053 %)  150
ff_hot, +8.5 mV    8.604 mV    51, 51      0.1189, 0.1229 mV       0.0040 mV   0.0025 %    150
ff_hot, -8.5 mV    -8.391 mV   11, 11      0.0891, 0.0929 mV       0.0038 mV   0.0009 %    151
=================  ==========  ==========  ======================  ==========  ==========  ===========

The charge error is judged on the nominal circuit, because a draw changes
Cin/Cf and no block reading gives that ratio, so the draws' figures are in
parentheses. Away from mid-scale ``vid`` keeps settling for several
microseconds after an output step, so the model reads the gain 8 to 16 us
after the bench's step, as the charge step is read, and the drift from
vod + vid / beta, which the settling leaves alone (``doc/design_notes.rst``,
"Slow settling in the model's gain and drift readings").

For the charge step and the records, the feedback factor counts the OTA's
own input, beta = (Cf + Cfb) / (Cf + Cfb + Cin + Cp), about 0.36 at every
corner, and the charge error is -Cfb / Cf - 1 / (beta A0), plus the drift
of the outputs between the bench's two readings, which comes from leakage
of the input nodes and grows with the offset that the trim cancels. Each cycle resets
with the output on the input and then amplifies. The residual offset and the
flicker reach the output once, the white noise of the amplify phase through
1/beta and the white noise sampled at the reset's release through
(Cin + Cp) / (Cf + Cfb). Each phase settles with the time constant of its
transconductance and loads, and no faster than the fully switched pair's
output current allows (0.9 to 1.2 uA in the bench's reading, about a third
of the tail). ``make records`` runs the model bench on the nominal circuit at
each corner and then a record of 65536 cycles at 125 kHz, the rate of the
sense phases, and writes ``doc/records.rst`` and its two plots.

``make records`` on the nominal circuit of commit e269860 (``doc/records.rst``,
seed 1, 65536 cycles at 125 kHz, a 0.2 V sine at the input capacitor) gives:

==================================  ==========  ==========  ==========
Figure (model)                      tt          ss_cold     ff_hot
==================================  ==========  ==========  ==========
Code                                31          31          31
Residual offset                     0.098 mV    0.096 mV    0.098 mV
OTA input capacitance Cp            0.781 pF    0.791 pF    0.782 pF
Feedback factor                     0.360       0.358       0.359
Gain error against Cin/Cf           -0.087 %    -0.084 %    -0.105 %
Loop bandwidth                      0.80 MHz    1.00 MHz    0.63 MHz
Input noise at 10 kHz (.noise)      60.8 nV     53.6 nV     69.1 nV
White output noise (.noise)         165 uV      158 uV      175 uV
Flicker output noise (.noise)       16 uV       14 uV       18 uV
Error rms                           0.228 mV    0.220 mV    0.250 mV
==================================  ==========  ==========  ==========

The noise densities are per root hertz and the output noise is rms over the
record. Every noise figure is a ``.noise`` estimate. At 250 kHz the largest
settling error of a cycle stays below 0.2 mV at the output at every corner,
and at 1 MHz the amplify phase is still slewing when it ends
(``doc/records.rst``), so the charge amplifier is specified at 125 kHz.

.. image:: records_noise.png
.. image:: records_error.png

Common-mode feedback sizing
---------------------------

The output common mode is sensed on ``cms`` by 100 fF of cap_cmim from each
output and refreshed by 20 fF on each side, switched on ``phi1`` and ``phi2``. The
error amplifier is an NMOS pair (ME1, ME2, W=20 L=2, 1 uA each, weak
inversion) with a PMOS mirror load (Q3, Q4). Its single-ended output ``cmc`` is
held low-impedance by a cascoded PMOS diode (Q5, 2 uA), whose gate drives the
OTA's PMOS sources at a ratio of 8 to 7.

We sized it from the two equations of the current-mirror-loaded pair. The
pair's common-mode gain is Acm = -1/(2 gm3 RSS), and the mirror-ratio error
(1 - Am) gives a systematic output common-mode error of (1 - Am) Iss / (2 gm_e),
referred to ``cms``. Because Q4's drain is the diode node ``cmc``, Q3 and Q4 both
sit one VSG below ``vdd`` and their Vsd differ by 9 to 17 mV (schematic, table
below), so (1 - Am) stays below 1e-3.

==============================  ==========  ==========  ==========
Quantity (schematic)            tt          ss_cold     ff_hot
==============================  ==========  ==========  ==========
gm_e                            31.7 uS     35.9 uS     27.8 uS
gm3                             12.5 uS     13.5 uS     11.5 uS
RSS                             1.29 Mohm   1.04 Mohm   1.62 Mohm
Acm = -1/(2 gm3 RSS)            -30.1 dB    -28.9 dB    -31.4 dB
1 - Am                          5.7e-4      3.8e-4      8.3e-4
(1 - Am) Iss / (2 gm_e)         0.020 mV    0.011 mV    0.034 mV
Output CM error over 0.8 Vpp    3.5 mV      2.2 mV      4.0 mV
==============================  ==========  ==========  ==========

The first six lines are from ``signoff sim signoff/puktrim.toml cmfb_sizing
--corner C --schematic`` (device probes need the schematic). The last line is
the ``swing`` bench on the extracted OTA and CMFB amplifier, against the
specification's 20 mV. The mirror's share of it is under a tenth. The rest
is the pair's imbalance, which makes up the difference between the current
that the OTA sources must carry and 8/7 of the diode current, and the spikes
at the sense phases' edges. ``doc/cmfb_sizing.rst`` gives the derivation and
the device table.

Controller
----------

The controller is synthesised from ``rtl/puktrim_cal.sv`` as it stands and
taken through the kit's stock OpenROAD flow by ``flow/run.sh`` (``make flow``,
and the ``flow`` bench in CI). The flow closes timing at the slow corner
(1.08 V, 125 C) and the fast corner (1.32 V, -40 C) of the kit's cell
library with a 5 % derate on cells and nets and a 1 MHz clock. Both corners
lie outside the operating range, so they bound it.

=======================  ================  =========================================
Figure                   Value             Source
=======================  ================  =========================================
Cells                    236               flow, 29 flip-flops, fill excluded
Standard-cell area       3358 um2          flow, core 6554 um2 at 51 % utilisation
Routing violations       0                 flow
Worst setup slack        698.6 ns          flow, slow corner
Worst hold slack         0.087 ns          flow, fast corner
Power at 1 MHz           4.8 uW            flow, fast corner, default switching activity
=======================  ================  =========================================

The power is OpenSTA's estimate with its default activity, since no
activity file is given, and it is not part of the transistor figure of the
analog macro. The controller's own testbench (``benches/rtl``, ``rtl`` bench)
checks the code of every search against a behavioural OTA and comparator,
the ``pgood`` and ``bypass`` sequences, the 112 cycles from ``pgood`` to
``done``, and recovery from every illegal state, non-one-hot ``trial``
values and one-cycle ``bypass`` glitches (320 cases), and its reset test
finds no unknown output with ``pgood`` low.

Area
----

Area is reported only. The comparator, the switches, the bias and the sense
capacitors are not drawn yet.

=====================  ==========  ====================================
Cell                   Area        Source
=====================  ==========  ====================================
``puktrim_ota``        8602 um2    drawn layout, DRC clean, LVS matched
``puktrim_cmfb_amp``   5041 um2    drawn layout, DRC clean, LVS matched
``puktrim_trim_dac``   3111 um2    drawn layout, DRC clean, LVS matched
``puktrim_trim_ref``   3729 um2    drawn layout, DRC clean, LVS matched
``puktrim_cal``        3358 um2    flow, standard cells without fill
=====================  ==========  ====================================

The trim DAC and its reference take 6,840 um2 together, against the
10,000 um2 set for them. The DAC's 80 units are 1,280 um2 of gate, in two
columns of 40 lines with the diode's units spread through them, and the
reference's resistor strips stand in one group beside its PMOS cascodes.

.. image:: puktrim_ota_layout.png
.. image:: puktrim_cmfb_amp_layout.png
.. image:: puktrim_trim_dac_layout.png
.. image:: puktrim_trim_ref_layout.png

Plots
-----

``make plots`` (``scripts/plots.py``, which needs matplotlib) makes the four
plots below from its own signoff runs, and prints each command. The mismatch
plot reads the run folders of ``make mismatch``, which must have run in the
same checkout. The loop-gain and swing plots were made on commit aa5f3e7,
and the mismatch plot from the ``make mismatch`` run of commit 9783eca, with
the OTA, the CMFB amplifier and both trim cells extracted. The calibration plot is older,
from commit 6b44547, with only the OTA and the CMFB amplifier extracted, and
was not redrawn.

.. image:: loop_gain.png

DM and CM loop gain and phase at tt, ss_cold and ff_hot, with the phase
margin marked at each unity-gain frequency
(``signoff sim signoff/puktrim.toml stability --corner C``). The lower of
the two margins is 64.2, 61.2 and 64.5 degrees at tt, ss_cold and ff_hot in
the clean-clone rehearsal.

.. image:: offset_mismatch.png

Input offset before and after calibration for each mismatch draw of
``make mismatch`` (the ``system`` bench, 30 draws of seed 7 at each corner,
none stopped). The largest residual is 0.234 mV (ss_cold). Draws that start
within half a step of zero keep code 31 and lie on the diagonal.

.. image:: output_cm_swing.png

Output common mode against ``vcm`` over the 0.8 Vpp differential swing at the
three corners (``signoff sim signoff/puktrim.toml swing --corner C``, 16 to
88 us). The largest excursions are the spikes at the sense phases' edges.

.. image:: calibration.png

One calibration at tt, mismatch draw 20002
(``signoff sim signoff/puktrim.toml system --corner tt --samples 2 --seed 2``):
the differential output, the trim code and the controller's ``fire``,
``rstout`` and ``done``. The raw offset of 0.70 mV is read in bypass (24 to
32 us), the search ends at code 33, and the residual is 0.12 mV. The charge
step at 162 us shows the amplifier in use after ``done``.
