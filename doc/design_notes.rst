Design notes
============

Each failure met while building the circuit, in the order met, with its
cause and fix. Figures are from runs of the named bench on the circuit as it
was then, and are schematic unless an entry says otherwise.

The kit's NMOS is very low threshold
------------------------------------

A W=40 L=1.5 NMOS needs only 0.11 V of VGS at 1.5 uA at tt and 0.01 V at
ff_hot. A diode-connected device at such a VGS is below 4 UT of Vds, so a
diode-based gm reading was wrong by 50 %. We characterise at a fixed Vds
from then on. The low threshold also decided the CMFB topology (below).

CMFB pair headroom
------------------

The plan's NMOS pair with its output on an NMOS diode at ``cmc`` has its drain
one NMOS VGS (0.24 V at ff_hot) below its source (0.62 V), so the loop would
have to unbalance the pair by about 0.1 V. A PMOS pair would fix that, but at
ss_cold its VSG at vcm = 0.54 V leaves 20 mV for its tail. We kept the NMOS
pair and loaded the single-ended output with a PMOS diode instead, which
moves the control to the OTA's PMOS sources. The output then sits one VSG
below vdd, like the mirror diode, which also removes most of the (1 - Am)
error.

Bias cascode gates floated
--------------------------

The first ``vbnc`` and ``vbpc`` branches stacked a mirror source on a replica
sink with a diode between them. Both devices set the current, so the diode
node floated to a rail (``vbnc`` at 1.02 V) and the NMOS cascodes went into
triode. Each gate is now a single long diode fed from one current source.

Operating point in the open-loop benches
----------------------------------------

With 1 Tohm from the outputs to ``cms``, switch leakage moved ``cms`` by tens of
millivolts and the DC solution failed over to ngspice's transient operating
point, which left the inputs 0.4 V from the outputs through a 1 GH inductor.
The benches use 1 Gohm and nodesets on the inputs and outputs. 1 Gohm is
above 1.6 kHz in parallel with Cc, so it does not touch the CM loop.

Narrow-width effect in the mirrors
----------------------------------

The pair tail (W=6 L=4) ran 29 % above its W=2 master at equal density and
equal Vds, and a W=3 sink 8 % above. The kit's narrow-width effect is strong
at these lengths. Every matched current is now built from one unit device per
type with m= on the kit device: NMOS W=1 L=8 at 0.5 uA, PMOS W=1 L=3, and
cascode units of equal density.

Static CM error from bias mismatch
----------------------------------

With one third of each sink under CMFB control the output common mode sat
25 mV low at tt. The error is eps n UT / Ic for a mismatch eps between the top
and bottom currents and a controlled current Ic, so we put the whole PMOS
source under control and matched the unit counts (10 on the diode's 7). The
static error is now within 1.3 mV at the three corners (``ota`` block bench).

NMOS output conductance set the gain
------------------------------------

The first OTA reached 54 dB. The NMOS devices dominated the output resistance:
at 1.5 uA an L=4 sink had 0.87 uS and an L=0.5 cascode 1.1 uS. We lengthened
the NMOS unit to L=8 and the NMOS cascodes to L=4, moved the input pair to
L=2 and cut the output branch to 1 uA, since in weak inversion the cascoded
output resistance scales as 1/I. The clocked ``gain`` bench gives 66.5 to
67.8 dB over the three corners, with the 400 Mohm refresh load of Cr.

CM loop phase margin
--------------------

With 1 uA in the ``cmc`` diode the CM loop had 36 to 44 degrees (``stability``).
The loop gain is r gm_e with r the ratio of OTA source to diode current, and
the ``cmc`` pole is gm5 over the gate area of the sources. Doubling the diode
current to 2 uA halves r and nearly doubles the pole. The lower margin is now
59.9 degrees at worst (ss_cold).

Trim range at the cold corner
-----------------------------

gm1 at ss_cold is 54 uS, above the plan's derated 45 uS, so the 10 nA unit
gave a range of only +-11.4 mV. The DAC replica went from m=56 to m=50, which
gives Iu near 11.2 nA (``dac`` bench) and a range of about +-12.8 mV at
ss_cold.

Comparator gate leakage at ff_hot
---------------------------------

The open-loop gain at ff_hot fell from 67.5 dB to 64.5 dB with the comparator
on the outputs (``ac`` bench, with and without the cell), and the clocked
gain to 63.1 dB. The cause was the kickback dummies, whose channel sat at
``fire`` (0 V) under a gate at the output common mode, so gate tunnelling
loaded each output with tens of nanosiemens at 85 C. Without the dummies the
gain at ff_hot is 67.7 dB (``ac``). The comparator then leaves 12 to 21 mV of
common-mode kick on a 2 pF input driven through 100 kohm (``comparator``),
but only 0.05 mV differential. In the circuit the OTA drives the outputs and
the next bit starts with ``rstout``, so the common-mode kick does not reach a
decision.

Settling after the preset
-------------------------

The first ``swing`` runs showed 8 to 12 mV of output common-mode error that
decayed with the Cr refresh after the preset was released. Both phases were
low at t = 0, so the Cr plates floated, the operating point fell over to
ngspice's transient solution, and the circuit left the preset unsettled.
The DC-supply benches now start with phi1 closed. We also cut the ``rstout``
gate on ``cms`` to W = 0.5 um, because charge injected into ``cms`` stays on
Cc until Cr removes it. The worst error is now 6.8 mV at ff_hot, at a phase
edge.

Co-simulation across a reset
----------------------------

ngspice's d_cosim lost its Icarus ports after ``reset`` and a second
transient ("mismatched XSPICE/co-simulator input counts: 4/0"). The ``startup``
bench therefore runs two copies of the circuit in one transient, one with
the controller and one without the preset.

Noise above the stretch row
---------------------------

The ``noise`` bench gives 69 nV/rtHz at 10 kHz at tt and 79 at ff_hot, against
the stretch row's 60 (a .noise estimate). With shot-like noise 2qI for each
device in weak or moderate inversion, the input-referred thermal floor is
about 40 nV/rtHz: 21 from the pair, 30 from the 2.86 uA PMOS sources and 18
from the sinks. Running the sources in strong inversion would lower their
share but costs Vsd at 1.08 V. This is left open and listed.

Small deck fixes
----------------

- ``{vdd}`` is not expanded inside ``.control``; the ``system`` bench measures
  the supply instead.
- ``meas`` does not run on a noise analysis, so the ``noise`` bench analyses a
  single frequency.

DAC bias settled after the first decisions
------------------------------------------

``vbdac`` carried about 22,700 um2 of L=10 gate, the m=50 replica of a
twenty-device unit stack and the whole array, and only the replica's 0.5 uA
charged it. An AC run at tt gave 126 pF against 8.5 uS at ``vbdac``, a time
constant of 15 us, and even an unloaded replica of that stack cannot settle
faster than about 6.5 us. With ``pgood`` at the end of the supply ramp the
first decision comes 21 us later, when the DAC full-scale current was still
far below its final value. The first trial code lies half a step from the
middle, so that decision hardly notices, but the second trial carries 33 steps
of DAC current, and an offset whose code lies between 32 and 48 kept bit 4
wrongly. ``calibrate_offset`` with the previous bias and DAC cells at ss_cold
read the scale 82 % low before the first decision, and with +6 mV it kept
bit 4, ended at code 48 and left 1.48 mV.

The unit stack is now eight W=1 L=10 devices, and the replica is m=150 at
1.5 uA, which sets the same 12 nA unit. The shorter stack has much less gate
per unit of gm, and the larger replica carries the array's gate with three
times the current. ``calibrate_offset`` (pgood at the end of the ramp, offsets
of +12, -12, +6 and +3 mV, no mismatch) gives a scale error before the first
decision of 0.047 % at worst over tt, ss_cold and ff_hot and 0.09 % over the
four crossings, and a residual of 0.305 mV at worst (ff_hot, -12 mV). With
+6 mV the codes are 42, 44 and 40 at tt, ss_cold and ff_hot.

The fix costs 1 uA of supply current. The unit's area falls from 200 to
80 um2. Over 20 seeds at tt the ``dac`` bench gives a sigma of 0.0625 LSB for
the 31 to 32 step, against 0.037 LSB for the twenty-device stack on the same
seeds. Both figures contain the kit's 4 nm width draw, which m= does not
divide, so a cell of N units carries one unit's width error N times. Without
that term the 31 to 32 step gives sigma(Iu)/Iu of about 0.45 % for the new
stack, inside the 0.5 % of the residual budget but with little margin.

Half-LSB cell off centre
------------------------

The half cell was a stack of W=0.5 devices, and the kit's narrow-width effect
made it 0.52, 0.46 and 0.57 LSB at tt, ss_cold and ff_hot (``dac``), which
moved the residual window off centre. It is now two unit stacks in series,
built from unit devices. ``dac`` gives 0.516 LSB at tt, ss_cold and ff_hot and
0.515 to 0.519 LSB at the four crossings.

Comparator offset at ff_hot
---------------------------

The ``comparator_offset`` row missed at ff_hot. Over 30 samples the offset had
a sigma of 2.0 mV at tt, 1.9 mV at ss_cold and 3.3 mV at ff_hot, so the band of
mean plus and minus three sigma reached -9.6 to 10.2 mV against 9 mV
(``signoff sim signoff/puktrim.toml comparator --seed 0``, schematic). At ff and
1.32 V the tail, driven from ``fire`` at the full supply, pushes the input pair
into strong inversion. The pair then gains less before the latch regenerates,
and the 1 um2 latch NMOS devices reach the input less divided.

The latch NMOS devices are now W=4 L=1 (4 um2). With the 20 fF drain
capacitors of "Comparator fire with the outputs at the rails" (below) in
place, the same command gives a sigma of 1.51, 1.47 and 1.91 mV at tt,
ss_cold and ff_hot, and a band within 5.8 mV at worst (ff_hot). The 1 mV resolution time is 2.36 to 2.64 ns at ss_cold and
1.41 to 1.57 ns at ff_hot. A weaker tail (W=1 L=1) lowered the ff_hot sigma to
1.47 mV but doubled the resolution time, so it was not kept.

Comparator offset from a slow ramp
----------------------------------

The first ``comparator`` bench found the offset with a 240 us input ramp. Each
run took 61 s, too long for 30 samples at three corners. It also decided on
inputs that still carried the kickback of earlier fires. The bench now
bisects over twelve single fires, each from a settled operating point as
after an integration window. This takes about 13 s a run and resolves 6 uV.

Gain at the hot, low-supply crossings
-------------------------------------

The first OTA met 65 dB at the three corners but gave 63.5 dB at ss, 85 C and
1.08 V and 63.8 dB at ff, 85 C and 1.08 V (``gain``). At 85 C the NMOS sink
unit (W=1 L=8 at 0.5 uA) sat in moderate inversion with only 0.21 V of Vds,
and the input pair's gds was most of the folded-node conductance. We made
these changes:

- NMOS unit W=1 L=8 to W=4 L=8 everywhere, so the sinks run deeper in weak
  inversion at the same Vds.
- NMOS cascodes W=16 L=8, and the sinks and cascodes at one unit (0.5 uA),
  since the cascoded resistance grows as 1/I.
- Input pair W=72 L=4, which halves its share of the folded-node conductance.
- PMOS sources m=8 against 7 units in the ``cmc`` diode.
- Bias diodes ``XMPCD`` L=4 and ``XMNCD`` L=5, which moves headroom from the
  sources to the cascodes at 1.08 V.

On the schematic, ``gain`` then gave 68.9 dB at both hot, low-supply
crossings (``signoff sim signoff/puktrim.toml gain --corner ss_cold --at
temp=85 --at vdd=1.08`` and the same with ``ff_hot``). With the OTA and CMFB
amplifier extracted, the ``gain_crossings`` row gives 68.1 dB at worst (ff_hot,
85 C, 1.08 V, CI run), and ``make crossings`` gives an open-loop ``a0_db`` of
69.8 dB at worst from the ``ota`` bench (ss, 85 C, 1.08 V). The row keeps the
four temperature and supply combinations at every corner.

Gain at the ends of the swing
-----------------------------

The ``gain`` bench steps the output by 0.2 V, so nothing measured the ends of
the 0.8 Vpp swing. A DC transfer of the open-loop OTA at ff, 85 C and 1.08 V
gave 50 dB at a differential output of 0.4 V with the first sizes, because the
PMOS cascode kept about 0.11 V of Vsd, and at least 64.3 dB with the sizes
above (ss, 85 C, 1.08 V). That deck was a schematic run outside the
repository and is not kept, so these two figures cannot be rerun from here.
The ``step`` bench, which is kept, steps the charge amplifier to +0.4 V and
then to -0.4 V, and the ``function_full_swing`` row holds it to 0.5 % at 85 C
and 1.08 V: 0.205 % at worst (ff_hot, CI run, extracted OTA and CMFB
amplifier). The slew case was checked in the same bench: each PMOS source
carries less than the tail plus the DAC on its side, but the output is within
0.03 % of its final value 4 us after each step (``settle_up_pct`` and
``settle_down_pct``, same run), so no fix was needed.

Noise against headroom
----------------------

The resized OTA gives 60.4 nV/rtHz at tt and 69.6 at ff_hot (``noise``,
schematic), and 61.7 and 71.3 with the OTA and CMFB amplifier extracted,
against the stretch row's 60. We tried the PMOS sources (and the
``cmc`` diode unit) at longer lengths, to run them in stronger inversion and
lower their share of the noise. Each figure is a schematic run
(``signoff sim signoff/puktrim.toml BENCH --corner C --schematic``) of a copy
of the cells with the sizes named, which were not kept.

