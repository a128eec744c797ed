import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

BITS = 6
MID_SCALE = 31
CIN = 1e-12
CF = 1e-12
CYCLE_RATE = 125e3            # charge amplifier cycles, one period of phi1 and phi2
PHASE_SHARE = 0.475           # each phase is closed for 3.8 us of the 8 us period


@dataclass
class Readings:
    """Block figures of one corner and one mismatch draw, in volts unless named otherwise.

    Offsets are input-referred, read as the differential output in unity feedback. The
    comparator and integration figures are at the comparator's inputs (outp - outn). The gain,
    the comparator and the integrations are read at chosen_code, where the integrator is linear.
    """
    offset_low: float             # code 31, half low, the pre-trim offset
    offset_high: float            # code 32, half low
    bit_steps: list               # change when bit k of the five low bits is set, k = 0 to 4
    half_step: float              # change when the half cell is on
    offset_zero: float            # code 0
    offset_full: float            # code 63
    gain_db: float                # open-loop DC gain
    comparator_threshold: float   # where cmp changes
    comparator_sense: int         # +1 when cmp is high above the threshold
    chosen_code: int              # nearest balance by the held-code offsets
    offset_chosen: float          # chosen_code, half low
    integration_gain: float       # output after 16 cycles per volt of offset, at chosen_code
    integration_offset: float     # output after 16 cycles at zero offset
    output_drift: float           # V/s in amplify at chosen_code, the input nodes' leakage through Cf
    input_capacitance: float      # F on each input, differential drive
    feedback_capacitance: float   # F from each output to the input that Cf ties it to, net of the other
    transconductance: float       # A/V, outp current less outn current over the input difference
    output_capacitance: float     # F on each output, 2 pF next stage included
    slew_current: float           # A, outp current less outn current with the pair fully switched
    noise_frequency: list = field(default_factory=list)   # Hz
    noise_density: list = field(default_factory=list)     # V/rtHz, .noise estimate


# TRIM
# The input pair compresses the DAC's current by a few percent at the ends of the range, so the
# low bits are read as steps about mid-scale and the code is built up from 31 or 32, whichever
# lies on its side of the MSB. Built that way, a code 8 mV from mid-scale still lies about 20 uV
# off, because the pair balances it away from the point where the steps were read. The offset at
# the chosen code is read directly, and the built offsets are moved to meet it there.

def built_offset(readings, code, half):
    low_bits = code % 2**(BITS - 1)
    if code >> (BITS - 1):
        base = readings.offset_high + sum(step for bit, step in enumerate(readings.bit_steps) if low_bits >> bit & 1)
    else:
        base = readings.offset_low - sum(step for bit, step in enumerate(readings.bit_steps) if not low_bits >> bit & 1)
    return base + half * readings.half_step


def offset(readings, code, half):
    shift = readings.offset_chosen - built_offset(readings, readings.chosen_code, 0)
    return built_offset(readings, code, half) + shift


def integrated(readings, code, half):
    return readings.integration_gain * offset(readings, code, half) + readings.integration_offset


def comparator(readings, output):
    return (output - readings.comparator_threshold) * readings.comparator_sense > 0


