# puktrim

puktrim is a microwatt, fully differential folded-cascode OTA for the
switched-capacitor charge amplifier of an always-on MEMS readout, on IHP
SG13G2 with sg13_lv devices (1.08 to 1.32 V, -20 to 85 C). It trims its own
input offset at power-up: a 6-bit current DAC steers current between the
folded nodes, its four upper bits as fifteen thermometer segments and its
two lower bits as binary cells, all of one unit device, with a unit current
that follows the input pair's transconductance. A successive-approximation
controller uses the OTA as an open-loop integrator in front of a StrongARM
comparator, so the comparator's offset is divided by the integration gain.
The output common mode is held by a switched-capacitor sense and a
current-mirror-loaded error amplifier. Bias current, the common-mode
reference `vcm`, the 1 MHz clock and the two non-overlapping phases come from
outside.

```
 ibias --> puktrim_bias --vbp, vbnc, vbpc---------+
                |                                 |
                v                                 |
 vcm -----> [puktrim_trim_ref] --vbdac------------|---------------------+
            (replica pair, dV)                    |                     |
 inp, inn --+-- puktrim_switch (cal to vcm)       v                     v
            |                            [puktrim_ota] <-- foldp, foldn -- [puktrim_trim_dac] <-- seg[14:0], trim[1:0], half
            +----------------------------> (folded cascode)                                          ^
                                                  | outp, outn              puktrim_trim_code <-- trim[5:2]
              +-----------------------------------+-------------------+
              v                                   v                   v
   puktrim_switch (rstout to vcm)    puktrim_cmfb_sense --cms-->  puktrim_comparator --> cmp
                                      (Cc, Cr on phi1, phi2)      (StrongARM, fire)
                                                  |
                                      [puktrim_cmfb_amp] --cmc--> OTA PMOS sources

 rtl/puktrim_cal.sv: clk, pgood, bypass, cmp --> cal, rstout, fire, half, trim[5:0], done
```

The cells in brackets are drawn (`layout/puktrim_core.py`); the others are
simulated from their schematics.

## Results

