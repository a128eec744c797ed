Design review
=============

The plan was reviewed before design by reviewers who had only the
specification and the plan, and a second reading of the plan and the
specification found four more cases. The first circuit changed the CMFB
topology, so that change is reviewed here as well. The table keeps each
finding with its failing case, its severity, the fix or the reason for none,
and the run that covers it. Figures are schematic unless stated.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 8 22 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 1
     - The sense node starts with the wrong charge
     - ``startup`` from empty capacitors: the parasitic on ``cms`` against
       2 Cc leaves the outputs high, and only Cr removes it
     - serious
     - While ``pgood`` is low the controller holds ``rstout`` (which ties
       ``outp``, ``outn`` and ``cms`` to ``vcm``) and ``cal``, whatever
       ``bypass`` is
     - ``startup`` at tt, ss_cold and ff_hot: 2.5 to 2.6 us with the preset.
       The copy without the preset is still 25 to 29 mV off 80 us after the
       ramp at every corner (printed for information)
   * - 2
     - The charge amplifier's reset wipes the integration
     - ``system`` with the phases running: a reset inside a 16 us window
       clamps the outputs and the comparator decides on its own offset
     - serious
     - The charge amplifier's reset closes only while ``done`` is high; the
       bench gates it with a kit AND cell
     - ``system`` prints ``reset_open_during_cal = 1`` at tt, ss_cold and
       ff_hot
   * - 3
     - The model-agreement row compares quantised results
     - ``model``: a model without the comparator offset and bit weights ends
       a code away on about 10 % of samples
     - serious
     - The model bench measures the comparator offset, the bit weights, the
       half cell and the integration gain, and replays the search with them
     - ``model`` in the CI run of commit 7b5f78a (extracted OTA and CMFB
       amplifier): the model's code equals the controller's on transistors
       in every draw at the three corners (codes 28 to 31), and the
       residuals agree within 0.001 mV. Reading the bit steps far from
       balance broke this at first (design notes)
   * - 4
     - The residual budget used the undegraded gm1
     - ``offset_trimmed`` at ff_hot with gm1 15 % low
     - serious
     - Step set from the simulated gm1 (the DAC unit is 11.2 nA, see the
       design notes); comparator pair of 9 um2; ``cal`` gates measured
     - ``system`` over 5 seeds at each corner: 0.287 mV at worst (ff_hot).
       ``switch_cal`` DC run of the ``cal`` gate: 5.0 kohm at ss_cold
   * - 5
     - A 9 nA DAC unit cannot match
     - Seeds near the 31 to 32 transition, with sigma(Iu) of 6.5 % for one
       10 um device
     - serious
     - Each unit is a series stack of twenty W=1 L=10 devices (200 um), and
       a cell of N units takes m=N on each device. Finding 14 later cut the
       stack to eight devices
     - ``dac`` over 5 seeds at tt: the 31 to 32 step was 0.986 to 1.033 LSB,
       sigma 0.019 LSB, so sigma(Iu)/Iu was about 0.24 %. With eight devices
       the ``dac_step_31_32`` stretch row gives 0.914 to 1.047 LSB over 5 seeds
   * - 6
     - The CI estimate left out the planted faults
     - A fault on ``offset_trimmed`` reruns 15 ``system`` runs
     - minor
     - The circuit faults aim at ``gain`` and ``phase_margin``
     - CI time recorded in the README
   * - 7
     - The systematic CM error was taken at typical
     - ``swing`` at ff_hot with Q3 and Q4 0.6 V apart in Vds
     - minor
     - The CMFB output now sits on a PMOS diode, so Q3 and Q4 are 17 mV apart
     - ``swing`` at the three corners: 6.8 mV at worst (ff_hot)

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 8 22 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 8
     - The stored code goes wrong when the temperature changes after power-up
     - Calibrate at -20 C with a 2 mV threshold offset (5 steps of 0.40 mV),
       then warm to 85 C: the step is 1.4 times larger, the code corrects
       about 2.8 mV and the residual is about 0.8 mV
     - serious
     - Holds for this design, because Iu is fixed and gm1 falls as 1/T:
       at tt gm1 is 53.7 uS at -20 C and 38.3 uS at 85 C (``ota`` block
       bench), so the step grows by 1.40. The drift of the residual is about
       Vos dT / T, so a 1.8 mV offset (3 sigma) allows about 25 C of change
       for 0.2 mV. A recalibration is requested by a ``pgood`` pulse or a
       ``bypass`` release, both built
     - ``make recalibration`` replays a stored code at 27, -20 and 85 C over
       five draws (schematic, tt): 2.14 uV/C at worst, and the 27 C replay
       repeats each residual within 0.04 uV. The README states when
       ``pgood`` must be pulsed
   * - 9
     - Powering up with ``bypass`` high skipped the preset
     - ``bypass`` overriding the preset left the outputs 55 to 60 mV high
     - serious
     - The controller holds ``cal`` and ``rstout`` whenever ``pgood`` is low,
       whatever ``bypass`` is, and ``bypass`` acts only after ``pgood`` is
       synchronised
     - ``startup`` runs the controller with ``bypass`` high: 2.5 to 2.6 us
   * - 10
     - The CMFB NMOS pair has no headroom above the ``cmc`` diode at ff_hot
     - The pair's source (0.62 V at ff_hot) would sit above its drain on an
       NMOS diode (0.24 V); the suggested PMOS pair leaves its tail 20 mV at
       ss_cold
     - serious
     - NMOS pair kept, output loaded by a cascoded PMOS diode that controls
       the OTA's PMOS sources
     - ``ota`` block bench and ``stability`` at the three corners
   * - 11
     - ``done`` was undefined in bypass
     - ``bypass`` high and ``pgood`` high with ``done`` left low: the charge
       amplifier never gets its first reset
     - serious
     - In bypass the controller raises ``done`` without a search. A
       ``bypass`` release with ``pgood`` high clears ``done`` and calibrates
     - ``controller`` block bench (112 cycles from a ``bypass`` release),
       ``system``, and the ``rtl`` testbench, which checks both sequences
       with 0 failures in CI