- L=8: 42.6 nV/rtHz at tt and 50.1 at ff_hot, but the gain at ff, 85 C and
  1.08 V fell to 64.3 dB and the CM phase margin to 26 degrees at ss_cold,
  because the larger gate area on ``cmc`` lowers the ``cmc`` pole.
- L=5: 47.8 and 55.9 nV/rtHz, gain 67.0 dB at both hot, low-supply
  crossings, but a CM phase margin of 44.8 degrees at ss_cold.
- L=5 with the CMFB tail halved: 60 degrees, but the CMFB amplifier then slews
  ``cmc`` slowly and ``startup`` takes 22.1 us at ss_cold against 20.
- L=5 with 3 uA in the ``cmc`` diode (m=10 and a 3 uA sink): 60 degrees at
  ss_cold and 66 at ff_hot, but ``startup`` takes 18.7 us at ss_cold
  (2.6 us before) and the power rises by about 1.2 uW.

None of these was kept, because each spends most of the margin of a binding
row on a stretch row. The noise row stays open with its best figure.

Drawing the core
----------------

- The kit's PCell draws at most 10 um a finger, so the layout script splits
  the W=16 cascodes into two fingers and each 18 um unit of the input pair
  into two. LVS merges the fingers, and the extracted netlist simulates them
  finger by finger.
- The ``ota`` block bench read device currents and conductances by instance
  name. Extraction renumbers the devices, so the bench now prints node
  voltages and the AC gain only.
- The 8:7 ratio between the OTA's PMOS sources and the ``cmc`` diode crosses
  the two drawn cells, so it cannot be interdigitated. Its error moves the
  operating point of the CMFB pair, which the CM loop absorbs.
- With the cascodes at L=8 the planted fault that shortened them to L=0.5 no
  longer lowers the gain below 65 dB (67.6 dB at worst). It is kept as a
  listed miss, and a fault on the sinks guards the NMOS side.

Comparator fire with the outputs at the rails
---------------------------------------------

One ``system`` run in fifteen stopped with "timestep too small" at a fire of
the comparator. The recorded draw is sample 20010 of
``signoff sim signoff/puktrim.toml system --corner tt --samples 15 --seed 2 -j 2``
on the cells of commit 5e71edb (schematics). It stopped at 71.0 us, as fire
rose for bit 4 with ``outp`` at 1.074 V and ``outn`` at 0.118 V, and ngspice
named no node. A copy of its deck stopped at the same instant with 100
iterations a time point and after small changes far from the comparator (the
``vcm`` resistor at 10.001 kohm, 1 fF on a source of the charge amplifier), so
the stop is not a tolerance matter.

Between fires the comparator's tail is not driven, so it follows the higher
input up to about 1 V. At the fire the input device on that side turns on
from cut-off, and part of its channel charge is drawn from its drain, which
had only 2 fF of wire and a few fF of junction. A copy of the deck that got
past the edge (with XSPICE's step limit on the bridge inputs relaxed, for
diagnosis only) showed ``drainp`` at 1.71 V, 0.5 V above vdd, so the drain
junction of the precharge PMOS was forward-biased. The comparator alone
(ngspice, no mismatch, inputs held on 2 pF at vdd - 0.13 V and 0.12 V) went
0.50, 0.40 and 0.52 V above vdd at tt, ss and ff, and 0.27 V at tt with the
inputs at mid-rail.

We added 20 fF of cap_cmim from each pair drain to ``vss``. The same
comparator deck then peaks 0.20, 0.15 and 0.24 V above vdd with the inputs at
the rails and 0.09 V at mid-rail, and resolves 1 mV in 1.34 ns at tt (0.99
before), 1.92 ns at ss, 1.08 V and -20 C (1.50 before) and 1.23 ns at ff, 1.32 V
and 85 C (0.93 before). The ``comparator`` bench at tt over its 30 draws gives
``resolve_ns`` of 1.39 to 1.64 and an offset band of 5.5 mV against 9
(``signoff sim signoff/puktrim.toml comparator --corner tt``).

We could not show which Newton iteration failed, because ngspice records no
node for this stop, and one failure in fifteen draws is too rare to compare
rates before and after. ``make mismatch`` reruns the recorded draw and 30
draws at each corner, and ``doc/corners.rst`` lists every run that stops. The
new capacitors are drawn devices, so the same seed now draws other mismatch on
the instances after the comparator.

Model readings taken far from balance
-------------------------------------

The first ``model`` bench read each bit as its step from code 0, with the
output in unity feedback 17 mV from balance. Built up from those steps, code
31 came to -0.26 mV while the same bench read 0.09 mV at code 31 directly
(tt, ``signoff sim signoff/puktrim.toml model --corner tt --samples 2 --seed 1``).
The five low bits set together moved the offset 2 % less than the sum of
their single steps. The DAC currents add, but the input pair in weak
inversion turns them into an input voltage through tanh(Vid / 2nUT), which is
about 2 % short of linear at 17 mV. The model therefore read an integration
offset of 57 mV, where there was less than 1 mV, and chose code 32 against the
controller's 31.

The bench now reads the low bits as steps down from code 31, and the model
builds a code from 31 or 32, whichever lies on its side of the MSB. Codes 0 and
63 are read directly for the range. The same run then gave the controller's
code in both samples and residuals within 0.1 uV of the transistors'.

d_cosim and a second analysis
-----------------------------

The ``model`` bench first ran ``.noise`` ahead of its transient. d_cosim then
printed "This VVP simulation has already run and can not be reused" and
"mismatched XSPICE/co-simulator input counts: 4/0", and the controller
stayed still through the transient. With the noise after the transient, the
operating point of the second analysis had the controller's outputs stale
(``cal`` high where the bench drove it low) and the outputs near 0 V. The
noise now runs on the open-loop core in unity feedback (``benches/model_noise.sp``),
a second circuit sourced by the same ngspice session after the transient.

Controller routing beside the power ring
----------------------------------------

With the flow's own core margin of 17.5 um, the via stacks of the power ring
sat 1 um inside the die edge, against the Metal3 pins. One VDD-to-``clk``
Metal3 spacing violation survived detailed-routing iterations 3 to 15, and
routing took 77 to 91 s (``make flow``). It ended clean, so this cost time
rather than correctness. A core margin of 20 um clears it by iteration 3, and
routing now takes about 10 s.

Comparator ramp of the model bench missed the threshold
-------------------------------------------------------

In the first ``model`` bench the code went from the last unity-feedback
reading (0 with half) to 31 in the same instant that the reset opened. The
charge amplifier then amplified that step, and the ramp meant to cross the
comparator's threshold ran from -48 to -10 mV, so ``cmp`` never changed and
the bench failed (tt, ``signoff sim signoff/puktrim.toml model --corner tt
--samples 2 --seed 1``). The bench now sets code 31 two microseconds before
the reset opens, so the ramp starts from the pre-trim offset and spans
+-20 mV about it.

Parallel layout builds clashed in the kit's PCell library
---------------------------------------------------------

In the ``.ci/run`` of commit 21dc580 two planted circuit faults were not
judged. Their builds (``make -B layout``) ran at the same time, and the kit's
PCell library writes a preprocessed module under a fixed name in the
temporary folder and deletes it after loading. One build deleted
``/tmp/NoFillerStack_code_pre.py`` and ``/tmp/bondpad_code_pre.py`` while the
other was reading them, so both stopped. Earlier runs had not overlapped
that way. Each drawing now runs with a temporary folder of its own (TMPDIR),
and three parallel ``make -B layout`` in separate copies all finished.

Controller after a partial reset
--------------------------------