The figures below come from one `signoff run signoff/puktrim.toml` in
`.ci/run` on a clean clone of commit 8f9f0a9 with an empty HOME (report in
`build/signoff/puktrim/report.json`), at the corners tt (1.2 V, 27 C),
ss_cold (ss, 1.08 V, -20 C) and ff_hot (ff, 1.32 V, 85 C), with the mismatch
draws that each row asks for. The datasheet, `doc/datasheet.rst`, gives every figure with its
source and run. The OTA, the CMFB amplifier, the trim DAC and the trim
reference are simulated from their extracted layouts (capacitance only), and
every other cell from its schematic, so every figure here mixes the two. The
model's figures compare the model with those transistors, and the
controller's rows come from Icarus and the stock OpenROAD flow. Noise is a
`.noise` estimate.

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| Input offset after calibration | at most 0.5 mV | 0.204 mV | ss_cold, sample 4 | `system` |
| Input offset before calibration (stretch) | at most 12 mV | 1.24 mV | ff_hot, sample 3 | `system` |
| Open-loop DC gain | at least 65 dB | 70.3 dB | ff_hot | `gain` |
| Open-loop DC gain, -20/85 C and 1.08/1.32 V (own row) | at least 65 dB | 68.2 dB | ff_hot, 85 C, 1.08 V | `gain` |
| Unity-gain frequency, 2 pF each output | at least 1.5 MHz | 1.82 MHz | ff_hot | `ac` |
| Lower of DM and CM phase margins | at least 50 deg | 62.0 deg | ss_cold | `stability` |
| Output CM error over 0.8 Vpp | at most 20 mV | 7.8 mV | ff_hot | `swing` |
| Calibration time from the `bypass` release | at most 120 cycles | 113 cycles | every corner | `system` |
| Calibration time from `pgood`, pgood at ramp end (own row) | at most 120 cycles | 112 cycles | every corner | `calibrate_offset` |
| Supply power after calibration | at most 24 uW | 18.5 uW | tt | `system` |
| Charge amplifier error, typical | at most 0.5 % | 0.086 % | tt | `system` |
| Charge amplifier error, every corner | at most 0.5 % | 0.101 % | ff_hot | `system` |
| Charge amplifier error, 0.8 V step at 85 C, 1.08 V (own row) | at most 0.5 % | 0.196 % | ff_hot | `step` |
| Start-up settling | at most 20 us | 3.5 us | ss_cold | `startup` |
| Offset after calibration, pgood at ramp end, +12/-12/+6 mV (own row) | at most 0.5 mV | 0.190 mV | ff_hot, +12 mV | `calibrate_offset` |
| DAC scale error at the first decision (own row) | at most 0.5 % | 0.065 % | ff_hot, +12 mV | `calibrate_offset` |
| Half-LSB cell (own row) | 0.47 to 0.53 LSB | 0.496 to 0.498 LSB | ss_cold to ff_hot | `dac` |
| DAC step at the 31 to 32 transition, mean +- 3 sigma of 30 draws (own row) | 0.75 to 1.25 LSB | 0.792 to 1.209 LSB | ss_cold | `dac` |
| Trim range over 10 draws, input-referred (own row) | at least 12 mV | 13.0 mV | ff_hot, sample 10 | `trim` |
| Trim step over 10 draws, input-referred (own row) | 0.35 to 0.50 mV | 0.415 to 0.466 mV | ff_hot to ss_cold | `trim` |
| Comparator offset, mean +- 3 sigma of 30 draws (own row) | within +-9 mV | 5.6 mV | ff_hot | `comparator` |
| Input noise at 10 kHz (stretch, .noise estimate) | at most 60 nV/rtHz | 69.0 nV/rtHz, missed at two of three corners | ff_hot | `noise` |
| DC CMRR under mismatch (stretch) | at least 80 dB | 88.6 dB | tt, sample 5 | `cmrr` |
| Model against transistors, residual offset | at most 0.15 mV | 0.0004 mV | ss_cold, sample 1 | `model` |
| Model against transistors, charge error (own row) | at most 0.005 % | 0.0030 % | ss_cold | `model` |
| Model against transistors, residual, +8.5 and -8.5 mV (own row) | at most 0.15 mV | 0.0059 mV | tt, -8.5 mV | `model` |
| Model against transistors, charge error, +8.5 and -8.5 mV (own row) | at most 0.005 % | 0.0031 % | ss_cold, -8.5 mV | `model` |
| Controller testbench failures | 0 | 0 (320 cases) | | `rtl` |
| Controller outputs unknown in reset | 0 | 0 | | `rtl` |
| Controller routing violations, stock flow | 0 | 0 | | `flow` |
| Controller setup and hold slack, slow and fast, 5 % derate | at least 0 ns | 698.6 ns and 0.087 ns | | `flow` |

Every row of the specification and every row of ours is met in that run.
The only miss is the stretch noise row, and the only fault that is not
caught is `short_nmos_cascode`; both stand in `signoff/pending` with their
reasons.

The drawn core has its own configuration, `signoff/puktrim_core.toml`, which
runs the kit's DRC, LVS against the schematics, extraction, and the `core`
and `trim` benches on the extracted cells. These figures come from the same
clean-clone run.

| Cell | Area | DRC | LVS | Row on the extracted cell | Limit | Worst |
|---|---|---|---|---|---|---|
| `puktrim_ota` | 8602 um2 | clean | matched | open-loop DC gain | at least 65 dB | 72.4 dB (ff_hot) |
| `puktrim_cmfb_amp` | 5041 um2 | clean | matched | CM loop phase margin | at least 50 deg | 62.0 deg (ss_cold) |
| `puktrim_trim_dac` | 3111 um2 | clean | matched | trim range | at least 12 mV | 13.4 mV (ff_hot) |
| `puktrim_trim_ref` | 3729 um2 | clean | matched | trim range | at least 12 mV | 13.4 mV (ff_hot) |