Review of the CMFB change
-------------------------

Moving the common-mode control from one third of the NMOS sinks to the whole
PMOS source changes the loop. We worked the same cases through it:

- Headroom at ss_cold, 1.08 V: the pair's drains sit at vdd minus one PMOS VSG
  (0.54 V) with its source at 0.29 V, and the OTA sources keep 0.20 V of Vsd
  (``ota`` block bench).
- Static CM error: eps / (r gm_e) with eps the top-to-bottom current mismatch;
  within 1.3 mV at the three corners.
- Stability: the ``cmc`` pole moved with the gate area of the sources; with
  2 uA in the diode the lower margin is 59.9 degrees at worst (ss_cold).
- Start-up: the diode always conducts, so ``cmc`` has one operating point;
  covered by ``startup`` at the three corners.

Review of the first circuit
---------------------------

The first circuit was run at the supply and temperature crossings and over
more mismatch draws, and worked by hand from its netlists. Each finding below
was fixed at its cause, and no limit was eased. The failing cases are
schematic runs, and the covering figures come from runs with the OTA and the
CMFB amplifier extracted from their layout and the other cells schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 8 22 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 12
     - Gain misses 65 dB at the hot, low-supply crossings
     - ``gain`` at ss and ff, 85 C, 1.08 V: 63.5 and 63.8 dB. The input
       device's gds was 73 % of the folded-node conductance, and the NMOS sink
       sat in moderate inversion at 0.21 V
     - serious
     - NMOS units W=4 L=8, NMOS cascodes W=16 L=8, sinks and cascodes at
       0.5 uA, pair L=4, headroom moved from the PMOS sources to their
       cascodes (see the design notes)
     - ``gain_crossings`` row at every corner and both ends of temperature and
       supply: 68.1 dB at worst (ff_hot, 85 C, 1.08 V)
   * - 13
     - The working swing was not covered
     - At ff, 85 C, 1.08 V the PMOS cascode kept 0.11 V of Vsd at the top of
       a 0.8 Vpp swing, and the open-loop gain there was 50 dB (DC transfer)
     - serious
     - The resizing of finding 12 leaves at least 64.3 dB at the ends of the
       swing (schematic DC transfer, ss, 85 C, 1.08 V, a deck not kept)
     - ``step`` bench, ``function_full_swing`` row at 85 C and 1.08 V:
       0.205 % at worst (ff_hot)
   * - 14
     - The DAC bias was still settling at the first decision
     - ``calibrate_offset`` at ss_cold with ``pgood`` at the end of the ramp:
       the DAC scale was 82 % low before the first decision, and +6 mV ended
       at code 48 with 1.48 mV
     - serious
     - Unit stack of eight W=1 L=10 devices, replica m=150 at 1.5 uA. The
       unit's sigma rises from about 0.21 % to 0.45 %, inside the residual
       budget's 0.5 %
     - ``dac_scale_first_decision`` and ``offset_trimmed_ramp_end`` at
       +12, -12 and +6 mV: 0.030 % and 0.305 mV at worst (ff_hot) at the
       three corners, 0.09 % and 0.29 mV at the four crossings
   * - 15
     - One mismatch draw stopped the ``system`` transient
     - ``system`` at tt, seed 2, sample 20010: "timestep too small" at a
       fire with the outputs near the rails. The pair drain that turns on
       from cut-off rose 0.5 V above vdd and forward-biased the precharge
       junction
     - serious
     - 20 fF cap_cmim on each comparator pair drain
     - ``make mismatch``: the 90 draws of seed 7 and the recorded draw run
       to the end, with 0.358 mV after calibration at worst (ff_hot)
   * - 16
     - The half-LSB cell was not half
     - ``dac``: 0.52, 0.46 and 0.57 LSB at tt, ss_cold and ff_hot from a
       W=0.5 stack
     - minor
     - Two unit stacks in series
     - ``dac_half_lsb`` row: 0.516 LSB at the three corners, 0.513 to 0.519
       at the crossings
   * - 17
     - The folded branch starves while slewing
     - Each PMOS source carries less than the tail plus the DAC on its side
     - minor
     - None needed: the charge amplifier settles its full step in time
     - ``step`` (CI run): within 0.03 % of its final value 4 us after each
       0.4 V and 0.8 V step
   * - 18
     - The comparator offset misses its budget at ff_hot
     - ``comparator`` over 30 draws at ff_hot: sigma 3.3 mV, and the band of
       mean plus and minus three sigma reaches 10.2 mV against the plan's
       9 mV
     - minor, because the integration gain of about 150 divides it
     - Latch NMOS devices W=4 L=1 (4 um2, from 1 um2)
     - ``comparator_offset`` row, 30 draws at each corner (CI run): 5.8 mV
       at worst (ff_hot)