def search(readings):
    """Successive approximation from the MSB with the half cell on, as the controller runs it."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        if comparator(readings, integrated(readings, trial, 1)):
            code = trial
    return code


def residual(readings):
    code = search(readings)
    return code, offset(readings, code, 0)


def check_trim(readings):
    """Fail unless every code step falls one way and the half cell moves half a code the other way."""
    steps = [readings.offset_high - readings.offset_low, *readings.bit_steps]
    values = [readings.offset_low, readings.offset_zero, readings.offset_full, readings.half_step, *steps]
    if len(readings.bit_steps) != BITS - 1:
        raise ValueError(f"{len(readings.bit_steps)} bit steps, expected {BITS - 1}")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a held-code offset is not a finite number")
    direction = np.sign(steps[0])
    if direction == 0 or not all(np.sign(step) == direction for step in steps):
        raise ValueError("the code steps do not all move the offset the same way: "
                         + ", ".join(f"{1e3 * step:.4g}" for step in steps) + " mV")
    if np.sign(readings.half_step) != -direction:
        raise ValueError(f"the half cell moves the offset by {1e3 * readings.half_step:.4g} mV, "
                         "not against the code steps")
    if np.sign(readings.offset_full - readings.offset_zero) != direction:
        raise ValueError("codes 0 and 63 lie the wrong way round against the code steps")


def balance_code(readings):
    """The code whose offset with the half cell on, as the search tries it, lies nearest zero.

    The search's closest decision is then read by an integration rather than extrapolated to.
    Only the held-code offsets are used, so the choice is made before the controller runs.
    """
    check_trim(readings)
    return min(range(2**BITS), key=lambda code: abs(built_offset(readings, code, 1)))


def trim_step(readings):
    return abs(readings.offset_zero - readings.offset_full) / (2**BITS - 1)


def trim_range(readings):
    """Offset that the code can still cancel on the weaker side of mid-scale."""
    middle = (readings.offset_low + readings.offset_high) / 2
    return min(abs(readings.offset_zero - middle), abs(readings.offset_full - middle))


# NOISE
# The spectrum is the output of the OTA in unity feedback, so below the loop's bandwidth it is
# the OTA's input noise, and its integral holds the loop's own band limit.

def noise_fit(readings, low=10.0, high=100e3):
    """White floor and flicker coefficient of en^2 = white + flicker / f, fitted over low to high."""
    frequency = np.asarray(readings.noise_frequency)
    power = np.asarray(readings.noise_density) ** 2
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 3:
        raise ValueError(f"fewer than 3 noise points between {low:g} and {high:g} Hz")
    f, p = frequency[inside], power[inside]
    design = np.column_stack([np.ones_like(f), 1 / f]) / p[:, None]
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(f), rcond=None)
    return float(white), float(flicker)


def noise_at(readings, frequency):
    return float(np.interp(np.log(frequency), np.log(readings.noise_frequency), readings.noise_density))


def white_power_unity(readings):
    """Output noise power of the white part in unity feedback, to the top of the spectrum."""
    white, flicker = noise_fit(readings)
    frequency = np.asarray(readings.noise_frequency)
    power = np.asarray(readings.noise_density) ** 2 - flicker / frequency
    return float(np.trapezoid(np.clip(power, 0, None), frequency))


# CHARGE AMPLIFIER
# The OTA's own input capacitance Cp sits beside Cin at each input, and its coupling Cfb from the
# output adds to Cf, so beta = (Cf + Cfb) / (Cf + Cfb + Cin + Cp). Loads and time constants are
# those of one side in differential mode.

def feedback(readings):
    return CF + readings.feedback_capacitance


def feedback_factor(readings):
    return feedback(readings) / (feedback(readings) + CIN + readings.input_capacitance)


def closed_loop_gain(readings):
    a0 = 10 ** (readings.gain_db / 20)
    return (CIN / feedback(readings)) / (1 + 1 / (feedback_factor(readings) * a0))


def amplify_load(readings):
    """Each output carries its own capacitance and the feedback in series with Cin and Cp."""
    return readings.output_capacitance + feedback(readings) * (1 - feedback_factor(readings))


def reset_load(readings):
    """In reset the output is the input node, with Cin and Cp on it and Cf shorted."""
    return readings.output_capacitance + CIN + readings.input_capacitance


def time_constant(readings, load, beta):
    return load / (beta * readings.transconductance)


def slew_rate(readings, load):
    return readings.slew_current / load


def unsettled(step, time, tau, slew):
    """What is left of a step after time, falling as exp(-t/tau) but never faster than slew."""
    step = np.asarray(step, dtype=float)
    size = np.abs(step)
    linear = slew * tau
    slewing = np.maximum(size - linear, 0) / slew
    left = np.where(time < slewing, size - slew * time,
                    np.minimum(size, linear) * np.exp(-np.maximum(time - slewing, 0) / tau))
    return np.sign(step) * left


def feedthrough(readings):
    """Output jump per volt at Cin before the OTA responds, opposite in sign to the settled output."""
    c0, cp, cf = readings.output_capacitance, readings.input_capacitance, feedback(readings)
    return CIN * cf / ((CIN + cp) * (cf + c0) + cf * c0)


def settled_outputs(readings, inputs, rate=CYCLE_RATE):
    """Output of each cycle, without offset and noise, when each phase lasts PHASE_SHARE / rate.

    An input is the step at Cin from reset to amplify, signed so that the output follows it. Reset
    joins the output to the input node, so it starts from their shared charge, and what it leaves
    reaches the next output as -(Cin + Cp) / (Cf + Cfb) of itself. The previous output is taken as
    settled.
    """
    inputs = np.asarray(inputs, dtype=float)
    phase = PHASE_SHARE / rate
    beta = feedback_factor(readings)
    c0, cp = readings.output_capacitance, readings.input_capacitance
    gain = closed_loop_gain(readings)

    # reset
    previous_input = np.concatenate([[0.0], inputs[:-1]])
    merged = (c0 * gain * previous_input + CIN * previous_input) / (c0 + CIN + cp)
    load = reset_load(readings)
    reset_left = unsettled(merged, phase, time_constant(readings, load, 1.0), slew_rate(readings, load))

    # amplify
    target = gain * inputs - (CIN + cp) / feedback(readings) * reset_left
    start = reset_left - feedthrough(readings) * inputs
    load = amplify_load(readings)
    amplify_left = unsettled(target - start, phase, time_constant(readings, load, beta), slew_rate(readings, load))
    return target - amplify_left


def charge_step_error(readings, step, window, hold=(0.0, 0.0)):
    """Charge error in percent of a step at Cin, with amplify held, averaged over a window after the step.

    The output is read against its mean over hold, before the step, and drifts between the two.
    """
    beta = feedback_factor(readings)
    load = amplify_load(readings)
    final = closed_loop_gain(readings) * step
    times = np.linspace(*window, 81)
    left = unsettled(final + feedthrough(readings) * step, times,
                     time_constant(readings, load, beta), slew_rate(readings, load))
    drift = readings.output_drift * (np.mean(window) - np.mean(hold))
    return float(100 * ((final - np.mean(left) + drift) / (CIN / CF * step) - 1))


# NOISE IN THE RECORDS
# The noise run is the OTA in unity feedback with Cp beside its own load. With one pole, a loop of
# feedback factor b and load C passes en^2 Gm / (4 b C) to the output through a noise gain 1/b, so
# each phase scales the measured white power by its own load and feedback factor.

def white_power(readings):
    """Output white noise power in amplify, and in reset when the switch opens."""
    unity = white_power_unity(readings)
    measured_load = readings.output_capacitance + readings.input_capacitance
    beta = feedback_factor(readings)
    amplify = unity * measured_load / (beta * amplify_load(readings))
    reset = unity * measured_load / reset_load(readings)
    return amplify, reset


def flicker_samples(flicker, cycles, generator, rate=CYCLE_RATE):
    """A 1/f process of density flicker / f, sampled once a cycle."""
    spectrum = np.fft.rfft(generator.standard_normal(cycles))
    frequency = np.fft.rfftfreq(cycles, 1 / rate)
    shape = np.zeros_like(frequency)
    shape[1:] = np.sqrt(flicker / frequency[1:] * rate / 2)
    return np.fft.irfft(spectrum * shape, cycles)


def record(readings, inputs, seed=0, rate=CYCLE_RATE):
    """Output of the clocked charge amplifier, one sample a cycle, for input steps of inputs volts.

    Charge balance on the input node gives the output of a cycle as -en_amplify / beta +
    en_release (Cin + Cp) / (Cf + Cfb), where en is the OTA's input noise at the end of each phase.
    Noise slower than a cycle, and the residual offset, therefore reach the output once, while white
    noise sampled as the reset opens reaches it through (Cin + Cp) / (Cf + Cfb).
    """
    generator = np.random.default_rng(seed)
    inputs = np.asarray(inputs, dtype=float)
    cycles = len(inputs)
    code, offset_left = residual(readings)
    amplify_power, reset_power = white_power(readings)
    _, flicker = noise_fit(readings)

    carried = (CIN + readings.input_capacitance) / feedback(readings)
    amplify = generator.standard_normal(cycles) * math.sqrt(amplify_power)
    release = generator.standard_normal(cycles) * math.sqrt(reset_power) * carried
    slow = flicker_samples(flicker, cycles, generator, rate)
    signal = settled_outputs(readings, inputs, rate)
    return signal + offset_left + amplify + release + slow, {
        "signal": signal, "offset": offset_left, "white": amplify + release, "flicker": slow}


def sine_inputs(cycles, amplitude, periods=64):
    return amplitude * np.sin(2 * math.pi * periods * np.arange(cycles) / cycles)


def record_figures(readings, cycles=2**16, amplitude=0.2, seed=0, rate=CYCLE_RATE):
    inputs = sine_inputs(cycles, amplitude)
    output, parts = record(readings, inputs, seed, rate)
    error = output - (CIN / CF) * inputs
    settling = parts["signal"] - closed_loop_gain(readings) * inputs
    return {
        "cycles": cycles,
        "rate_khz": rate / 1e3,
        "beta": feedback_factor(readings),
        "gain_error_pct": 100 * (closed_loop_gain(readings) / (CIN / CF) - 1),
        "settling_peak_uv": 1e6 * float(np.max(np.abs(settling))),
        "offset_mv": 1e3 * parts["offset"],
        "noise_white_uv": 1e6 * float(np.std(parts["white"])),
        "noise_flicker_uv": 1e6 * float(np.std(parts["flicker"])),
        "noise_output_uv": 1e6 * float(np.std(parts["white"] + parts["flicker"])),
        "error_rms_mv": 1e3 * float(np.sqrt(np.mean(error**2))),
        "error_peak_mv": 1e3 * float(np.max(np.abs(error))),
    }


# FILES

def save(readings, path):
    Path(path).write_text(json.dumps(asdict(readings), indent=1) + "\n")


def load(path):
    return Readings(**json.loads(Path(path).read_text()))