Both input pairs and the trim's replica pair are drawn with end dummies in
ABBA patterns. The CMFB mirror Q3/Q4 shares one row with Q5's units in a
common-centroid pattern with a dummy at each end, and the OTA's sinks XM9
and XM10, one unit each, sit side by side between dummies in the tail's
row. The trim DAC's 80 units lie in two columns of 40 lines, with segment
c7 and the binary cells in the middle lines and the bias diode's units
spread through both columns, and the upper half is the point mirror of the
lower. The trim cells take 6,840 um2 against the 10,000 um2 set for them.
With the trim extracted, `system` takes 1.31 times the CPU time of its
schematic trim (`make runtime` on commit 8f9f0a9, `doc/corners.rst`).

The latch-up and wide-metal rules are measured on the drawn GDS by
`layout/rules.py` (`make rules`, run by `make test`): the farthest N+ active
lies 17.33 um from a substrate tie against 20 (in the trim DAC), and no space
beside a wide line breaks M1.e, M1.f, Mn.e, Mn.f or TM2.bR. signoff cannot
judge these figures as a bench of its own, so they stand in
`signoff/pending` with a `tool:` reason.

![puktrim_ota](doc/puktrim_ota_layout.png)
![puktrim_cmfb_amp](doc/puktrim_cmfb_amp_layout.png)

The crossings of supply and temperature, the passive corners, the mismatch
sweep and the drift of a stored code are recorded in `doc/corners.rst`. The
crossings and the stored-code replay ran on the circuit with the trim
reference, before the trim of fifteen segments. The 30-draw mismatch sweep
in that file is from the final circuit.
Everything still open is listed in `signoff/pending`.

## Use

The datasheet is `doc/datasheet.rst`: pins, operating conditions, modes,
usage rules, the electrical characteristics with the source and run of each
figure, the CMFB sizing, the model, the controller's flow figures and the
area.

`make sim` builds the controller and the drawn core, then runs the whole
circuit with its calibration at typical twice. The `system` bench runs on two
mismatch draws of seed 2 (signoff runs no single draw), and the
`calibrate_offset` bench runs on the nominal draw with a bench offset of
+8 mV in series with the OTA's `inp` gate. It prints each offset before and
after calibration with the final code, and fails on a run that stopped,
with the stop's ngspice line. The signoff output goes to
`build/signoff/sim.log`. On a clean clone of commit 8f9f0a9 with an empty
HOME (the OTA, the CMFB amplifier and both trim cells extracted) draw 20001
read 0.597 mV before and 0.156 mV after calibration (code 30), draw 20002
read 0.180 mV before and after (code 31), and the +8 mV bench offset was
trimmed to 0.038 mV (code 50, 112 cycles from `pgood`), and `make sim`
exited 0.

    make sim

`make test` runs what CI runs: the Python tests, the rule measurements of
the drawn core, then `signoff run` on every configuration in `signoff/`:

    make test

`make layout` draws the OTA, the CMFB amplifier, the trim DAC and the trim
reference into `build/gds/` from the kit's PCells, with the sizes read from
their netlists in `cells/`, and `make snapshots` renews their four pictures
in `doc/`. `make lint` reads the
controller with Icarus, Verilator and Yosys, `make rtl-bench` runs its own
testbench and reset test, and `make flow` takes it through the kit's stock
OpenROAD flow into `build/flow/`. The sweeps that are too long for CI write
their results into `doc/`:

    make crossings       # every block bench at the supply, temperature and passive crossings
    make mismatch        # the whole circuit over 30 draws at each corner
    make recalibration   # a stored code replayed from -20 to 85 C at each corner
    make records         # long charge-amplifier records from the model, doc/records.rst
    make runtime         # system with the trim extracted against its schematic
    make plots           # the datasheet's plots, after make mismatch

