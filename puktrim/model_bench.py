import argparse
import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from puktrim import measure, model
from puktrim.deck import ERROR, inline
from puktrim.waveform import read_waveform

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/model.sp"
NOISE_DECK = ROOT / "benches/model_noise.sp"
SLEW_DECK = ROOT / "benches/model_slew.sp"
TOP = ROOT / "cells/puktrim.spice"
VVP = ROOT / "build/rtl/puktrim_cal_cosim.vvp"

US = 1e-6

# BENCH TIMING
# These follow the waveforms of benches/model.sp.
CODE_SLOTS = [(0, 0), (63, 0), (31, 0), (30, 0), (29, 0), (27, 0), (23, 0), (15, 0), (32, 0), (31, 1)]
FIRST_SLOT = 12 * US
SLOT = 10 * US
SLOT_SETTLE = 2 * US
SLOT_GUARD = 0.05 * US
CHOSEN_CODE = (112 * US, 197.7 * US)   # the bench holds the code that the model chose
# Unity feedback at that code, before the reset opens. At ss_cold the output still rings 1.3 us
# after the code changes (30 uV at 113.25 us), so the window starts 1.5 us after it.
CHOSEN_WINDOW = (113.5 * US, 113.95 * US)
# The gain is read from 0 to +0.2 V at the output, the span of the charge step, and the first
# window sits as soon after the reset opens as the charge step's own hold window does. Away from
# mid-scale the DAC's code makes the gain unequal on the two sides of zero (about 1 dB at ff_hot
# with -7.7 mV), so a reading over +-0.2 V missed the step's gain. Away from mid-scale vid also
# keeps settling with a time constant of about 2 us (6 uV more at 8 to 16 us than at 2 to 10 us,
# ss_cold with -8.5 mV), so the second window lies 8 to 16 us after the step, as the charge
# step's own window does. The drift is read at +0.2 V over two whole phase periods, so the ripple
# of the sense phases cancels.
GAIN_WINDOWS = ((114.5 * US, 114.95 * US), (123 * US, 131 * US))
DRIFT_WINDOWS = ((118.95 * US, 126.95 * US), (126.95 * US, 134.95 * US))
RAMP_FIRST_FIRE = 137.5 * US
RAMP_FIRES = 20
INTEGRATION_FIRES = (177 * US, 195 * US)
PGOOD = 199.3 * US
CODE_TIME = 319 * US
RESIDUAL_WINDOW = (319.5 * US, 327.5 * US)
CHARGE_STEP = 0.2
CHARGE_STEP_TIME = 330 * US
CHARGE_HOLD_WINDOW = (329 * US, 329.9 * US)
CHARGE_STEP_WINDOW = (338 * US, 346 * US)

# OPEN-LOOP READINGS
# These follow benches/model_noise.sp and benches/model_slew.sp.
# The admittance is read where the open-loop gain is large and its phase still near -90 degrees,
# and the gain where the one-pole form holds to well within a percent.
ADMITTANCE_FREQUENCY = 10e3
GAIN_FREQUENCY = 100e3
EXTRA_LOAD = 1e-12

# An integration beyond the specified swing of 0.8 V differential is no longer linear in the offset.
LINEAR_OUTPUT = 0.4


class Failure(Exception):
    pass


# RUN

def offset_top(text):
    """The top cell renamed puktrim_offset, with a source of vos between its inp port and the OTA's gate."""
    lines, inside, found = [], False, False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "puktrim"]:
            inside = True
            line = line.replace("puktrim", "puktrim_offset", 1)
        elif inside and words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0].lower() == "xota":
            if len(words) < 4 or words[3] != "inp":
                raise Failure(f"{TOP}: expected the OTA's inp gate as the third node of: {line}")
            words[3] = "inpgate"
            line = " ".join(words) + "\nvos inpgate inp {vos}"
            found = True
        lines.append(line)
    if not found:
        raise Failure(f"{TOP}: no Xota line in subcircuit puktrim")
    return "\n".join(lines) + "\n"


