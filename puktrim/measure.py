from typing import NamedTuple

import numpy as np


class MeasurementError(ValueError):
    pass


class NotSettled(MeasurementError):
    def __init__(self, message, lower_bound):
        super().__init__(message)
        self.lower_bound = lower_bound


# WINDOWS AND EDGES

def in_window(time, window):
    start, stop = window
    if not start < stop:
        raise MeasurementError(f"window from {start:g} s to {stop:g} s is empty")
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasurementError(
            f"no sample between {start:g} s and {stop:g} s (record is {time[0]:g} s to {time[-1]:g} s)")
    return inside


def window_mean(time, values, window):
    inside = in_window(time, window)
    t, v = time[inside], values[inside]
    if t[-1] == t[0]:
        return float(np.mean(v))

    # Time-weighted, because the transient step is far from uniform around the clock edges.
    area = np.sum((v[1:] + v[:-1]) / 2 * np.diff(t))
    return float(area / (t[-1] - t[0]))


def crossings(time, values, level, rising=True):
    above = values >= level
    if rising:
        k = np.flatnonzero(~above[:-1] & above[1:])
    else:
        k = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - values[k]) / (values[k + 1] - values[k])
    return time[k] + fraction * (time[k + 1] - time[k])


# DC GAIN

def gain_db(time, vod, vid, window1, window2):
    delta_vod = window_mean(time, vod, window2) - window_mean(time, vod, window1)
    delta_vid = window_mean(time, vid, window2) - window_mean(time, vid, window1)
    if abs(delta_vid) < 1e-6:
        raise MeasurementError(
            f"input changed by {delta_vid * 1e6:.3g} uV between the windows, below 1 uV, so nothing was measured")
    return float(20 * np.log10(abs(delta_vod / delta_vid)))


# LOOP GAIN AND PHASE MARGIN

def loop_gain_tian(vb_vinj, iprobe_vinj, vb_iinj, iprobe_iinj):
    # Tian, Visvanathan, Hantgan and Kundert, "Striving for small-signal stability", 2001
    # Break: vprobe from node a (driven by the loop) to node b (drives the loop), + at b
    # Voltage run: vprobe ac 1, iprobe ac 0; current run: vprobe ac 0, iprobe ac 1 into b
    # vb_*: v(b) in each run
    # iprobe_*: i(vprobe) in each run, the current through vprobe from b to a
    # A differential break has a probe pair driven with ac 0.5 and its opposite, so the
    # injections stay 1 V and 1 A, and uses v(bp) - v(bn) and i(vprobe_p) - i(vprobe_n).
    u = 2 * (iprobe_vinj * vb_iinj - vb_vinj * iprobe_iinj) + vb_vinj + iprobe_iinj

    # Returned as the return ratio, which is positive at DC in a negative feedback loop.
    # Tian and his co-authors call its negative the loop gain.
    return u / (1 - u)


def phase_margin(frequency, loop_gain):
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must be positive and increasing")
    magnitude_db = 20 * np.log10(np.abs(loop_gain))
    phase_deg = np.degrees(np.unwrap(np.angle(loop_gain)))

    if magnitude_db[0] < 0:
        raise MeasurementError(
            f"loop gain is {magnitude_db[0]:.1f} dB at {frequency[0]:g} Hz, below 1 at the lowest frequency")
    below = np.flatnonzero(magnitude_db < 0)
    if below.size == 0:
        raise MeasurementError(f"|T| never falls through 1 up to {frequency[-1]:g} Hz")

    # Unity crossing, linear in log f
    k = below[0] - 1
    fraction = magnitude_db[k] / (magnitude_db[k] - magnitude_db[k + 1])
    log_f = np.log10(frequency)
    ugf = 10 ** (log_f[k] + fraction * (log_f[k + 1] - log_f[k]))
    phase_at_ugf = phase_deg[k] + fraction * (phase_deg[k + 1] - phase_deg[k])
    return float(180 + phase_at_ugf), float(ugf)


