import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from puktrim import measure, model
from puktrim.deck import ERROR, inline
from puktrim.waveform import read_waveform

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/model.sp"
NOISE_DECK = ROOT / "benches/model_noise.sp"
VVP = ROOT / "build/rtl/puktrim_cal_cosim.vvp"

US = 1e-6

# BENCH TIMING
# These follow the waveforms of benches/model.sp.
CODE_SLOTS = [(0, 0), (63, 0), (31, 0), (30, 0), (29, 0), (27, 0), (23, 0), (15, 0), (32, 0), (31, 1)]
FIRST_SLOT = 12 * US
SLOT = 10 * US
SLOT_SETTLE = 2 * US
SLOT_GUARD = 0.05 * US
GAIN_WINDOWS = ((117 * US, 125 * US), (127 * US, 135 * US))
RAMP_FIRST_FIRE = 137.5 * US
RAMP_FIRES = 20
RESIDUAL_WINDOW = (279.5 * US, 287.5 * US)
INTEGRATION_FIRES = (307 * US, 325 * US)
CODE_TIME = 279 * US


class Failure(Exception):
    pass


# RUN

def write_deck(source, target):
    title, _, body = inline(source).partition("\n")

    # ngspice lowers the case of a path in sim_args, so the Icarus image is linked into the run folder.
    body = body.replace("$ROOT/build/rtl/puktrim_cal_cosim.vvp", "./cosim.vvp")
    target.write_text(f"{title}\n.include \"{os.environ['SIGNOFF_HEADER']}\"\n"
                      f".include \"{os.environ['SIGNOFF_NETLIST']}\"\n{body}")


def run_deck(folder):
    link = folder / "cosim.vvp"
    if not link.exists():
        link.symlink_to(VVP)
    write_deck(NOISE_DECK, folder / "model_noise.sp")
    deck = folder / "model.sp"
    write_deck(DECK, deck)

    log = folder / "model.log"
    with open(log, "w") as stream:
        code = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL).returncode
    text = log.read_text(errors="replace")
    if code:
        raise Failure(f"ngspice exited with {code}; see {log}")
    if error := ERROR.search(text):
        raise Failure(f"ngspice: {error[0].strip()}; see {log}")


# READINGS FROM THE TRANSIENT

def value_before(time, values, instant, lead=10e-9):
    return float(np.interp(instant - lead, time, values))


def slot_offsets(time, vod):
    found = {}
    for index, slot in enumerate(CODE_SLOTS):
        start = FIRST_SLOT + index * SLOT
        found[slot] = measure.window_mean(time, vod, (start + SLOT_SETTLE, start + SLOT - SLOT_GUARD))
    return found


def fire_edges(time, fire, supply, window):
    edges = measure.crossings(time, fire, supply / 2, rising=True)
    return edges[(edges >= window[0]) & (edges <= window[1])]


def comparator_threshold(time, vod, cmp, fire, supply):
    """Output difference where cmp changes on the ramp, and the sense of cmp above it."""
    ramp = (RAMP_FIRST_FIRE - US / 2, RAMP_FIRST_FIRE + (RAMP_FIRES - 0.5) * US)
    edges = fire_edges(time, fire, supply, ramp)
    if len(edges) != RAMP_FIRES:
        raise Failure(f"{len(edges)} comparator fires on the ramp, expected {RAMP_FIRES}")
    inputs = np.array([value_before(time, vod, edge) for edge in edges])
    decisions = np.array([value_before(time, cmp, edge + 0.9 * US) > supply / 2 for edge in edges])
    changes = np.flatnonzero(decisions[1:] != decisions[:-1])
    if len(changes) != 1:
        raise Failure(f"cmp changed {len(changes)} times on the ramp, expected once")
    if not np.all(np.diff(inputs) > 0):
        raise Failure("the output difference did not rise at every fire of the ramp")
    k = changes[0]
    sense = 1 if decisions[k + 1] else -1
    return float((inputs[k] + inputs[k + 1]) / 2), sense