def write_deck(source, target, offset=None):
    title, _, body = inline(source).partition("\n")

    # ngspice lowers the case of a path in sim_args, so the Icarus image is linked into the run folder.
    body = body.replace("$ROOT/build/rtl/puktrim_cal_cosim.vvp", "./cosim.vvp")
    if offset is not None:
        if ".param vos=0\n" not in body:
            raise Failure(f"{source}: no line .param vos=0 for the bench offset")
        body = offset_top(body).replace(".param vos=0\n", f".param vos={offset:.9g}\n")
    target.write_text(f"{title}\n.include \"{os.environ['SIGNOFF_HEADER']}\"\n"
                      f".include \"{os.environ['SIGNOFF_NETLIST']}\"\n{body}")


def run_deck(folder, offset):
    link = folder / "cosim.vvp"
    if not link.exists():
        link.symlink_to(VVP)
    write_deck(NOISE_DECK, folder / "model_noise.sp")
    write_deck(SLEW_DECK, folder / "model_slew.sp")
    deck = folder / "model.sp"
    write_deck(DECK, deck, offset)

    # The deck calls this module halfway through its transient to choose the code.
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), environment.get("PYTHONPATH")]))
    for stale in (folder / "model_slots.dat", folder / "model_choice.raw"):
        stale.unlink(missing_ok=True)

    log = folder / "model.log"
    with open(log, "w") as stream:
        code = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=environment).returncode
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
    outputs = [value_before(time, vod, edge) for edge in edges]
    if max(abs(output) for output in outputs) > LINEAR_OUTPUT:
        raise Failure("the integrations ended at " + " and ".join(f"{output:.3g}" for output in outputs)
                      + f" V, beyond the linear {LINEAR_OUTPUT:g} V")
    return outputs


def trim_code(wave, instant):
    supply = float(np.interp(instant, wave["time"], wave["v(vsrc)"]))
    bits = [float(np.interp(instant, wave["time"], wave[f"v(trim{bit})"])) > supply / 2 for bit in range(model.BITS)]
    return sum(1 << bit for bit, high in enumerate(bits) if high)


def held_code(wave, window, settle=0.5 * US):
    """The one code on the trim lines throughout a window, after settle."""
    time = wave["time"]
    inside = time[(time >= window[0] + settle) & (time <= window[1] - settle)]
    if len(inside) == 0:
        raise Failure(f"no sample of the trim lines between {window[0]:g} and {window[1]:g} s")
    codes = {trim_code(wave, instant) for instant in inside}
    if len(codes) != 1:
        raise Failure(f"the trim lines held codes {sorted(codes)} between {window[0]:g} and {window[1]:g} s, "
                      "expected one")
    return codes.pop()


# CHOICE OF THE CODE

def trim_fields(offsets):
    """The trim figures of the model from the held-code offsets of unity feedback."""
    low = offsets[(model.MID_SCALE, 0)]
    return {
        "offset_low": low,
        "offset_high": offsets[(model.MID_SCALE + 1, 0)],
        "bit_steps": [low - offsets[(model.MID_SCALE - (1 << bit), 0)] for bit in range(model.BITS - 1)],
        "half_step": offsets[(model.MID_SCALE, 1)] - low,
        "offset_zero": offsets[(0, 0)],
        "offset_full": offsets[(2**model.BITS - 1, 0)],
    }


def chosen_code(time, vod):
    return model.balance_code(SimpleNamespace(**trim_fields(slot_offsets(time, vod))))