A runt on ``pgood`` can clear some of the controller's flops and leave the
others. After ``done`` the state is FINISHED (5) and ``trial`` is 0, so
clearing one state bit gave DECIDE or ENTRY. DECIDE with ``trial`` at 0 never
reached the last trial, and the controller cycled through TRIAL, INTEGRATE
and DECIDE with ``rstout`` and ``fire`` pulsing while ``done`` stayed high.
ENTRY loaded code 0 and ran a search with the FINISHED outputs still in
place. The control outputs were registers that changed only on transitions,
so they could also disagree with the state for good.

The controller now checks itself on every edge and returns to PRESET, with
``done`` low, when any of these holds:

- the state is not one of the seven that the sequence uses,
- ``trial`` is not one-hot in TRIAL, INTEGRATE or DECIDE, or is not the first
  trial in ENTRY,
- ``cal``, ``rstout``, ``fire``, ``half`` or ``done`` differs from the value
  that belongs to the state.

Those five outputs are now loaded from the next state alone, and ENTRY loads
the first trial as a constant. A runt that clears ``trim`` and nothing else is
not seen, because every code is legal. Yosys had found the state register as
an FSM and recoded it, which would have replaced the encoding on which this
recovery depends, so the register carries ``fsm_encoding = "none"``.

The ``rtl`` testbench forces each state other than FINISHED after ``done``,
the three search states with three non-one-hot ``trial`` values, four
patterns of cleared flops, a broken ``trial`` inside a search and TRIAL in
bypass. Every case after ``done`` must drop ``done`` on the next edge, run one
whole search to the model's code and keep it for a search time, with no
``rstout`` or ``fire`` while ``done`` is high. The previous controller failed
18 of these 22 cases. PRESET or BYPASSED forced after ``done``, a cleared
``pgood`` synchroniser and TRIAL in bypass passed, because the old sequence
already led from them to a new search or back to bypass. That run used a
copy of the previous controller with its state type replaced by a plain
vector, so that the testbench could force it, and is not kept.

A glitch on bypass
------------------

``bypass`` acted on a single sample after its two-stage synchroniser, so a
glitch that covered one clock edge set the trim to mid-scale and then started
a new calibration with the inputs shorted while the amplifier was in use. A
level on ``bypass`` now counts only once two successive edges after the
synchroniser have seen it, in both directions. This costs one cycle on each
bypass change: ``done`` comes 113 cycles after the release instead of 112
(``controller`` bench, tt, commit 2a3675f), and the bypass outputs come on
the fourth edge. The start from ``pgood`` with ``bypass`` low is unchanged at
112 cycles. A
glitch on the first edge after ``pgood`` holds PRESET for two more cycles, so
that search ends after 114 (``rtl`` testbench, same commit).

Mirror and sinks drawn off centre
---------------------------------

The mirror row of ``puktrim_cmfb_amp`` spread Q3, Q4 and Q5 (13 units) over
two lines by count. The odd counts left one unit of each in the middle of the
mirrored sequence, and the split into lines of 7 and 6 put two units of Q3 in
one line and two of Q4 in the other. The centroids of Q3 and Q4 ended 6.1 um
apart along the row (1.5 unit pitches) and 2.3 um across it, with a unit of Q4
at a line end. The same style placed the single sinks XM9 and XM10 of
``puktrim_ota`` at opposite ends of two lines, 27.2 um and 8.7 um apart, with
no dummies.

Both rows are now one line of a fixed pattern with a dummy at each end. The
letters name the instances in order (A, B, C), every unit is the same kit
device, and the build stops if a letter's count differs from the instance's
m. The build prints the centroid offsets of the matched pairs.

==========================  =================  ================
Row                         Pattern            Offset (x, y)
==========================  =================  ================
XMQ3, XMQ4, XMQ5            ``CCCBAACBBACCC``  0, 0 um
XM9, XM10, XM0              ``CCCABCCC``       9.08, 0 um
==========================  =================  ================

Q4 is the mirror image of Q3 about the row centre, and both are centred on it
(units at -2, -1, +3 and -3, +1, +2 pitches), so a linear gradient cancels and
a quadratic one gives both the same shift. Q5 is centred too.

A single unit cannot share a centroid with another, so XM9 and XM10 sit side
by side in the middle of the tail's six units, one pitch apart. Splitting each
sink into two W=2 fingers would shift its current by the narrow-width effect:
in an operating point with the kit's tt models (gate from a W=4 L=8 diode at
0.5 uA, 0.6 V on the drain) two W=2 L=8 fingers carried 0.479 uA against
0.567 uA for one W=4 device. A common centroid for the sinks therefore needs
two units each in the netlist.

The two rows save a line in each cell. With the cells extracted from commit
dd4a3c4 the figures moved as follows (the earlier ones are from the CI run of
commit 7b5f78a):

=============================================  ==========  ==========
Figure                                         Before      After
=============================================  ==========  ==========
``puktrim_ota`` area                           9429 um2    8602 um2
``puktrim_cmfb_amp`` area                      5564 um2    5041 um2
``core`` gain, ff_hot                          72.2 dB     72.2 dB
``core`` CM phase margin, ss_cold              61.6 deg    62.3 deg
``gain``, ff_hot                               70.2 dB     70.2 dB
``stability`` lower margin, ss_cold            61.6 deg    62.3 deg
=============================================  ==========  ==========

Trim step that followed temperature
-----------------------------------

The first DAC fed its units from a fixed copy of ``ibias``, so the
input-referred step 2 Iu n UT / I1 grew as absolute temperature: 0.450,
0.549 and 0.663 mV at ss_cold, tt and ff_hot in the ``model`` bench, and a
code stored at 27 C drifted by about 30 uV/C for a 10 mV offset. We replaced
the copy with a scale reference (``puktrim_trim_ref``) whose current follows
gm1. The figures below are nominal operating points of the OTA with the new
reference in unity feedback (schematic, outside the project benches), taking
the step as the span from code 0 to code 63 over 63.

- The replica pair first sat at a third of the input pair's size and current,
  with its gates lifted by a PMOS diode from ``vdd``. Its output went
  straight into the replica stack, whose gate sits at only 0.24 V, so the
  replica device ran with 10 mV of Vds. The current difference now leaves
  through a PMOS diode and a mirror.
- With both replica gates about one VSG below ``vdd`` the replica's tail
  cascode went into triode at ss_cold, and its gate level rose with
  temperature while the input pair's stays at ``vcm``. The gates now sit at
  ``vcm``, and the sink's current is returned to ``vcm`` by a PMOS mirror, so
  ``vcm`` carries only their mismatch.
- The step still grew 9 to 15 % from -20 to 85 C at tt. The cause was the
  drain voltage of the replica pair: the kit's NMOS at L=4 moves its current
  by about 0.75 uS times the drain difference (23 nA for 30 mV at 1 uA,
  measured on the pair alone), and the two drains sat up to 80 mV apart,
  against 15 to 20 mV of dV. Doubling L to 8 cut that by a fifth only. Wide
  PMOS loads in weak inversion and a narrow difference diode now set the two
  drains, and the diode is sized to leave ``diff`` 0.1 V below ``dio``, so the
  remaining drain term offsets part of the resistor's positive coefficient.
  The step now moves +3.2 % from -20 to 85 C at tt (+5.0 % with the drains
  within 20 mV).
- A replica at a third of the pair gave a 3.7 % sigma of the step over 12
  mismatch draws, against a window of about +-7 % between the 12 mV range at
  ff_hot and the 0.50 mV step at ss_cold. The replica is now the input
  device at the input tail's current (2.4 % over 16 draws), which costs
  2 uA more than the third-size replica.
- The first benches to run the new cell passed ``vbp`` into the reference's
  ``vcm`` port, left over from an earlier port list. The DAC then ran 15 %
  below the current of the unity-feedback decks, and the calibration at
  ff_hot ended on the last code with +-12 mV of bench offset. Every
  instance now passes ``vcm``, and the ``dac`` bench has a ``vcm`` source of
  its own.

DAC bias settling with the new reference
----------------------------------------

The reference feeds the replica stack with the current difference of the
replica pair, 0.62 to 0.91 uA, where the first circuit used a 1.5 uA copy.
At ff_hot, where the unit current is lowest, ``calibrate_offset`` gave a DAC
scale error of 2.2 % at the first decision (limit 0.5 %) and a residual of
0.60 mV for -12 mV, with units of eight W=1 L=10 devices and 79 replica
stacks. More replica stacks alone cannot help much, because the time
constant tends to that of one unit stack. With four devices a unit the
error fell to 0.05 %, but the 31 to 32 step's sigma rose to 0.13 LSB (``dac``,
five draws at tt), against 0.05 LSB with eight. These runs still had the
``vbp`` miswiring above, which left the unit current about 15 % low, and
eight devices were not run again after it was fixed.

The units are now six devices in series, and the output mirror doubles the
difference into 160 replica stacks. ``calibrate_offset`` then gives 0.024 %
at ff_hot and 0.006 % at ss_cold, and the 31 to 32 step's sigma is
0.085 LSB at tt.

Operating points of the small-signal benches
--------------------------------------------

The ``ac``, ``stability``, ``noise``, ``cmrr`` and ``core`` benches run an
operating point ahead of their analyses and write the output common mode
against ``vcm`` and Vod to ``op.dat``. ``python3 -m puktrim.post op`` prints
them as ``op_vocm_error_mv`` and ``op_vod_mv`` (``op_loop_...`` for the second
copy in ``core``) and fails the run outside these windows:

==========================  ==========  ========================================
Figure                      Window      Correct points (OTA, CMFB amp extracted)
==========================  ==========  ========================================
Output CM error             +-20 mV     -1.6 to +5.4 mV
Vod                         +-30 mV     -0.35 to +0.81 mV
==========================  ==========  ========================================

The correct points span tt, ss_cold and ff_hot, nominal and the five
``cmrr`` mismatch samples of each corner (commit 06e48bc). The CM window is
the specification's CM error limit. Vod is the input offset in unity
feedback, so its window is 2.5 times the 12 mV trim range.

The first run of the check failed ``cmrr`` at ss_cold, sample 4. Dynamic
gmin, true gmin and source stepping had all failed, and ngspice had fallen
back to a transient operating point, which left ``inp`` and ``inn`` at about
30 uV behind the 1 GH inductors. The outputs sat at 0.84 and 0.73 V (244 mV
of CM error, 113 mV of Vod), and the bench had printed 30.4 dB of CMRR with
no error. Each analysis finds its own operating point, so the fallback can
strike one analysis and not the next. With the ``op`` in front, the first
``ac`` converged and the second fell back, and the bench printed 107.5 dB.

We made two changes:

- Every small-signal deck turns the fallback off (``optran 1 1 1 0 10u 0``),
  so a failed operating point is an ngspice error and the run has no value.
  A converged point is a DC solution, and the window checks that it is the
  amplifier's.