# OUTPUT COMMON MODE OVER A SWING

def cm_error_over_swing(time, outp, outn, vcm, window, swing_vpp=0.8):
    inside = in_window(time, window)
    vod = outp[inside] - outn[inside]
    vocm_error = (outp[inside] + outn[inside]) / 2 - vcm[inside]

    if vod.max() < swing_vpp / 2 or vod.min() > -swing_vpp / 2:
        raise MeasurementError(
            f"differential output spans {vod.min():+.3f} V to {vod.max():+.3f} V in the window, "
            f"short of +-{swing_vpp / 2:g} V")
    return float(np.max(np.abs(vocm_error))), float(vod.max() - vod.min())


# CALIBRATION TIME

class Calibration(NamedTuple):
    cycles: int
    request: float
    done: float
    search: float  # first clock edge after done falls, or the request where done was already low


def calibration_cycles(time, clk, request, done, vdd, request_rising=True):
    threshold = vdd / 2
    direction = "rise" if request_rising else "fall"

    requests = crossings(time, request, threshold, rising=request_rising)
    if requests.size == 0:
        raise MeasurementError(f"request never {direction}s through {threshold:g} V")
    t_request = requests[0]

    dones = crossings(time, done, threshold, rising=True)
    dones = dones[dones > t_request]
    if dones.size == 0:
        raise MeasurementError(f"done never rises after the request at {t_request * 1e6:.3f} us")
    t_done = dones[0]

    # Done follows its clock edge by a gate delay, so that edge is counted.
    clock_edges = crossings(time, clk, threshold, rising=True)

    # A bypass release finds done high. The search starts on the clock edge
    # after done falls, which leaves the reset driver its gate delay.
    falls = crossings(time, done, threshold, rising=False)
    falls = falls[(falls > t_request) & (falls < t_done)]
    t_search = t_request
    if falls.size:
        later = clock_edges[clock_edges > falls[0]]
        t_search = later[0] if later.size else t_done
    cycles = np.count_nonzero((clock_edges > t_request) & (clock_edges <= t_done))
    return Calibration(int(cycles), float(t_request), float(t_done), float(t_search))


def stayed_low(time, signal, interval, vdd):
    start, stop = interval
    inside = (time > start) & (time <= stop)
    return bool(np.all(signal[inside] < vdd / 2))


# START-UP SETTLING

def settling_time(time, outp, outn, vcm, start, tolerance=0.02):
    if start >= time[-1]:
        raise MeasurementError(f"start at {start:g} s is not before the end of the record ({time[-1]:g} s)")
    vocm_error = np.abs((outp + outn) / 2 - vcm)
    outside = np.flatnonzero((time >= start) & (vocm_error > tolerance))
    if outside.size == 0:
        return 0.0

    last = outside[-1]
    if last == time.size - 1:
        raise NotSettled(
            f"output common mode is still {vocm_error[-1] * 1e3:.1f} mV from vcm at the end of the record",
            lower_bound=float(time[-1] - start))

    # Crossing back inside the tolerance, linear between samples
    fraction = (vocm_error[last] - tolerance) / (vocm_error[last] - vocm_error[last + 1])
    settled = time[last] + fraction * (time[last + 1] - time[last])
    return float(settled - start)


# OPERATING POINT

def check_operating_point(vocm_error, vod, vocm_window, vod_window):
    for name, value in (("output common mode", vocm_error), ("differential output", vod)):
        if not np.isfinite(value):
            raise MeasurementError(f"{name} at the operating point is not a number")
    if abs(vocm_error) > vocm_window:
        raise MeasurementError(
            f"output common mode is {vocm_error * 1e3:+.1f} mV from vcm at the operating point, "
            f"outside +-{vocm_window * 1e3:g} mV")
    if abs(vod) > vod_window:
        raise MeasurementError(
            f"differential output is {vod * 1e3:+.1f} mV at the operating point, outside +-{vod_window * 1e3:g} mV")
