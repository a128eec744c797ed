# puktrim

puktrim is a microwatt, fully differential folded-cascode OTA for the
switched-capacitor charge amplifier of an always-on MEMS readout, on IHP
SG13G2 with sg13_lv devices (1.08 to 1.32 V, -20 to 85 C). It trims its own
input offset at power-up: a 6-bit binary-weighted current DAC steers current
between the folded nodes, and a successive-approximation controller uses the
OTA as an open-loop integrator in front of a StrongARM comparator, so the
comparator's offset is divided by the integration gain. The output common
mode is held by a switched-capacitor sense and a current-mirror-loaded error
amplifier. Bias current, the common-mode reference `vcm`, the 1 MHz clock and
the two non-overlapping phases come from outside.

```
 ibias --> puktrim_bias --vbn, vbnc, vbpc, vbdac--+---------------------+
                                                  |                     |
 inp, inn --+-- puktrim_switch (cal to vcm)       v                     v
            |                              puktrim_ota <-- foldp, foldn -- puktrim_trim_dac <-- trim[5:0], half
            +----------------------------> (folded cascode)
                                                  | outp, outn
              +-----------------------------------+-------------------+
              v                                   v                   v
   puktrim_switch (rstout to vcm)    puktrim_cmfb_sense --cms-->  puktrim_comparator --> cmp
                                      (Cc, Cr on phi1, phi2)      (StrongARM, fire)
                                                  |
                                       puktrim_cmfb_amp --cmc--> OTA PMOS sources

 rtl/puktrim_cal.sv: clk, pgood, bypass, cmp --> cal, rstout, fire, half, trim[5:0], done
```

## Results

Every figure below is from the schematic (no layout is drawn yet), from one
whole `signoff run signoff/puktrim.toml` at the corners tt (1.2 V, 27 C),
ss_cold (ss, 1.08 V, -20 C) and ff_hot (ff, 1.32 V, 85 C), with 5 mismatch
seeds where the row asks for them. Noise is a `.noise` estimate.

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| Input offset after calibration | at most 0.5 mV | 0.287 mV | ff_hot, seed 3 | `system` |
| Input offset before calibration (stretch) | at most 12 mV | 1.59 mV | ff_hot, seed 1 | `system` |
| Open-loop DC gain | at least 65 dB | 66.5 dB | ff_hot | `gain` |
| Unity-gain frequency, 2 pF each output | at least 1.5 MHz | 2.40 MHz | ff_hot | `ac` |
| Lower of DM and CM phase margins | at least 50 deg | 59.9 deg | ss_cold | `stability` |
| Output CM error over 0.8 Vpp | at most 20 mV | 6.8 mV | ff_hot | `swing` |
| Calibration time | at most 120 cycles | 112 cycles | every corner | `system` |
| Supply power after calibration | at most 24 uW | 15.9 uW | tt | `system` |
| Charge amplifier error, typical | at most 0.5 % | 0.103 % | tt | `system` |
| Charge amplifier error, every corner | at most 0.5 % | 0.113 % | ff_hot | `system` |
| Start-up settling | at most 20 us | 2.6 us | ss_cold | `startup` |
| Input noise at 10 kHz (stretch, .noise estimate) | at most 60 nV/rtHz | 79 nV/rtHz, missed | ff_hot | `noise` |
| DC CMRR under mismatch (stretch) | at least 80 dB | 90.8 dB | tt, seed 1 | `cmrr` |
| Model against transistors | at most 0.15 mV | not built | | `model` |
| Controller bench, reset test, flow | | not built | | `rtl`, `flow` |

The specification asks for gain, unity-gain frequency and phase margin on the
extracted core. Until the core is drawn they are judged on the schematic, and
the drawn core stands in `signoff/pending` with every other open item.

## Use

`make sim` builds the controller and runs the whole circuit with its
calibration at typical, printing the offsets, calibration cycles, power and
charge error:

    make sim

`make test` runs what CI runs: the Python measurement tests, then
`signoff run` on every configuration in `signoff/`:

    make test

The charge amplifier around the OTA must hold its reset switches open while
`done` is low, because a reset inside an integration window clamps the
outputs and the comparator would then decide on its own offset.

A stored code drifts with temperature, because the DAC current is fixed while
the input step grows as T. In `make recalibration` (schematic, tt, five seeds)
the worst drift was 2.1 uV/C and the worst residual at 27 C 0.26 mV, so
`pgood` must be pulsed again after a temperature change of 110 C to keep the
residual within 0.5 mV, more than the whole range. The drift grows by about
2 uV/C for each mV that the code corrects, so an offset near the 12 mV end of
the trim range would need a new calibration after about 10 C (an estimate
from that scaling, not a run).

## Tools

The project needs ngspice (with d_cosim and Icarus's `ivlng`), Icarus
Verilog, Verilator, Yosys with `read_slang`, Python 3 with numpy and pytest,
and `signoff`, the sign-off command of this workplace, which judges the
benches against the specification. Only a last line of SIGNOFF PASS from
`signoff run` is signed off; SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`, which is the state of this release.

One `system` run at tt took 101 CPU-seconds (1.7 CPU-minutes) on a loaded
machine, against a budget of 5. The whole of `.ci/run` took 6.5 minutes of wall
time (42 CPU-minutes) on 8 cores, from a clean clone with an empty HOME.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the top `puktrim.spice` |
| `rtl/` | the calibration controller and its co-simulation wrapper |
| `benches/` | ngspice decks, one per figure group, and `blocks/` for block benches |
| `puktrim/` | Python measurements that the benches' `post` scripts run |
| `tests/` | pytest cases, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the specification's limits and the open items |
| `doc/` | design review, design notes and the CMFB sizing |