- ``cmrr`` raises ``itl1`` and ``itl2`` to 1000, with which samples 3 and 4
  converge at ss_cold. A nodeset of ``vdd/2`` on ``cms`` and ``cmc`` was
  tried first. It cured sample 4 and broke sample 3.

``cmrr`` at ss_cold now gives 88.6 to 106.1 dB over its five samples. The
other benches' figures did not move.

Calibration time from pgood
---------------------------

The binding ``cal_cycles`` row counts from the ``bypass`` release. The
``calibrate_offset`` bench, with ``pgood`` at the end of the supply ramp
(10 us) and the clock from 11 us, now writes ``clk``, ``pgood`` and ``done``,
and its post counts the rising edges of ``clk`` after ``pgood`` rises, up to
``done``. The count is 112 cycles at tt, ss_cold and ff_hot for each of the
+12, -12 and +6 mV offsets (commit 9957c96, OTA and CMFB amp extracted),
against the 120 of the ``cal_cycles_from_pgood`` row.

Model fitted to the controller's answer
---------------------------------------

The ``model`` bench read the integration gain G and offset Vi from two
integrations after ``done``, at the code that the controller had found, so
G V + Vi was fitted exactly at the last decision. The model then agreed with
the transistors by construction, and a wrong Vi, a code-dependent
integration offset or a shifted comparator threshold would all have passed.
Every reading is now taken before ``pgood``: the two integrations run at
code 31 with the half cell off and on, between the comparator ramp and the
controller's start, so the model predicts the code and the residual from
block readings alone. The controller's own sequence starts 40 us later than
before (five phase periods), so its windows keep their place against phi1 and
phi2.

The deck also takes a bench offset in series with the OTA's ``inp`` gate
(``--at vos=VOLTS``). The bench derives that cell from the top cell at run
time, so it follows whatever the top cell wires. We used it to look for a
draw where the model and the controller disagree, near the boundary between
codes 31 and 32 at tt (nominal, ``signoff sim signoff/puktrim.toml model
--corner tt --samples 0 --at vos=...``):

.. list-table::
   :header-rows: 1

   * - Bench offset (mV)
     - Model's code
     - Model's residual (mV)
     - Transistors' code
     - Transistors' residual (mV)
   * - 0.118
     - 31
     - 0.2411
     - 31
     - 0.2411
   * - 0.1226
     - 32
     - -0.2856
     - 31
     - 0.2457
   * - 0.125
     - 32
     - -0.2832
     - 32
     - -0.2833

At 0.1226 mV the codes differ. The model's MSB decision there sits 2 uV above
its threshold at the comparator (0.01 uV at the input), while the comparator
threshold is read from a ramp in 2 mV steps, so the model places the boundary
only to about 5 uV at the input. The transistors' boundary lies between 0.1226
and 0.125 mV. A residual error of 0.53 mV at such a draw is one step, and the
``model_agreement`` row, which runs without a bench offset, does not see it.

Feedback factor and settling of the charge amplifier
----------------------------------------------------

The model took beta = Cf / (Cf + Cin) = 0.5, but the W=72 L=4 input pair adds
its own capacitance at each input, and the model's records ran at 1 MHz with
no settling term. The ``model`` bench now reads the OTA on the open-loop core
in two more circuits of its ngspice session, with the phases held:

- Cp and Cfb from the input admittance at 10 kHz under a differential drive.
  A coupling Cfb from an output to the input that Cf ties it to carries
  jw Cfb (1 + A), so the real part of the admittance gives Cfb and the
  imaginary part then gives Cp.
- Gm and the output capacitance C0 from Im(1/A) at 100 kHz, with and without
  1 pF more on each output.
- The output current with the pair fully switched (0.3 V apart), with both
  outputs held at mid-rail.

At tt (nominal, OTA and CMFB amplifier extracted) Cp is 0.780 pF per side,
Cfb 0.108 fF, Gm 39.5 uS and C0 2.22 pF, so beta is 0.360 and the amplify
loop's bandwidth 0.79 MHz. The fully switched output current is 1.03 uA,
about a third of the 3 uA tail. We did not find which device limits it.

Cfb is small but not negligible, because it adds to Cf. It is 0.051 fF on
``inp`` and 0.165 fF on ``inn``. The difference matches the extracted wiring
(0.09 fF from ``inn`` to ``outp``, which adds to that side's Cf, and 0.03 fF
from ``inp`` to ``outp``, which subtracts), and the common 0.08 fF comes
through the OTA itself, which we did not trace further. A model with Cp alone gave a charge error of -0.0755 % against the transistors'
-0.0863 %. With Cfb it gives -0.0863 %, and the ``model_charge_error`` row
holds the difference against 0.005 %:

.. list-table::
   :header-rows: 1

   * - Corner
     - Cp (pF)
     - Cfb (fF)
     - Beta
     - Model's charge error (%)
     - Transistors' charge error (%)
   * - tt
     - 0.780
     - 0.108
     - 0.360
     - -0.0863
     - -0.0863
   * - ss_cold
     - 0.791
     - 0.115
     - 0.358
     - -0.0832
     - -0.0867
   * - ff_hot
     - 0.781
     - 0.145
     - 0.360
     - -0.1055
     - -0.1024

These are the nominal runs of ``signoff sim signoff/puktrim.toml model``
at each corner (OTA and CMFB amplifier extracted). The row is judged on the nominal
circuit, because a mismatch draw moves the Cin/Cf ratio by about 0.055 %
(sigma, 1 % over the square root of the area in um2 for each cap_cmim), which
no block reading gives. The two samples at tt differ from the model by
0.032 % and 0.035 % for that reason.

The records now run at 125 kHz, the period of phi1 and phi2, with 3.8 us for
each phase. A cycle settles through reset (beta = 1, load C0 + Cin + Cp) and
amplify (load C0 + (Cf + Cfb)(1 - beta)), each exponential with its own time
constant and never faster than the fully switched output current allows.
What reset leaves reaches the next output through (Cin + Cp) / (Cf + Cfb).
At 125 kHz a 0.2 V step leaves at most 0.2 uV (ff_hot), while at 1 MHz the amplify phase
is still slewing at its end (``doc/records.rst`` has the table).

The white noise sampled as the reset opens now reaches the output through
(Cin + Cp) / (Cf + Cfb). Charge balance on the input node over one cycle gives
an output of -en_amplify / beta + en_release (Cin + Cp) / (Cf + Cfb), with en
the OTA's input noise at the end of each phase, so an error slower than a
cycle (offset and flicker) reaches the output once. The white power of each
phase is scaled from the unity-feedback .noise run by its own load and
feedback factor.

Slew reading in the small-signal circuit
----------------------------------------

The first copy of the core with held outputs sat in the same circuit as the
noise and AC copies. Its DC sweep needed source stepping at its first point
and took 36 s of the 48 s of that circuit, and a transient of the same circuit
stopped with "timestep too small" at the reference node of the AC copy, whose
1 F drive capacitors and 1 GH inductors it could not step. The held copy now
runs alone in a third circuit (``benches/model_slew.sp``), where the sweep
converges by gmin stepping in about 3 s.


Stored code across the whole temperature range
----------------------------------------------

With the DAC's scale reference a code stored at 27 C holds 0.5 mV at -20 and
85 C for five mismatch draws and for bench offsets of +10 and -10 mV, with a
worst drift of 3.57 uV/C (``make recalibration``, tt, schematic, circuits of
commit 99f0c6a, ``doc/corners.rst``). A code stored at one end of the range
and used at the other sees 105 C, and there one case fails. A +10 mV offset
calibrated at 85 C got code 53 with 0.206 mV left, and the same code read
0.558 mV at -20 C.

The cause is the trim step's own temperature dependence. The pre-trim offset
of the bench offsets moves by less than 0.04 uV/C, while the correction of
code 53 falls from 9.889 mV at 85 C to 9.535 mV at -20 C (3.6 %, a step of
0.450 to 0.433 mV). A residual near half a step at the calibration leaves
only 0.29 mV for that walk.

The cells are unchanged here. To hold 0.5 mV over 105 C at the 12 mV end of
the trim range with half a step (about 0.23 mV) left at the calibration, the
correction may change by no more than about 2.3 % over the range, an estimate
from these runs. Until the step is that flat, ``pgood`` must be pulsed again
after a large temperature change. The shortest hold of the runs is 88 C (the
case above), and at the 12 mV end the same scaling (0.36 uV/C for each mV of
correction) gives about 60 C, an estimate.

Model bench operating point at ss_cold
--------------------------------------

With the trim reference in place, the open-loop copy in ``model_noise.sp``
found no DC solution at ss_cold, and ngspice fell back to a transient
operating point in each ``ac`` run. The transconductance read from the two
load cases then came out negative, and the model bench stopped (first
``.ci/run`` after the reference). The deck now allows 1000 iterations for
the operating point, as ``cmrr`` does, and stops on a failed one instead of
falling back. The nominal run at ss_cold then reads Gm = 46.3 uS and 2.0 pF
at the output, the values of the circuit before the reference.

Planted faults against the centroid rows
----------------------------------------

The first ``.ci/run`` with the centroid rows failed two planted faults at
their build: ``weak_cmc_diode`` gives Q5 three units where the mirror row's
pattern has seven, and ``short_nmos_sink`` gives the sinks a length that no
longer matches the tail's units, and the layout script stopped on both. A
fault that cannot be drawn is no catch. The script now draws a centroid row
whose netlist no longer fits its pattern as one mirrored line for each unit
size, between dummies, so the changed devices reach the extracted netlist.
Both faulted layouts then extract (LVS matched), and the nominal layout is
unchanged.

Trim DAC stubs too close to the drain columns
---------------------------------------------

In the first drawing of ``puktrim_trim_dac`` the outer Metal2 tracks of the
middle bundle sat 0.44 um from the units' drain columns. A stub that leaves
the opposite unit for such a track ends 0.19 um past its via, so it came
0.17 um from the drain column's Metal1, against 0.18 um (M1.b, 25 places in
the kit's DRC run by ``signoff run signoff/puktrim_core.toml --only drc``).
The outer tracks now sit 0.48 um from the drain columns, and the cell is DRC
clean.

Wire loads in the trim decks refused by LVS
-------------------------------------------

``cells/puktrim_trim_dac.spice`` and ``cells/puktrim_trim_ref.spice`` still
carried their estimated wire loads (``Cw1`` and up) when both cells were
first drawn, and ``signoff run signoff/puktrim_core.toml --only lvs`` refused
them as ideal elements. A drawn block loses its estimated wire loads, because
the extracted netlist brings the drawn wiring's own capacitance, so the loads
left both decks.

A trim that can be drawn
------------------------