Review of the drawn core, the model and the controller
------------------------------------------------------

The landed design was run whole on a clean clone, ``system`` was run over
other mismatch draws and at ss, 85 C, 1.08 V, a stored code was replayed at
both ends of the temperature range, and the cells, benches, layout script,
controller and model were read. Each finding below was fixed at its cause,
except where the fix column says otherwise, and no limit was eased. The covering
figures come from ``.ci/run`` on a clean clone of e269860, with the OTA and
the CMFB amplifier extracted, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 8 22 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 19
     - The trim step grew as absolute temperature
     - ``model``: 0.450, 0.549 and 0.663 mV at ss_cold, tt and ff_hot. At
       tt a code stored at 27 C for a +10 mV bench offset read 1.47 mV at
       -20 C and -1.56 mV at 85 C, about 30 uV/C
     - serious
     - Scale reference ``puktrim_trim_ref``: a replica of the input pair
       with its gates at ``vcm`` and unbalanced by 20 mV (``ibias`` through
       rppd), whose current difference sets ``vbdac``. Units of six
       devices and a doubled replica current keep the first decision
       settled (see the design notes)
     - ``trim_range`` and ``trim_step`` (0.35 to 0.50 mV) at every corner:
       range 13.4 mV at worst (ff_hot), step 0.432 to 0.452 mV. ``make recalibration`` (schematic, tt): a code stored at
       27 C holds 0.5 mV over -20 to 85 C for +-10 mV and five draws, at
       3.6 uV/C at worst. Calibrated at 85 C and used at -20 C, +10 mV
       reads 0.558 mV, so 0.5 mV holds over 88 C there and not over the
       whole range
   * - 20
     - The model's agreement was fitted to the transistors' answer
     - ``model``: the integration gain and offset were read after the
       calibration at the controller's code, so the residuals differed by
       0.0006 mV whatever the model's comparator and integration figures
     - serious
     - Every model input is read before ``pgood`` (integrations at code 31
       with the half cell off and on), and the model replays the search
       blind
     - ``model_agreement``: 0.0003 mV at worst (ss_cold, draw 1), codes equal in every draw. At tt with a bench offset of
       0.1226 mV the model chose code 32 and the transistors 31 (design
       notes)
   * - 21
     - The model's records used the wrong feedback factor and no settling
     - The input pair adds about 0.78 pF on each input, so beta is 0.36,
       not 0.5, and the records ran one sample a microsecond with no
       settling term
     - serious
     - beta, Cp, Cfb, Gm and the slew current read from the open-loop core
       at the same corner; records at the 125 kHz cycle rate with settling
       and slew; the reset noise written from charge balance (its white
       part through (Cin + Cp)/(Cf + Cfb), offset and flicker once)
     - ``model_charge_error`` (own row, 0.005 %): 0.0048 % at worst (ff_hot).
       ``doc/records.rst`` shows the settling cost of faster rates
   * - 22
     - A runt on ``pgood`` or a glitch on ``bypass`` derailed the controller
     - Icarus, state forced to DECIDE after ``done``: 11 ``rstout`` and 11
       ``fire`` pulses in 200 cycles with ``done`` high. A one-cycle
       ``bypass`` glitch replaced the code and recalibrated with the inputs
       shorted
     - serious
     - A self-check on every edge returns an illegal state, a non-one-hot
       ``trial`` or outputs that do not match the state to PRESET; ``bypass``
       acts after two stable cycles either way
     - ``rtl``: 320 cases with forced states, ``trial`` values and glitches,
       0 failures (the old controller fails 417 of them); ``flow``: 0
       violations, setup slack 698.6 ns and hold slack 0.087 ns
   * - 23
     - The CMFB mirror and the OTA sinks were not drawn to match
     - Q3/Q4 centroids 6.1 and 2.3 um apart; XM9 and XM10 at opposite ends
       of different rows with no dummies
     - minor
     - Q3, Q4 and Q5 in one centroid row with end dummies (offset 0, 0).
       XM9 and XM10 are one unit each, so they sit side by side between
       dummies, one pitch (9.08 um) apart. A common centroid needs two
       units each, which changes the sink current, so it was not drawn
     - ``puktrim_core``: DRC clean, LVS matched, drawn OTA gain 72.4 dB and CM margin 62.7 deg at worst
   * - 24
     - Calibration time was counted from the ``bypass`` release only
     - The binding row's bench starts the search from ``bypass``
     - minor
     - ``calibrate_offset`` counts clock edges from ``pgood`` to ``done``
     - ``cal_cycles_from_pgood`` (own row, 120): 112 cycles at every corner and offset
   * - 25
     - The small-signal benches never checked their operating point
     - ``cmrr`` at ss_cold, sample 4: the operating point failed over to
       ngspice's transient one and the bench printed 30.4 dB
     - minor
     - Each bench prints the output common mode against ``vcm`` and Vod,
       and fails outside +-20 mV and +-30 mV; the transient fallback is
       turned off, and ``cmrr`` has more iterations
     - ``ac``, ``stability``, ``noise``, ``cmrr``, ``core``: every run inside both windows, and the figures unchanged