`make mismatch` ran on the circuit of commit 9783eca (the cells, benches and
configurations of 8f9f0a9, `doc/corners.rst`): all 90 draws simulated to the
end, with a worst residual of 0.215 mV (ss_cold) and a worst raw offset of
1.74 mV (ff_hot). The same sweep on the fifteen-segment trim without the
1 fF node loads had lost 6 of its 30 tt draws (`doc/design_notes.rst`).

The charge amplifier around the OTA must hold its reset switches open while
`done` is low, because a reset inside an integration window clamps the
outputs and the comparator would then decide on its own offset.

A stored code holds over temperature, because the DAC's unit current follows
the input pair's transconductance. `make recalibration` calibrates five
mismatch draws and bench offsets of -12, -6, +6 and +12 mV at each corner's
own temperature, replays each code at -20, 0, 27, 55 and 85 C, and writes
the span over which it holds 0.5 mV into `doc/corners.rst`. It runs every
cell from its schematic, where the trim's single wide fingers give a larger
step than the drawn trim (see the design notes). It was not rerun on the
trim of fifteen segments. On commit 879fae3 (segments of eight) the draws
held 0.5 mV over the whole range at every corner. Calibrated at 27 C (tt),
+-6 and -12 mV held over the whole range and +12 mV up to 71 C. Calibrated
at -20 C (ss_cold), +6 mV held over the whole range, -12 mV up to 77 C and
-6 mV up to 63 C. Calibrated at 85 C (ff_hot), +6 mV held over the whole
range, -6 mV down to -16 C, -12 mV down to -7 C and +12 mV only down to
58 C. Three of the 27 cases stopped with "timestep too small" (tt at -6 mV
and ss_cold at +12 mV during the supply ramp, ss_cold draw 4 in its replay)
and are listed as failures there. A part that may be calibrated at one end
of the range and used at the other should pulse `pgood` after a change of
more than about 25 C when its offset exceeds 6 mV. A stored code also moves
with the supply, so for an offset near the ends of the trim range a change of
supply after calibration can leave more than 0.5 mV. Pulse `pgood` after the
supply changes.

## Tools

The project needs ngspice (with d_cosim and Icarus's `ivlng`), Icarus
Verilog, Verilator, Yosys with `read_slang`, KLayout with the IHP SG13G2
kit's PCells (under `$PDK_ROOT`), OpenROAD with OpenROAD-flow-scripts and
its ihp-sg13g2 platform (under `$FLOW_HOME`), Python 3 with numpy, pytest and
the klayout module (and matplotlib for `make plots` and `make records`), and
`signoff`, the sign-off command of this workplace, which judges the benches
against the specification. Only a last line of SIGNOFF PASS from
`signoff run` is signed off; SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`, which is the state of this release.

With every drawn cell extracted, a `system` run takes about 4 CPU-minutes
and a `model` run about 6 to 13. The rehearsal of `.ci/run` on a clean
clone of commit 8f9f0a9 with an empty HOME exited 0 after 94 minutes of
wall time and 400 CPU-minutes, on 8 cores that it shared with `make
mismatch` and `make runtime` for most of that time. On 8 quiet cores that is
still above 50 minutes, against the 30 minutes that CI aims at, and the miss
is listed in `signoff/pending`. The model bench (15 runs), `system` (18
runs) and `calibrate_offset` (9 runs) take most of it.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the top `puktrim.spice` |
| `layout/` | the layout script of the drawn core, its rule measurements and the picture script |
| `rtl/` | the calibration controller and its co-simulation wrapper |
| `flow/` | the controller's configuration of the stock OpenROAD flow, its script and report reader |
| `benches/` | ngspice decks, one per figure group, `blocks/` for block benches and `rtl/` for the controller's testbench |
| `puktrim/` | Python measurements that the benches' `post` scripts run, the model and its bench |
| `scripts/` | the sweeps and plots outside CI, which write into `doc/` |
| `tests/` | pytest cases, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the specification's limits and the open items |
| `doc/` | datasheet, design review, design notes, CMFB sizing, corners and model records |