def integration_outputs(time, vod, fire, supply):
    window = (INTEGRATION_FIRES[0] - US / 2, INTEGRATION_FIRES[1] + US / 2)
    edges = fire_edges(time, fire, supply, window)
    if len(edges) != len(INTEGRATION_FIRES):
        raise Failure(f"{len(edges)} fires after the integrations, expected {len(INTEGRATION_FIRES)}")
    return [value_before(time, vod, edge) for edge in edges]


def trim_code(wave, instant):
    supply = float(np.interp(instant, wave["time"], wave["v(vsrc)"]))
    bits = [float(np.interp(instant, wave["time"], wave[f"v(trim{bit})"])) > supply / 2 for bit in range(model.BITS)]
    return sum(1 << bit for bit, high in enumerate(bits) if high)


def noise_spectrum(path):
    wave = read_waveform(path)
    frequency, density = wave["frequency"], wave["onoise_spectrum"]
    if not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise Failure(f"{path}: noise density is not finite and positive")
    return frequency, density


def readings_from_run(folder):
    wave = read_waveform(folder / "model.dat")
    time, vod, vid = wave["time"], wave["vod"], wave["vid"]
    supply = float(np.max(wave["v(vsrc)"]))

    offsets = slot_offsets(time, vod)
    low = offsets[(model.MID_SCALE, 0)]
    threshold, sense = comparator_threshold(time, vod, wave["v(cmp)"], wave["v(fire)"], supply)
    code = trim_code(wave, CODE_TIME)
    integrated_low, integrated_high = integration_outputs(time, vod, wave["v(fire)"], supply)
    frequency, density = noise_spectrum(folder / "model_noise.dat")

    readings = model.Readings(
        offset_low=low,
        offset_high=offsets[(model.MID_SCALE + 1, 0)],
        bit_steps=[low - offsets[(model.MID_SCALE - (1 << bit), 0)] for bit in range(model.BITS - 1)],
        half_step=offsets[(model.MID_SCALE, 1)] - low,
        offset_zero=offsets[(0, 0)],
        offset_full=offsets[(2**model.BITS - 1, 0)],
        gain_db=measure.gain_db(time, vod, vid, *GAIN_WINDOWS),
        comparator_threshold=threshold,
        comparator_sense=sense,
        integration_gain=0.0,
        integration_offset=0.0,
        noise_frequency=frequency.tolist(),
        noise_density=density.tolist(),
    )

    # Both integrations ran at the controller's code, half low and then high.
    readings.integration_gain = (integrated_high - integrated_low) / readings.half_step
    readings.integration_offset = integrated_low - readings.integration_gain * model.offset(readings, code, 0)

    transistors = {"code": code, "residual": measure.window_mean(time, vod, RESIDUAL_WINDOW)}
    return readings, transistors


# BENCH

def bench():
    folder = Path(os.environ["SIGNOFF_DIR"])
    run_deck(folder)
    readings, transistors = readings_from_run(folder)
    model.save(readings, folder / "readings.json")
    code, residual = model.residual(readings)
    figures = [
        ("residual_error_mv", 1e3 * abs(residual - transistors["residual"])),
        ("model_residual_mv", 1e3 * residual),
        ("transistor_residual_mv", 1e3 * transistors["residual"]),
        ("model_code", code),
        ("transistor_code", transistors["code"]),
        ("pretrim_mv", 1e3 * readings.offset_low),
        ("trim_step_mv", 1e3 * model.trim_step(readings)),
        ("trim_range_mv", 1e3 * model.trim_range(readings)),
        ("half_step_lsb", -readings.half_step / readings.bit_steps[0]),
        ("gain_db", readings.gain_db),
        ("comparator_threshold_mv", 1e3 * readings.comparator_threshold),
        ("integration_gain", readings.integration_gain),
        ("integration_offset_mv", 1e3 * readings.integration_offset),
        ("noise_10k_nv", 1e9 * model.noise_at(readings, 10e3)),
    ]
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    print("noise_10k_nv is a .noise estimate of the OTA in unity feedback with the phases held")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m puktrim.model_bench")
    parser.parse_args(argv)
    try:
        bench()
    except (Failure, ValueError, KeyError, OSError) as error:
        print(f"model bench: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
