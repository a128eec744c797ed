import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

BITS = 6
MID_SCALE = 31
CIN = 1e-12
CF = 1e-12
CLOCK = 1e6


@dataclass
class Readings:
    """Block figures of one corner and one mismatch draw, in volts unless named otherwise.

    Offsets are input-referred, read as the differential output in unity feedback. The
    comparator and integration figures are at the comparator's inputs (outp - outn).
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
    integration_gain: float       # output after 16 cycles per volt of offset
    integration_offset: float     # output after 16 cycles at zero offset
    noise_frequency: list = field(default_factory=list)   # Hz
    noise_density: list = field(default_factory=list)     # V/rtHz, .noise estimate


# TRIM
# The input pair compresses the DAC's current by a few percent at the ends of the range, so the
# low bits are read as steps about mid-scale and the code is built up from 31 or 32, whichever
# lies on its side of the MSB.

def offset(readings, code, half):
    low_bits = code % 2**(BITS - 1)
    if code >> (BITS - 1):
        base = readings.offset_high + sum(step for bit, step in enumerate(readings.bit_steps) if low_bits >> bit & 1)
    else:
        base = readings.offset_low - sum(step for bit, step in enumerate(readings.bit_steps) if not low_bits >> bit & 1)
    return base + half * readings.half_step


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


# CHARGE AMPLIFIER RECORDS

def feedback_factor():
    return CF / (CF + CIN)


def closed_loop_gain(readings):
    a0 = 10 ** (readings.gain_db / 20)
    return (CIN / CF) / (1 + 1 / (feedback_factor() * a0))


def flicker_samples(flicker, cycles, generator):
    """A 1/f process of density flicker / f, sampled once a cycle."""
    spectrum = np.fft.rfft(generator.standard_normal(cycles))
    frequency = np.fft.rfftfreq(cycles, 1 / CLOCK)
    shape = np.zeros_like(frequency)
    shape[1:] = np.sqrt(flicker / frequency[1:] * CLOCK / 2)
    return np.fft.irfft(spectrum * shape, cycles)


def record(readings, inputs, seed=0):
    """Output of the clocked charge amplifier, one sample a cycle, for input steps of inputs volts.

    Each cycle resets with the output on the input (unity feedback) and then amplifies the step, so
    the residual offset and the flicker reach the output once, the amplify-phase noise through 1/beta
    and the noise sampled at the reset's release through Cin/Cf.
    """
    generator = np.random.default_rng(seed)
    inputs = np.asarray(inputs, dtype=float)
    cycles = len(inputs)
    beta = feedback_factor()
    code, offset_left = residual(readings)
    white_unity = white_power_unity(readings)
    _, flicker = noise_fit(readings)

    amplify = generator.standard_normal(cycles) * math.sqrt(white_unity / beta)
    release = generator.standard_normal(cycles) * math.sqrt(white_unity) * CIN / CF
    slow = flicker_samples(flicker, cycles, generator)
    signal = closed_loop_gain(readings) * inputs
    return signal + offset_left + amplify + release + slow, {
        "signal": signal, "offset": offset_left, "white": amplify + release, "flicker": slow}


def sine_inputs(cycles, amplitude, periods=64):
    return amplitude * np.sin(2 * math.pi * periods * np.arange(cycles) / cycles)


def record_figures(readings, cycles=2**16, amplitude=0.2, seed=0):
    inputs = sine_inputs(cycles, amplitude)
    output, parts = record(readings, inputs, seed)
    error = output - (CIN / CF) * inputs
    return {
        "cycles": cycles,
        "gain_error_pct": 100 * (closed_loop_gain(readings) / (CIN / CF) - 1),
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