The previous DAC had 65 unit stacks of six W=1 L=10 devices and a replica
of 160 stacks on ``vbdac``, about 13,500 um2 of gate and 1,350 gates once
drawn, and the replica was that large only so that ``vbdac`` settled before
the first decision. We first looked at a MOS current-division (M-2M) ladder
fed with 64 Iu, and then built a segmented unit array with a smaller bias
diode instead. The exploration decks below ran outside the project benches
(kit mismatch sections, seeds 1 to N, schematic), and their figures are
nominal unless a sigma is given.

The ladder failed on the thin oxide's gate current:

- A bare ladder of 22 units, each eight W=1.2 L=10 devices in series, with
  an ideal 0.64 uA root sink and the branch ends at 0.6 V, gave a 31 to 32
  step of 1.13 to 1.15 LSB at tt for a common gate between 0.6 and 0.85 V,
  and 1.67 to 1.78 LSB at ff_hot. The ladder's gate current was 5.7 to
  7.1 nA at tt and 29 to 33 nA at ff_hot, against a unit current of about
  10 nA. It hardly falls with the gate voltage, because the root sink fixes
  the current, so the root node follows the gate and the units keep their
  gate-to-channel voltage.
- A W=10 L=10 sg13_lv NMOS at 0.3 V of drain passes 1.7, 25 and 211 pA/um2
  of gate current at 0.3, 0.6 and 0.9 V of gate at ff_hot (0.22, 3.9 and
  36 pA/um2 at tt). A ladder needs its units in strong inversion for
  matching, where its gate sits near 0.9 V, and the first split then
  carries 64 times its error into the 31 to 32 step.
- At 0.85 V of gate the 31 to 32 step had a sigma of 0.069 LSB over six
  draws at tt on top of the 1.19 LSB mean, so the gate current dominates.

A binary array of unit devices keeps the gate near 0.2 V, but the 31 to 32
step then switches all 63 units, and its sigma is sqrt(63) times the unit's.
Single W=1 units under an ideal bias gave 0.089 and 0.075 LSB at tt for
L=60 and L=80 (20 draws), and 0.103 and 0.086 LSB at ss_cold, so a
quarter-LSB 3-sigma band needs more than 110 um2 a unit. With the three
upper bits decoded into seven thermometer segments of eight units, the step
switches one segment against the 4, 2 and 1 unit cells, 15 units, and its
sigma falls by about two. W=1 L=40 segmented units gave 0.062, 0.053 and
0.045 LSB at ss_cold, tt and ff_hot under an ideal bias.

Sizing of the array:

- The unit current is Iu = s gm1 / 2, about 10 nA for a 0.44 mV step. At
  W=1.2 L=48 the unit sits in moderate inversion, with ``vbdac`` at 0.10 V
  (ff_hot) to 0.25 V (ss_cold), where its gate current is about 0.1 nA and
  the same for every unit, so it scales the DAC and leaves the steps equal.
- In the ``dac`` bench (whole reference, 30 draws of seed 11), W=1 L=40
  units with equal switches left the band at 0.745 LSB at ss_cold; W=1.2
  L=48 units gave 0.796 to 1.186 LSB (seed 5: 0.870 to 1.134).
- Each steering switch has one W=1 L=0.5 finger a unit. With one W=1
  switch per cell the segment's switch dropped tens of millivolts more than
  the binary cells', and the units' drain conductance (about 20 %/V at this
  length) took 3.5 % off the step. Single wide fingers left 3 % at ss_cold
  through the narrow-width effect. With fingers the nominal step is 1.000
  LSB at every corner.
- 48 diode units carry the reference's 48 Iu, so the gate charges with
  0.46 uA. With 16 units of L=80 the array's current was still 33 % low
  20 us after the supply ramp. ``calibrate_offset`` with ``pgood`` at the
  ramp end gives a scale error before the first decision of 0.074, 0.036 and
  0.178 % at tt, ss_cold and ff_hot (schematic).
- Two units in series gave 0.45 LSB for the half cell, and a unit split
  under two equal devices 0.45 too, because a stack's extra source and drain
  edges weaken it. The half cell is one unit under a W=1.2 L=35 device, 0.49
  to 0.51 LSB over the corners.

The reference keeps the full-width replica pair and its 3 uA tail. Its
current difference gm1 dV is halved into the 48 diode units, so the step is
2 dV / 48 for equal gm. Changes against the previous reference:

- dV comes from one 0.6 uA branch from a PMOS copy of ``vbp`` through two
  rppd halves to an NMOS sink, with ``vcm`` at the middle. With a cascoded
  sink ``vcm`` carried the 100 nA difference of the two copies at tt. An
  uncascoded sink sits at the drain voltage of the bias's ``vbp`` pull-down,
  and ``vcm`` carries 16, -3.5 and 31 nA at tt, ss_cold and ff_hot.
- With a one-to-one difference mirror dV was 8.5 mV, and the replica's own
  offset gave a step sigma of 4 % over ten draws. Two to one doubles dV to
  about 17 mV for 2.4 %. The difference costs no supply current, because it
  is part of the tail's.
- A quarter-size tail cascode lowered the step by 4 % and a half-size load
  mirror by 13 % through the replica's drain voltages, so both stay as the
  OTA's.
- The reference draws 4.03 to 4.10 uA from ``vdd`` over the corners, against
  5.55 uA before.

The sizing in equations, with s the step, gm1 the input pair's
transconductance, sigma_u the relative sigma of one unit's current, r the
difference mirror's ratio and K the number of diode units:

- Iu = s gm1 / 2, and the replica gives Iu = r gm1 dV (1 - c) / K, so
  s = 2 r dV (1 - c) / K, with c the replica's tanh compression (about 2 %
  at 17 mV). With r = 1/2 and K = 48, s = dV / 48.
- The 31 to 32 step switches 8 units on and 7 off, so its sigma is
  sqrt(15) sigma_u in LSB, against sqrt(63) sigma_u for a binary array. A
  quarter-LSB 3-sigma band needs sigma_u below about 2 %.
- The bias diode charges ``vbdac`` with K Iu, 0.46 uA, against about 30 pF
  of unit gate, and its small-signal time constant is C nUT / (K Iu), about
  2 us.
- The range on the weaker side is about 31.5 s, so s above 0.38 mV covers
  12 mV.

Against the budgets set for the drawn trim, with the segments of four of
"A trim of a product's size" (``signoff run signoff/puktrim.toml`` and
``signoff/puktrim_core.toml`` on the working tree of commit 8358f36,
extracted, unless named):

==================================  ==============================  ==============================
Budget                              Segmented array (built)         M-2M ladder (bare, not built)
==================================  ==============================  ==============================
DAC and reference, drawn            6,840 um2 (3,111 and 3,729)     not drawn
``system``, extracted / schematic   1.31 in CPU time (``make        not run
                                    runtime``, commit 8f9f0a9)
Reference supply current            3.64 to 3.77 uA (nominal)       same reference
Supply power at tt                  18.5 uW                         not run
Step at tt, ten draws               0.422 to 0.461 mV               set by the reference
31 to 32 step, 3 sigma over 30      0.792 to 1.209 LSB (ss_cold)    1.7 LSB nominal at ff_hot
==================================  ==============================  ==============================

The segments of eight missed the area with 18,165 um2, because the 3-sigma
DNL band needed 58 um2 a unit and 48 of the 112 units were the bias diode.

Draw stopped by a NaN in the trim reference's resistor
------------------------------------------------------

Draw 20001 of ``make sim`` (``signoff sim signoff/puktrim.toml system
--corner tt --samples 2 --seed 2``, circuit of commit 829ef1c, the OTA and
CMFB amplifier extracted) stopped with "timestep too small" at 90.0 us. That
is the comparator fire for bit 3, with ``outp`` at 0.274 V and ``outn`` at
0.927 V after 16 cycles of open-loop integration. The last accepted point
has ``fire`` at 0.38 V on its 2 ns ramp, and nothing in the comparator has
moved yet.

We recompiled the kit's ``r3_cmc`` model with a print of its terminal
voltages on every evaluation (OpenVAF, same source), and the copy stopped at
the same instant. In the first rejected step (0.58 ns) the Newton iterates of
``vcm`` and ``gn``, the two ends of ``XRD``, went from 0.60 and 0.58 V to
1.17 and 1.64 V, then -9.6 and -10.6 V, then hundreds of volts, and reached
9e11 V at the 31st iteration. The model printed its vmax warning there and
returned NaN. ngspice starts each retry from the last iterate, so every
retry began from NaN and the step was cut from 0.58 ns to 1.25e-19 s. No
node is named, because the convergence test meets NaN before a node.

The stop sits on a knife edge. Each of these copies runs to the end: ``rcm``
at 10.001 kohm, 1 fF more on ``gn``, the comparator's inputs fed through
ideal buffers, or the kit's PSP model recompiled from its own source. The
KLU solver stops at the same instant. With ``XRD`` replaced by an ideal
39.67 kohm resistor and 10.9 fF at each end, and the kit resistor kept on
two dummy nodes so that the mismatch draws stay in order, the run follows
the failing one to within 0.1 mV up to 90 us and finishes. A further 16
draws of seed 3 all finished.

During a fire with the outputs near the rails, ``vcm`` dips by 4.4 mV and
``gn`` by 2.4 mV for about 0.1 us (draw 20001 with ``rcm`` at 10.001 kohm).
``cms`` and ``inp`` move by 7 to 8 mV at the same time, and both face
``vcm`` through a gate or an open switch. The reference's dV falls from 20.3
to about 17 mV while the dip lasts. ``gn`` is held
only by the resistor from ``vcm`` and a cascoded sink, and ``vcm`` by the
bench's 10 kohm and a cascoded PMOS source, so the Newton update on the two
ends is barely restrained.

For the reference's redesign:

- Keep the rppd resistor off nodes that only current sources and the
  bench's ``vcm`` pin hold. One end should sit on a low-impedance node
  inside the reference (a diode-connected device or a follower's source).
- Derive dV from a copy of ``vcm`` rather than from the pin that the
  comparator's kickback reaches.

A single draw cannot prove a fix, because a change of 1e-4 anywhere also
removes this stop. The redesigned reference must run ``make mismatch`` (30
draws at each corner) with no stop.

Trim cells redrawn for the final sizes
--------------------------------------

The trim DAC now has W=1.2 L=48 units and W=1 L=0.5 switch fingers (m = 8,
4, 2, 1), and the reference lost the delta-V cascode, so both cells were
drawn again. The figures below are from the drawn GDS of commit f20abfa
(``make layout``) and its extraction (``signoff extract``).

==================  ================  ============  ==================================
Cell                Drawn             Gate area     Centroid offsets (x, y)
==================  ================  ============  ==================================
puktrim_trim_dac    105.52 x 109.63   6,560 um^2    c3 to cb2+cb1+cb0 -3.87, -0.10 um
                    = 11,568 um^2                   c3 to vbdac and c6 to c0 0, 0 um
puktrim_trim_ref    61.62 x 87.58     2,340 um^2    XMR1 to XMR2 and XML1 to XML2
                    = 5,397 um^2                    0, 0 um
==================  ================  ============  ==================================

Together the two cells took 16,965 um^2 against a target of 10,000 um^2, so
the target is missed. The DAC's units alone have 6,450 um^2 of gate, which
leaves no room for the reference within the target. The resistor halves
later grew from 55 to 70 um for the step of the extracted reference (see
"Wide single fingers in the trim schematics"), which widened the reference
to 75.32 x 87.58 um = 6,597 um^2 and the pair to 18,165 um^2.

The DAC keeps its unit lines, two units to a line with their drains toward
the middle bundle. At a line pitch of 1.41 um, 28 lines between two tie
strips would put the middle lines about 22 um from a tie (LU.b allows 20 um),
so the 56 lines fall into three blocks of 19, 18 and 19. The worst tie
distance is now 15.6 um (``make rules``). The segment c3 and the binary cells
sit in the middle of the centre block, and the upper half is the point
mirror of the lower. The x offset of c3 against the binary cells comes from
cb0, whose mirror slot holds the half cell's unit.

The 128 switch fingers do not fit one row over the 97 um of array, so they
form two rows. The first row (c6, c5, c4) sits right of the bundle, beside
the half cell's upper device, and drops to the Metal3 channel on Metal2. The
second row holds the other cells and drops on Metal4 over the first. Channel
lines share a level wherever their spans leave room. Most of them cross the
bundle, so this saves only three of 14 levels.

The DAC's area is split roughly as follows:

- the unit lines with their Act.b gaps and diffusion ends take 7,600 um^2
- the block ends (dummy lines, vbdac bands and tie strips) take 1,900 um^2
- the switch rows, the channel and the ring's top side take 1,400 um^2
- the middle bundle takes 540 um^2, and the ring's sides take 250 um^2

The reference has a drawer of its own. Every line is a row of groups, and
each group is one PCell whose fingers share their diffusions. The Metal2
tracks run over the actives, Metal3 straps join the lines over the devices,
and tie strips are placed only where LU.b needs them and at the well edge.
The two 94 um pair lines of the first drawing became two lines of eight
W=9 fingers (``AABBBBAA`` and ``BBAAAABB``) between dummies, and the load
mirror has the same form (``AABBAABB`` and ``BBAABBAA``). The tail, the
difference mirror and the cascodes share lines with the other small devices.

The width is set by the rppd stack (58 um, the resistors' 55 um bodies) and
by the tail sinks with XMDN (59 um). The pair and load lines are 45.5 um
long, and about 10 um of each line is its dummies. The n-well costs about
4 um of height at its lower edge (p-tie, well gap and n-tie) and 3 um at its
upper edge. Overall the cell is 43 % gate.

Switch strips past the DAC array
--------------------------------

The first build with the new netlist stopped with "the switch strips run
65.66 um past the array". The switches are now W=1 fingers with m up to 8,
128 fingers in all, and the strip drawer read W without m. It now counts
W times m, and the strips form the two rows described above.

Switch gate pads below the Metal1 area
--------------------------------------

The gates toward foldn interleave with those toward foldp, so they now rise
to Metal2 through a Metal1 pad on each contact. In the first run those pads
were 0.21 x 0.29 um, below the 0.09 um^2 of M1.d (64 places), and a via1 on
the 0.26 um Metal1 bars had too small an end enclosure (V1.c1, 11 places in
``signoff run signoff/puktrim_core.toml --only drc``). The pads are now
0.26 x 0.35 um and the bars 0.30 um wide, and the cell is DRC clean.

Reference gate bar across a dummy
---------------------------------

The first compact reference failed LVS with gp merged into vss. The gp bar
of a pair line ran along the line to a strap beyond its last head and
crossed a dummy's shorted head, which sits at the same height. A bar now
stays over its own heads, and it reaches a strap outside its span on Metal2.

Reference ties and short tracks
-------------------------------

The kit's DRC then reported pSD.j (six places), because a tie strip followed
a line 0.25 um from its gates, and M2.d (six places), because a track with a
single via was 0.38 x 0.30 um. A tie now keeps 0.5 um from the nearest line
feature, and every track runs 0.25 um past its last via, so it is at least
0.15 um^2.

Wide single fingers in the trim schematics
------------------------------------------

The reference was first sized on its schematic, where the replica pair (W=72)
and the load mirror (W=64) are single fingers. The drawn cell has fingers of
9 and 8 um, and the kit's model gives very different currents for the two:
a diode-connected PMOS at 1.5 uA has a VSG of 0.497 V as one W=64 L=4 finger
and 0.347 V as eight W=8 fingers (tt, a deck outside the project benches),
and an NMOS W=72 L=4 diode at 1.5 uA has a VGS of 0.093 V against 0.140 V.
With the reference extracted the step fell from 0.44 to 0.37 mV and the range
to 11.5 mV at tt. The resistor halves went from 55 to 70 um, tuned on the
extracted reference, which gives a step of 0.425 to 0.465 mV over ten draws
at every corner. Every bench runs the drawn cells, so only the schematic runs
(``--schematic``, LVS) see the single fingers.

Core bench operating point at ss_cold
-------------------------------------

With both trim cells extracted, ``core`` (two copies of the circuit in one
deck) failed its operating point at ss_cold: gmin and source stepping both
gave up, with rppd's vmax warning on the reference's resistors. The single
copy in ``ac`` converged. ``core`` now allows 1000 operating-point
iterations, and gives 73.1 dB and a CM margin of 61.2 deg there, with the
output common mode 0.29 mV from ``vcm``.

Metal2 area at the resistor ports
---------------------------------

The longer resistors moved one of the reference's resistor port tracks so
that it served a single via, and the track was then only 0.38 by 0.30 um,
against 0.144 um2 (M2.d in the kit's DRC). Port tracks now reach 250 nm past
their last via, as the line tracks do.

Model readings away from mid-scale
----------------------------------

The review's held-out run of the ``model`` bench, with bench offsets of
+4.1 and -7.7 mV and two samples at each corner, failed ``model_agreement``
at every corner (1.3 to 10.3 mV against 0.15 mV). The model chose code 0
where the transistors chose 14 to 16, and 43 to 63 where they chose 40 to
42. The bench read the integration gain and offset at code 31, where a few
millivolts of offset drive the open-loop integration into the rails: at tt
with -7.7 mV it read a gain of 14.6 instead of 151 and an integration offset
of -857 mV. The ``model_agreement`` row in CI runs without a bench offset,
where mismatch alone keeps the code within a few steps of mid-scale, so it
did not see this.

The gain, the comparator ramp and both integrations are now read at a code
that the model chooses from its own held-code offsets, inside the one
transient, because d_cosim does not survive a second one:

- The transient stops just after the last held-code slot
  (``stop when time > 111.96u``).
- The control section writes the record so far and runs
  ``python3 -m puktrim.model_bench --choose``, which builds the offset of
  every code from the held-code offsets as the model does, picks the code
  whose offset with the half cell on lies nearest zero, and writes that
  code's bench lines to an ngspice raw file. The search's closest decision
  is then a trial that the bench has integrated, rather than one that the
  model extrapolates to.
- The control section loads the file, sets the sources ``vchoose5`` to
  ``vchoose0`` with ``alter``, and resumes. These sources are in series with
  the held-code sources, which are low from 112 us.

d_cosim carried on through ``stop``, ``alter`` and ``resume`` (ngspice-45),
and the controller calibrated as before. After the run the bench checks that
the trim lines held one code from 112.5 to 197.2 us and that it is the code
its selection gives from the whole record, and it fails if an integration
ends beyond 0.4 V.

Offsets built from the steps about mid-scale lie off at a code far from it,
because the pair then balances the DAC at several millivolts of input, where
the tanh compression differs from mid-scale. At tt with -7.7 mV (seed 7,
sample 1, code 16) the built residual was 22 uV off the transistors'. The
bench now reads the offset at the chosen code in unity feedback (113.5 to
113.95 us, before the reset opens), and the model moves its built offsets to
meet that reading. A window from 113 us read 8 uV off at ss_cold, where the
output still rings 1.3 us after the code changes.

Loading a raw file advances ngspice's plot counter, so the noise spectrum of
the open-loop core became ``noise2`` and ``setplot noise1`` in
``benches/model_noise.sp`` failed. That deck now selects the plot before the
integrated noise (``setplot previous``).

Charge error away from mid-scale
--------------------------------

With the integrations fixed, the model's charge error still missed the
transistors' away from mid-scale: by 0.024 % at ff_hot with -7.7 mV, 0.0075 %
at ff_hot with +4.1 mV and 0.0070 % at tt with -7.7 mV (nominal, held-out
bench offsets), against 0.005 %. There were two causes.

- The gain was read between output levels of +0.2 and -0.2 V, while the
  charge step runs from 0 to +0.2 V. Away from mid-scale the gain differs on
  the two sides of zero: at ff_hot with -7.7 mV it was 69.50 dB over
  +-0.2 V and 70.39 dB over the step. The bench now holds the output at
  +0.2 V from 115 to 135 us, and the model reads the gain from 0 to +0.2 V
  (70.56 dB in the same case).
- The output drifts in amplify, with a sign that follows the offset that
  the trim cancels, while ``vid`` stays put. After the charge step of the
  same nominal runs it drifted by +2.17 uV/us at ff_hot with -7.7 mV,
  -1.52 uV/us with +4.1 mV, about 0.3 uV/us at tt and none at ss_cold.
  We take it to be leakage of the input nodes through the pair, which the
  trim leaves unbalanced. Over the 12.55 us between the bench's hold and
  step windows that is 0.014 % of the step at ff_hot. The model reads the
  drift at +0.2 V over two whole phase periods (118.95 to 134.95 us), so the
  ripple of the sense phases cancels, and adds it over the same span.

Nominal runs of ``signoff sim signoff/puktrim.toml model --samples 0
--at vos=0,0.004,0.01`` at each corner (commit cb99e1a, OTA and CMFB
amplifier extracted) then gave:

.. list-table::
   :header-rows: 1

   * - Corner, bench offset
     - Codes, model and transistors
     - Residual difference (mV)
     - Charge error, model and transistors (%)
     - Drift (uV/us)
   * - tt, 0
     - 31, 31
     - 0.00002
     - -0.0861, -0.0852
     - -0.05
   * - tt, +4 mV
     - 40, 40
     - 0.00002
     - -0.0889, -0.0880
     - -0.39
   * - tt, +10 mV
     - 53, 53
     - 0.0094
     - -0.0943, -0.0928
     - -1.06
   * - ss_cold, 0
     - 31, 31
     - 0.0044
     - -0.0837, -0.0864
     - -0.01
   * - ss_cold, +4 mV
     - 40, 40
     - 0.0082
     - -0.0850, -0.0876
     - -0.14
   * - ss_cold, +10 mV
     - 53, 53
     - 0.0245
     - -0.0879, -0.0910
     - -0.39
   * - ff_hot, 0
     - 31, 31
     - 0.00001
     - -0.1014, -0.1006
     - -0.45
   * - ff_hot, +4 mV
     - 40, 40
     - 0.0011
     - -0.1113, -0.1103
     - -1.91
   * - ff_hot, +10 mV
     - 54, 54
     - 0.0003
     - -0.1258, -0.1255
     - -4.05

In that commit the code was chosen where the two integrations, half cell off
and on, lay most evenly about zero, which is one code above the final code
in a quarter of draws. Where it was (tt and ss_cold at +10 mV, ss_cold at 0
and +4 mV), the residual is the reading at the chosen code less one built
step, and differs by up to 24 uV.

Commit 612a040 then chose the code whose offset with the half cell off lies
nearest zero, where a search with an ideal comparator ends. On the held-out
draw at tt with +4.1 mV (seed 7, sample 1) that code was 42. The search's
last decision, code 43 with the half cell on, lay 7 uV below balance, and
the model, extrapolating from the integrations at code 42, chose 42 where
the transistors chose 43 (0.446 mV, ``signoff sim signoff/puktrim.toml
model --corner tt,ff_hot --samples 2 --seed 7 --at vos=0.0041,-0.0077``).
The bench now takes the code whose offset with the half cell on lies
nearest zero, so that the closest decision is itself integrated. For that
draw this is code 43, as the first rule also chose.

Model agreement across the trim range
-------------------------------------

The review's held-out offsets, +4.1 and -7.7 mV with two samples of seed 7,
now give the transistors' code in every run that finished (``signoff sim
signoff/puktrim.toml model --samples 2 --seed 7 --at vos=0.0041,-0.0077``,
OTA and CMFB amplifier extracted):

.. list-table::
   :header-rows: 1

   * - Corner, bench offset
     - Codes, model and transistors (nominal, 1, 2)
     - Worst residual difference (mV)
     - Charge error difference, nominal (%)
     - Run
   * - tt, +4.1 mV
     - 40, 40; 43, 43; 39, 39
     - 0.0016
     - 0.0013
     - commit c919b10
   * - tt, -7.7 mV
     - 14, 14; 16, 16; 12, 12
     - 0.0002
     - 0.0002
     - commit 612a040
   * - ss_cold, +4.1 mV
     - 40, 40; 42, 42; stopped
     - 0.0107
     - not comparable
     - commit 64a5e67
   * - ss_cold, -7.7 mV
     - 14, 14; 16, 16; stopped
     - 0.0085
     - not comparable
     - commit 64a5e67
   * - ff_hot, +4.1 mV
     - 41, 41; 43, 43; 39, 39
     - 0.0002
     - 0.0001
     - commit 612a040
   * - ff_hot, -7.7 mV
     - 14, 14; 16, 16; 11, 11
     - 0.0004
     - 0.0015
     - commit 612a040

The run column names the commit of the deck. The figures of the 612a040
runs are from the bench's Python of commit 27a0154, and those of the
64a5e67 runs from that of commit 2c39000, on the same records. The ss_cold
rows therefore come from the first version of the bench, which read the
gain over +-0.2 V and the offset at the chosen code from 113 us. Sample 2 at
ss_cold stopped in the open-loop core (below).


The rows ``model_agreement_trim_range`` and ``model_charge_error_trim_range``
run the ``model`` bench with bench offsets of +8.5 and -8.5 mV, which put
the code near 12 and 51 at every corner. With ``signoff sim
signoff/puktrim.toml model --corner tt,ss_cold,ff_hot --samples 2 --at
vos=0.0085,-0.0085`` (deck of commit 612a040, figures from the bench's
Python of commit 27a0154 on the same records, OTA and CMFB amplifier
extracted) the model found the transistors' code in all 17 runs that
finished:

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes at +8.5 mV (nominal, 1, 2)
     - Codes at -8.5 mV (nominal, 1, 2)
     - Worst residual difference (mV)
     - Charge error difference, nominal (%)
   * - tt
     - 50, 51, 52
     - 12, 12, 13
     - 0.0005
     - 0.0013, 0.0003
   * - ss_cold
     - 50, 51, 52
     - 12, stopped, 13
     - 0.0027
     - 0.0034, 0.0032
   * - ff_hot
     - 51, 52, 53
     - 12, 11, 12
     - 0.0005
     - 0.0005, 0.0009

Sample 1 at ss_cold with -8.5 mV stopped with "timestep too small" at
292.003 us, as ``fire`` rose during the controller's search, with ``vod`` at
-0.136 V. The deck of commit 829ef1c, which read the model at code 31,
stops at the same instant for that draw, so the pause for the code choice
does not cause it. It is the failure of the section "Comparator fire with
the outputs at the rails", met here away from the rails. ``model_agreement_trim_range``
is judged on the nominal circuit (its six runs are the charge row's), so this
draw is not part of CI. It is recorded here as an open stop of the schematic
trim; the drawn trim's ``make mismatch`` record in ``doc/corners.rst`` lists
any stop of its own.

With the final code choice (commit c919b10) the nominal runs at +8.5 and
-8.5 mV (``--samples 0``) gave the transistors' code at every corner, with
residual differences up to 0.010 mV (ss_cold, -8.5 mV, where the chosen code
lies one above the final code) and charge error differences up to 0.0033 %.

To find where the model and the transistors part, we ran the nominal
circuit at tt near the boundary between codes 40 and 41
(``signoff sim signoff/puktrim.toml model --corner tt --samples 0
--at vos=0.0041419,0.0041427,0.004145``, commit c919b10):

.. list-table::
   :header-rows: 1

   * - Bench offset (mV)
     - Model's code
     - Model's residual (mV)
     - Transistors' code
     - Transistors' residual (mV)
   * - 4.1419
     - 41
     - -0.2325
     - 40
     - 0.2188
   * - 4.1427
     - 41
     - -0.2317
     - 40
     - 0.2196
   * - 4.1450
     - 41
     - -0.2294
     - 41
     - -0.2294

The transistors' boundary lies between 4.1427 and 4.1450 mV, and the
model's readings in these runs place its own at 4.1394 mV, 3.3 to 5.6 uV
low. With the code chosen as in commit 612a040 (half cell off nearest zero)
the model found the transistors' code at 4.1419 mV, missed it at 4.1427 mV
and placed its boundary at 4.1423 mV. Either way the model places a boundary only to about 5 uV at the
input, because the comparator's threshold is read from a ramp in 2 mV steps
at the comparator, over an integration gain of 192. A draw inside that band
costs one step, 0.45 mV, against the 0.15 mV of the rows, so about one draw
in fifty misses. The rows use fixed seeds, so a run repeats its result. The comparator's own
decisions after the bench's two integrations, which bracket the threshold
at the chosen code, could narrow it, and are not used yet.

Open-loop core without an operating point
-----------------------------------------

In the held-out run (seed 7), sample 2 at ss_cold stopped for both bench
offsets. The open-loop core of ``benches/model_noise.sp`` found no operating
point, with dynamic and true gmin stepping and source stepping all failing,
and the same deck alone in that run folder fails the same way. Its circuit
does not see the bench offset or the chosen code. Raising ``gminsteps`` and
``srcsteps`` to 100 and ``itl1`` to 3000 did not help. rppd in the trim
reference prints its vmax warning during those iterations. The cause is not
found yet, and the trim reference is being redrawn, so this stays open.

Recalibration stops during the supply ramp
-------------------------------------------

``make recalibration`` on commit 879fae3 (schematic) stopped on three of its
27 cases with "timestep too small": tt at -6 mV and ss_cold at +12 mV in the
calibration deck, and ss_cold draw 4 in its replay. The tt case stops at
3.39 us, while the supply ramps through 0.4 V, with the comparator's SR latch
(``cmp``, ``cmpb``) and the outputs moving fastest (a rerun of the deck to
3.39 us in a scratch folder). The deck drives ``phi1`` and ``phi2`` at the
full supply from the start, so the sense switches see 1.2 V on their gates
while ``vdd`` is still at 0.4 V. That is a bench artefact, and the cause of
the stop was not pinned down. The cases stay listed as failures in
``doc/corners.rst``.

The recalibration benches run every cell from its schematic
(``--schematic``), where the trim's single wide fingers give a step near
0.5 mV against 0.44 mV drawn (see "Wide single fingers in the trim
schematics"). The step's drift with temperature was not compared between
the two, so the spans are a guide to the drawn part, not its figures.

Trim bench operating point with the wide-resistor fault
-------------------------------------------------------

The CI run of commit 0a5b719 failed its faults check. With the delta-V
resistors twice as wide, ``trim`` found no operating point at code 63 of
ss_cold draw 6 (dynamic and true gmin stepping and source stepping all
failed), so ``trim_step`` gave no value instead of failing. Without the
deck's ``optran`` line ngspice fell back to a transient and settled with
both outputs at the rails, because the feedback inductors of 1 GH carry no
current within a transient. The same deck with 1 ohm feedback resistors and
a supply ramp settled at -7.0 mV with the fault and -14.1 mV without, with
the fold nodes at 0.927 V, so the operating point exists and Newton missed
it from the default start.

The trim bench now sets its fold nodes to vdd - 0.15 V with ``.nodeset``,
next to the outputs and inputs it already set. The failing draw then gives
0.213 mV of step with the fault, and the ten draws at each corner are
unchanged without it.

A trim of a product's size
--------------------------

The drawn trim of commit 0a5b719 took 18,165 um^2 against the 10,000 um^2
set for the DAC and its reference. The DAC's 58 um^2 units came from the
31 to 32 step, which switched one segment of eight units against the 4, 2
and 1 unit cells, so sqrt(15) unit sigmas had to fit the quarter-LSB band.
Segments of four make that step switch four units against 2 and 1, so its
sigma is sqrt(7) unit sigmas and a unit may have about a third of the area.

The ``dac`` bench with the 15-segment array (every cell from its
schematic, the previous 48-unit diode, 30 draws of the bench's seed) gave
these 3-sigma bands at ss_cold for units of about the same area:

==========  ========  ===================  ==============
Unit        Area      Band (LSB)           Iu, nominal
==========  ========  ===================  ==============
W=1.2 L=48  58 um^2   not run              13.70 nA
W=1.2 L=10  12 um^2   0.684 to 1.288       15.40 nA
W=0.6 L=20  12 um^2   0.752 to 1.222       13.93 nA
W=0.8 L=20  16 um^2   0.771 to 1.206       14.21 nA
W=0.5 L=30  15 um^2   0.807 to 1.170       13.43 nA
W=0.4 L=40  16 um^2   0.833 to 1.144       13.06 nA
==========  ========  ===================  ==============

At one area, a narrower and longer unit sits higher in moderate inversion,
where its current depends less on its threshold, so it matches better.
W=0.4 L=40 gave 0.850 to 1.131 LSB at tt and 0.867 to 1.116 LSB at ff_hot
as well. The half cell is one unit under a W=0.4 device, whose length was
set at 35 um (34 um gave 0.502 to 0.505 LSB and 37 um 0.490 to 0.491 LSB
over the corners).

With a sixteenth of the gate on ``vbdac``, 16 diode units settle it faster
than the 48 did, so the diode shrank to 16 units and the reference's
difference mirror went from two to one to six to one. Iu = gm1 dV / 96
stays as it was. ``calibrate_offset`` (schematic, tt) gave a scale error
before the first decision of 0.008 to 0.023 %, against 0.5 % allowed.

The reference changed in three ways besides the mirror:

- Each resistor half became two series strips, so that the four strips
  stand side by side in one group beside the PMOS cascodes.
- The replica tail's cascode has the OTA cascode's W/L on a quarter of its
  area (W=4 L=2, m=6).
- The strips were first 31.2 um long. That length came from the new
  units' current in the all-schematic run against the old units' on the
  drawn reference (13.06 against 11.71 nA at ss_cold), but the drawn and
  schematic references differ by about 17 % (see "Wide single fingers in
  the trim schematics"). On one reference the new unit carries 5 % less
  (13.06 against 13.70 nA). With the drawn reference and the schematic DAC
  the step was then 0.395 to 0.421 mV at tt over ten draws, below the 0.42
  to 0.46 mV wanted for its centre. At 33.6 um it is 0.420 to 0.455 mV (the
  same ten draws), with dV = 21.6 mV in draw 1 at tt and 20.9 mV nominal.

The decoder turns the four upper bits into fifteen lines with 15 kit gates
and 15 inverters (two-bit groups, ``a21o`` for the middle rows), and the two
lower bits drive the binary cells directly.

The extracted DAC shows a wider 31 to 32 spread than the schematic run
(sigma 0.0695 against 0.052 LSB at ss_cold). The extracted units are the
same separate devices, and the draws of a changed netlist are new draws,
so at 30 draws part of this is sampling. The band still holds with 0.04 LSB
to spare.

Fires that stopped the transient with the smaller trim
------------------------------------------------------

With the fifteen-segment DAC and the smaller reference, ``signoff run
signoff/puktrim.toml`` (working tree of commit 8358f36) lost two of the 15
``system`` draws at ss_cold (samples 3 and 5, at 54.0 and 145.0 us) and the
``model`` bench's ss_cold sample 2 (292.0 us), and the first ``make
mismatch`` on those cells lost 6 of its 30 tt draws (four of them at
36.0 us), all with "timestep too small". Every stop falls 2.6 to 3.5 ns
after a clock edge, as ``fire`` crosses about 0.5 V on its way up, and ngspice
names no node.

The rppd strips of the reference printed their vmax warnings in the failing
step, as in "Draw stopped by a NaN in the trim reference's resistor", but
they are not the cause here. A copy of ss_cold sample 3 with the four
strips replaced by ideal resistors of the values they had at 53.9 us (the
kit resistors kept on ``vss`` so that the mismatch draws stay in order)
stopped at the same instant without a warning. So did copies with 1 pF on
``gp``, ``gn``, ``vcm`` and the strips' middle nodes, with ``rcm`` at
10.001 kohm, or with the controller's output delay at 1 ns.

The comparator's tail and its ``fire`` gate had no wire load in the
schematic, only junction and gate charge. With 5 fF on either node the same
copy followed the failing run to within 1 uV on ``outp`` and ``outn`` up to
the stop and went past it, and with 2 fF on the tail and 3 fF on ``fire``
(estimated wire loads, as the latch and drain nodes already had) both
ss_cold copies (samples 3 and 5) ran to the end, sample 5 with a residual
of 0.177 mV at code 32. Those loads stay in the comparator.

They were not enough. ``make mismatch`` on them still lost 6 of its 30 tt
draws, five at 36.0026 us, where no fire happens: ``cal``, ``rstout`` and
``half`` rise together at the first cycle of the search, and the stop comes
0.6 ns into their 2 ns ramps, with the kit's buffers that drive them about
to switch. A copy of draw 70009 went past that instant when any one of the
three edges was held back, or with 5 fF on each of the six buffered control
nets, but 5 fF on every control net (the segment lines too) left two of
five failing draws stopped. ``itl4=200``, ``maxord=2`` or a 20 ns step limit
changed nothing, and only the trapezoidal method went past.

A node whose own capacitance is tiny can see a net negative capacitance
from the transcapacitances of a switching transistor in a charge-based
model, and Newton then fails at any step size. The kit's standard cells,
the comparator, the switches and the sense network are schematics without
wiring, so their internal nodes are such nodes. Every bench now adds
1 fF from each node to ground (``cshunt=1e-15`` in the ``[spice]`` options
of both configurations), the least wire a drawn node has. With it the tt
copy of draw 70009 (without the control-net loads), the tt copy of draw
70007 (with them) and the ss_cold copy of sample 3 (without the comparator
loads) all ran past their stops. ``make mismatch`` then reran all 90 draws on
the circuit of commit 9783eca, and every draw ran to the end, with a worst
residual of 0.215 mV (ss_cold, extracted, ``doc/corners.rst``).

Slow settling in the model's gain and drift readings
----------------------------------------------------

The sign-off run of commit 8358f36 (trim DAC, reference, OTA and CMFB
amplifier extracted) missed ``model_charge_error_trim_range`` at ss_cold
with -8.5 mV. The model gave a charge error of -0.0788 % and the
transistors -0.0851 %, a difference of 0.0063 % against 0.005 %, with both
at code 12.

Away from mid-scale, ``vid`` keeps settling for several microseconds after
an output step, with a time constant of about 2 us at ss_cold and 2.5 us at
tt. The table gives the change of ``vid`` from its mean over 2 to 10 us to
its mean over 8 to 16 us after the step (whole phase periods), first for
the bench's step before ``pgood`` and then for the charge step, from the
records of that run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Mid-scale, 0 mV (uV)
     - Codes 51 and 52, +8.5 mV (uV)
     - Codes 11 and 12, -8.5 mV (uV)
   * - tt
     - -0.1, +0.1
     - -3.0, -3.3
     - +9.6, +10.6
   * - ss_cold
     - -0.1, 0.0
     - -1.7, -1.9
     - +6.3, +6.2
   * - ff_hot
     - 0.0, +0.1
     - -2.9, -3.4
     - +11.0, +12.0

The tail is the same in both steps, so it is a property of the circuit at
that code, and the model's fault was where it read it. We did not trace
which node of the OTA or the trim sets it.

- The gain was read 2 to 10 us after the bench's step (117 to 125 us),
  while the charge step is read 8 to 16 us after its own. At ss_cold with
  -8.5 mV this gave 72.83 dB, where ``vid`` in the charge step gives
  71.72 dB, so 1 / (beta A0) was 0.0637 % against 0.0724 %.
- The drift was read on ``vod`` from 4 to 20 us after the step, and ``vod``
  follows the tail as -vid / beta. The -0.57 uV/us it gave at ss_cold with
  -8.5 mV was mostly the tail, and it moved the model by -0.0036 %. At tt
  with -8.5 mV the two errors largely cancelled, leaving 0.0020 %, which
  hid the fault there.

In amplify, vod + vid / beta changes only with the charge on the input
nodes. In the record of tt with -8.5 mV it rises by about 0.9 uV/us through
the tail, with a step of about 7 uV at the edges of the sense phases, up at
one and down at the next, which cancels over a whole period. The bench now
reads the gain from 123 to 131 us, 8 to 16 us after its step, and the drift
as the slope of vod + vid / beta over the same two periods as before
(118.95 to 134.95 us), with beta from the open-loop core (commit 11e1ad3).
The model's equations are unchanged, and the readings are still taken
before ``pgood`` at the code that the model chooses itself.

Runs of ``signoff sim signoff/puktrim.toml model --samples 0 -j 1`` at
commit 11e1ad3 (same extraction), with ``--corner tt --at
vos=0.0085,-0.0085,0``, ``--corner ss_cold --at vos=-0.0085``, ``--corner
ss_cold --at vos=0.0085,0`` and ``--corner ff_hot`` with each offset alone,
gave:

.. list-table::
   :header-rows: 1

   * - Corner, bench offset
     - Codes, model and transistors
     - Charge error, model and transistors (%)
     - Difference (%)
     - Before (%)
   * - tt, 0
     - 31, 31
     - -0.0861, -0.0849
     - 0.0013
     - 0.0012
   * - tt, +8.5 mV
     - 51, 51
     - -0.0939, -0.0918
     - 0.0020
     - 0.0029
   * - tt, -8.5 mV
     - 11, 11
     - -0.0796, -0.0785
     - 0.0010
     - 0.0020
   * - ss_cold, 0
     - 31, 31
     - -0.0836, -0.0866
     - 0.0031
     - 0.0031
   * - ss_cold, +8.5 mV
     - 51, 51
     - -0.0875, -0.0900
     - 0.0025
     - 0.0017
   * - ss_cold, -8.5 mV
     - 12, 12
     - -0.0821, -0.0851
     - 0.0030
     - 0.0063
   * - ff_hot, 0
     - 31, 31
     - -0.1014, -0.0999
     - 0.0015
     - 0.0012
   * - ff_hot, +8.5 mV
     - 51, 51
     - -0.1240, -0.1219
     - 0.0021
     - 0.0022
   * - ff_hot, -8.5 mV
     - 11, 11
     - -0.0782, -0.0774
     - 0.0008
     - 0.0007

The "Before" column is the sign-off run of commit 8358f36. Because the
deck did not change, the bench's Python of commit 11e1ad3 gives the same
figures to within 0.0001 % on that run's records. The remaining difference
at ss_cold, about 0.003 % at every offset, is in the charge term. There
vod + vid / beta moves by 0.003 % more than -Cfb / Cf across the charge
step even at mid-scale, which points at the 10 kHz readings of Cp and Cfb
against the clocked circuit. We did not check this.

The row now holds at every corner and both signs, so it was taken out of
``signoff/pending``. These runs are nominal only (``--samples 0``). No
full ``signoff run`` was made with this change, and ``make records``, whose
model takes the gain from the same bench, was not rerun. At mid-scale the
gain moved by 0.02 dB at most.