What this review did not do: no layout of the DAC, its reference or the sense
capacitors exists yet, so the reference runs from its schematic; the
recalibration replay ran at tt only, on the schematic.

Review of the trim reference and the plan for a drawn trim
----------------------------------------------------------

The landed trim reference, blind model and glitch-proof controller were run
whole on a clean clone, ``system`` and ``calibrate_offset`` were run on
other draws and bench offsets, the controller took 400 single flipped flops
in Icarus, and the plan's change to the trim was read and then run on a bare
ladder. The covering figures come from ``.ci/run`` on a clean clone of
f4414de (the trim rows at ss_cold and ff_hot from ``signoff sim`` on 7dc3e62, the drawn core's rows from ``signoff run signoff/puktrim_core.toml`` on 93c159b), with the OTA, the CMFB amplifier, the trim DAC and its reference
extracted, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 8 22 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 26
     - The trim was too large to draw or to simulate extracted
     - 65 DAC stacks and a 160-stack replica of six W=1 L=10 devices:
       about 13,500 um2 of gate, 1,350 gates and 200 pF on ``vbdac``.
       Expanded into separate devices, ``system`` at tt ran 5.7 times as
       long
     - serious
     - A segmented array of 80 single W=0.4 L=40 units (fifteen segments
       of four, binary cells of 2 and 1, a half cell and a 16-unit bias
       diode) and a reference without a replica stack. The M-2M ladder was
       dropped, because its gate current moved the 31 to 32 step to 1.7 LSB
       at ff_hot. Segments of eight with 58 um2 units took 18,165 um2
       (design notes)
     - Drawn and extracted, DRC clean and LVS matched: 3,111 um2 (DAC) and 3,729 um2 (reference), 6,840 um2 against 10,000 (``signoff run signoff/puktrim_core.toml``, working tree of 8358f36). ``trim_range_dac`` and ``trim_range_reference``: 13.4 mV at worst (ff_hot). ``system`` at tt takes 1.31 times the CPU time of the schematic trim (``make runtime``, commit 8f9f0a9)
   * - 27
     - The ladder's first sizing could not reach its own DNL
     - Bare ladder at tt: 1.155 LSB nominal and sigma 0.094 LSB over 20
       draws
     - serious
     - No ladder. Four thermometer bits, so the 31 to 32 step switches 7
       units, switches of one W=1 finger a unit, and 16 um2 units at
       W/L = 0.01
     - ``dac_step_31_32`` (own row, 0.75 to 1.25 LSB as mean +- 3 sigma of 30 draws, every corner, DAC extracted): 0.792 to 1.209 LSB at worst (ss_cold)
   * - 28
     - A narrower replica broke the power or the step window
     - A quarter-width replica: 4.5 % step sigma, a third of parts under
       12 mV of range at ff_hot
     - serious
     - The full-width replica stays. A six-to-one difference mirror into a
       16-unit diode keeps dV near 21 mV against the replica's offset (a
       one-to-one mirror gave 4 % step sigma over ten draws), and the
       reference draws 3.64 to 3.77 uA
     - ``trim_range`` and ``trim_step`` over ten draws at every corner: range 13.0 mV at worst (ff_hot), step 0.415 to 0.466 mV
   * - 29
     - A stored code did not hold over the whole range for large offsets
     - ff_hot, -11.7 mV calibrated at 85 C read -0.735 mV at -20 C
     - minor, beyond the specification
     - The datasheet states the span that holds for each offset, read from
       replays at five temperatures. The recalibration request is left for
       a later change
     - ``make recalibration`` at the three corners (schematic, ``doc/corners.rst``): draws hold over the whole range; +12 mV stored at 85 C holds only down to 58 C, -12 mV down to -7 C; three of 27 cases stopped and are listed
   * - 30
     - The plan's step equation inverted the replica's current ratio
     - Sized from the old text, the step is off by k squared
     - minor
     - The step is s = 2 r dV / K for a replica of the input pair, with
       the mirror ratio r = 1/6 and K = 16 diode units
     - ``trim``, step 0.415 to 0.466 mV over ten draws at every corner
   * - 31
     - The ladder's gate could not sit at ``vdd``
     - Bare ladder: 2.5 nA (tt) and 35 nA (ff_hot) of gate current into
       every branch with the gate at ``vdd``
     - serious
     - No ladder. The units' gate sits at 0.13 to 0.30 V, where the gate
       current of the former 58 um2 units was about 1 % of Iu and equal in
       every unit (the new units have 16 um2), and 16 diode units charge it
       with 0.16 uA
     - ``dac_scale_first_decision``: 0.067 % at worst (ff_hot, +12 mV); ``dac_step_31_32`` at ff_hot: 0.846 to 1.153 LSB
   * - 32
     - The resistor fault cost twelve of CI's 28 minutes
     - ``delta_v_resistor_narrow`` reran the model bench at every corner
       (729 s)
     - minor
     - Step and range on the short ``trim`` bench, and the fault aimed at
       it
     - ``delta_v_resistor_wide`` (resistors at twice their width) halves the step on the ``trim`` bench (0.230 to 0.250 mV over the 30 runs) and is caught. The whole fault phase took 443 s (``signoff run signoff/puktrim.toml``, working tree of 8358f36)
   * - 33
     - A flipped trim bit after ``done`` was kept
     - Icarus, 400 single flips: a ``trim`` flip kept in 18 of 18 cases
       after ``done``
     - minor
     - Not fixed here. A parity bit over the code, checked on every edge,
       with an error output and a recalibration request, comes in a later
       change of the controller
     - none yet
   * - 34
     - The model predicted only near zero offset
     - ``model`` with bench offsets of +4.1 and -7.7 mV: codes 0 against
       14 and 63 against 41, agreement 1.3 to 10.3 mV; the integration
       readings at code 31 saturated
     - serious
     - The model picks a code from its own held-code offsets before ``pgood`` (the one whose offset with the half cell on lies nearest zero), steers the DAC there inside the same transient (ngspice stops, the bench's Python chooses, and the run resumes), and reads the offset, the gain over the charge step's span, the output drift, the comparator ramp and both integrations at that code
     - ``model_agreement_trim_range`` at +8.5 and -8.5 mV, every corner: 0.0051 mV at worst. ``model_charge_error_trim_range``: 0.0082 % at tt and 0.0071 % at ss_cold at -8.5 mV against 0.005 %, missed and in ``signoff/pending``
   * - 35
     - The trim range misses 12 mV at a passive crossing
     - ``trim``, slow transistors, res bcs, 1.08 V; a code held across a supply change
     - serious
     - Listed in ``signoff/pending``; the datasheet advises a ``pgood`` pulse
     - none yet