def write_choice(path, code, supply):
    """The code and the voltage of each bench line, as an ngspice ASCII raw file with one point."""
    names = ["code", *(f"bit{bit}" for bit in reversed(range(model.BITS)))]
    values = [code, *(supply if code >> bit & 1 else 0.0 for bit in reversed(range(model.BITS)))]
    lines = ["Title: model code choice", "Date: -", "Plotname: choice", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tnotype" for index, name in enumerate(names)]
    lines += ["Values:", f" 0\t{values[0]:.9g}"] + [f"\t{value:.9g}" for value in values[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


def choose(slots, choice):
    wave = read_waveform(slots)
    time = wave["time"]
    if time[-1] < CHOSEN_CODE[0] - SLOT_GUARD:
        raise Failure(f"{slots}: the record ends at {time[-1]:g} s, before the last held-code slot")
    code = chosen_code(time, wave["vod"])
    write_choice(choice, code, float(np.max(wave["v(vsrc)"])))
    print(f"model code choice: {code}")


def output_drift(time, vod, vid, beta, windows=DRIFT_WINDOWS):
    """Slope of vod + vid / beta in V/s between two windows of equal length, from their means.

    In amplify vod + vid / beta changes only with the charge on the input nodes, so this is their
    leakage as seen at the output. The OTA's own slow settling moves vod and vid together and
    drops out, while it would dominate a slope of vod alone for some microseconds after a step.
    """
    (first, second) = windows
    if not np.isclose(first[1] - first[0], second[1] - second[0]):
        raise Failure("the drift windows differ in length, so the phase ripple would not cancel")
    charge = vod + vid / beta
    later = measure.window_mean(time, charge, second)
    earlier = measure.window_mean(time, charge, first)
    return (later - earlier) / (second[0] - first[0])


def charge_error_pct(time, vod, step, hold_window, step_window):
    """Signed error of a charge step against Cin/Cf = 1, as the system bench reads it."""
    if step == 0:
        raise Failure("a charge step of 0 V measures nothing")
    change = measure.window_mean(time, vod, step_window) - measure.window_mean(time, vod, hold_window)
    return 100 * (change / step - 1)


# READINGS FROM THE OPEN-LOOP CORE

def noise_spectrum(path):
    wave = read_waveform(path)
    frequency, density = wave["frequency"], wave["onoise_spectrum"]
    if not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise Failure(f"{path}: noise density is not finite and positive")
    return frequency, density


def at_frequency(frequency, values, target):
    if not frequency[0] <= target <= frequency[-1]:
        raise Failure(f"{target:g} Hz lies outside the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz")
    log_f = np.log(frequency)
    return complex(np.interp(np.log(target), log_f, values.real) + 1j * np.interp(np.log(target), log_f, values.imag))


def input_capacitances(frequency, voltage, current, gain, target=ADMITTANCE_FREQUENCY):
    """Capacitance to ground and feedback capacitance of one input, from its admittance.

    A feedback capacitance Cfb to the output that Cf ties the input to carries jw Cfb (1 + A), so
    Y = jw (Cp + Cfb (1 + A)), and with A = vod / vid the real part of Y gives Cfb.
    """
    admittance = at_frequency(frequency, current, target) / at_frequency(frequency, voltage, target)
    a = at_frequency(frequency, gain, target)
    omega = 2 * np.pi * target
    if abs(a.imag) < 1:
        raise Failure(f"open-loop gain at {target:g} Hz is {a:.3g}, too small to read a feedback capacitance")
    feedback = -admittance.real / (omega * a.imag)
    capacitance = admittance.imag / omega - feedback * (1 + a.real)
    if capacitance <= 0:
        raise Failure(f"input admittance at {target:g} Hz is not capacitive ({admittance:.3g} S)")
    return capacitance, feedback


def load_over_gm(frequency, gain, target=GAIN_FREQUENCY):
    """C / Gm of a one-pole open-loop gain Gm / (G + jwC), from Im(1 / A) = w C / Gm."""
    sign = np.sign(gain[0].real)
    if sign == 0:
        raise Failure("open-loop gain has no sign at the lowest frequency")
    return sign * (1 / at_frequency(frequency, gain, target)).imag / (2 * np.pi * target)


def transconductance(frequency, gain, gain_loaded, extra=EXTRA_LOAD, target=GAIN_FREQUENCY):
    """Gm and the load on each output, from the open-loop gain with and without extra on each output."""
    light = load_over_gm(frequency, gain, target)
    loaded = load_over_gm(frequency, gain_loaded, target)
    if not 0 < light < loaded:
        raise Failure(f"C/Gm is {light:.3g} s without and {loaded:.3g} s with {extra:g} F more load, "
                      "expected both positive and the second larger")
    gm = extra / (loaded - light)
    return gm, light * gm


def slew_current(apart, current_p, current_n):
    """Half the change of outp less outn current from the most negative to the most positive drive."""
    if len(apart) < 2 or not np.all(np.diff(apart) > 0):
        raise Failure("the input difference must rise through at least two points")
    if not apart[0] < 0 < apart[-1]:
        raise Failure(f"the drive runs from {apart[0]:g} to {apart[-1]:g} V and does not straddle 0")
    difference = current_p - current_n
    current = (difference[-1] - difference[0]) / 2
    if current <= 0:
        raise Failure(f"outp less outn current falls as the input difference rises ({current:.3g} A)")
    return float(current)


def open_loop_readings(folder):
    small = read_waveform(folder / "model_open.dat")
    loaded = read_waveform(folder / "model_open_loaded.dat")
    frequency = small["frequency"]
    if not np.array_equal(frequency, loaded["frequency"]):
        raise Failure("the two open-loop sweeps have different frequencies")
    gain = small["vod"] / small["vid"]
    sides = [input_capacitances(frequency, small[f"v({node})"], small[f"i({ammeter})"], gain)
             for node, ammeter in (("inpa", "vammp"), ("inna", "vammn"))]
    gm, load = transconductance(frequency, gain, loaded["vod"] / loaded["vid"])

    held = read_waveform(folder / "model_slew.dat")
    slew = slew_current(held["apart"], held["i(vholdp)"], held["i(vholdn)"])
    return {"input_capacitance": float(np.mean([side[0] for side in sides])),
            "feedback_capacitance": float(np.mean([side[1] for side in sides])),
            "transconductance": gm, "output_capacitance": load, "slew_current": slew}


def readings_from_run(folder):
    wave = read_waveform(folder / "model.dat")
    time, vod, vid = wave["time"], wave["vod"], wave["vid"]
    supply = float(np.max(wave["v(vsrc)"]))

    trim = trim_fields(slot_offsets(time, vod))
    choice = model.balance_code(SimpleNamespace(**trim))
    held = held_code(wave, CHOSEN_CODE)
    if held != choice:
        raise Failure(f"the bench held code {held} for the integrations, but the held-code offsets choose {choice}")
    threshold, sense = comparator_threshold(time, vod, wave["v(cmp)"], wave["v(fire)"], supply)
    integrated_low, integrated_high = integration_outputs(time, vod, wave["v(fire)"], supply)
    frequency, density = noise_spectrum(folder / "model_noise.dat")

    # Both integrations ran at the chosen code before pgood, half low and then high.
    at_choice = measure.window_mean(time, vod, CHOSEN_WINDOW)
    integration_gain = (integrated_high - integrated_low) / trim["half_step"]

    open_loop = open_loop_readings(folder)
    beta = model.feedback_factor(SimpleNamespace(**open_loop))
    readings = model.Readings(
        **trim,
        gain_db=measure.gain_db(time, vod, vid, *GAIN_WINDOWS),
        comparator_threshold=threshold,
        comparator_sense=sense,
        chosen_code=choice,
        offset_chosen=at_choice,
        output_drift=output_drift(time, vod, vid, beta),
        integration_gain=integration_gain,
        integration_offset=integrated_low - integration_gain * at_choice,
        noise_frequency=frequency.tolist(),
        noise_density=density.tolist(),
        **open_loop,
    )

    transistors = {
        "code": trim_code(wave, CODE_TIME),
        "residual": measure.window_mean(time, vod, RESIDUAL_WINDOW),
        "charge_error_pct": charge_error_pct(time, vod, CHARGE_STEP, CHARGE_HOLD_WINDOW, CHARGE_STEP_WINDOW),
    }
    return readings, transistors


# BENCH

def bench():
    folder = Path(os.environ["SIGNOFF_DIR"])
    offset = float(os.environ.get("SIGNOFF_VOS", "0"))
    run_deck(folder, offset)
    readings, transistors = readings_from_run(folder)
    model.save(readings, folder / "readings.json")

    code, residual = model.residual(readings)
    window = tuple(edge - CHARGE_STEP_TIME for edge in CHARGE_STEP_WINDOW)
    hold = tuple(edge - CHARGE_STEP_TIME for edge in CHARGE_HOLD_WINDOW)
    charge_error = model.charge_step_error(readings, CHARGE_STEP, window, hold)
    beta = model.feedback_factor(readings)
    load = model.amplify_load(readings)
    tau = model.time_constant(readings, load, beta)
    slew = model.slew_rate(readings, load)
    phase = model.PHASE_SHARE / model.CYCLE_RATE
    left = model.unsettled(CHARGE_STEP, phase, tau, slew)
    figures = [
        ("residual_error_mv", 1e3 * abs(residual - transistors["residual"])),
        ("model_residual_mv", 1e3 * residual),
        ("transistor_residual_mv", 1e3 * transistors["residual"]),
        ("model_code", code),
        ("transistor_code", transistors["code"]),
        ("bench_offset_mv", 1e3 * offset),
        ("charge_error_difference_pct", abs(charge_error - transistors["charge_error_pct"])),
        ("model_charge_error_pct", charge_error),
        ("transistor_charge_error_pct", transistors["charge_error_pct"]),
        ("pretrim_mv", 1e3 * readings.offset_low),
        ("trim_step_mv", 1e3 * model.trim_step(readings)),
        ("trim_range_mv", 1e3 * model.trim_range(readings)),
        ("half_step_lsb", -readings.half_step / readings.bit_steps[0]),
        ("gain_db", readings.gain_db),
        ("comparator_threshold_mv", 1e3 * readings.comparator_threshold),
        ("integration_gain", readings.integration_gain),
        ("integration_offset_mv", 1e3 * readings.integration_offset),
        ("chosen_code", readings.chosen_code),
        ("offset_chosen_mv", 1e3 * readings.offset_chosen),
        ("output_drift_uv_per_us", readings.output_drift),
        ("input_capacitance_pf", 1e12 * readings.input_capacitance),
        ("feedback_capacitance_ff", 1e15 * readings.feedback_capacitance),
        ("feedback_factor", beta),
        ("transconductance_us", 1e6 * readings.transconductance),
        ("output_capacitance_pf", 1e12 * readings.output_capacitance),
        ("ugf_mhz", readings.transconductance / (2 * np.pi * readings.output_capacitance) / 1e6),
        ("loop_bandwidth_mhz", 1 / (2 * np.pi * tau) / 1e6),
        ("slew_current_ua", 1e6 * readings.slew_current),
        ("slew_rate_v_per_us", 1e-6 * slew),
        ("unsettled_125k_uv", 1e6 * float(left)),
        ("noise_10k_nv", 1e9 * model.noise_at(readings, 10e3)),
    ]
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    print("noise_10k_nv is a .noise estimate of the OTA in unity feedback with the phases held")
    print("input_capacitance_pf, feedback_capacitance_ff, transconductance_us, output_capacitance_pf and "
          "slew_current_ua are read on the "
          "open-loop core with the phases held; loop_bandwidth_mhz, slew_rate_v_per_us and unsettled_125k_uv "
          "(a 0.2 V step after one 3.8 us phase) are the model's")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m puktrim.model_bench")
    parser.add_argument("--choose", nargs=2, metavar=("SLOTS", "CHOICE"),
                        help="choose the code for the integrations from the held-code slots, inside the transient")
    arguments = parser.parse_args(argv)
    try:
        if arguments.choose:
            choose(*arguments.choose)
        else:
            bench()
    except (Failure, ValueError, KeyError, OSError) as error:
        print(f"model bench: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
