import json
import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from puktrim import model, model_bench
from puktrim.waveform import read_waveform

ROOT = Path(__file__).resolve().parent.parent


def ideal(offset_raw=3e-3, step=0.45e-3, gain=150.0, threshold=0.0, sense=1, injection=0.0, input_capacitance=0.8e-12):
    """An ideal DAC that removes step per code from the raw offset, mid-scale at 31.5."""
    frequency = np.logspace(0, 8, 81)
    density = np.sqrt(4e-15 + 4e-11 / frequency)
    return model.Readings(
        offset_low=offset_raw + 0.5 * step,
        offset_high=offset_raw - 0.5 * step,
        bit_steps=[-step * 2**bit for bit in range(model.BITS - 1)],
        half_step=step / 2,
        offset_zero=offset_raw + 31.5 * step,
        offset_full=offset_raw - 31.5 * step,
        gain_db=70.0,
        comparator_threshold=threshold,
        comparator_sense=sense,
        integration_gain=gain,
        integration_offset=injection,
        chosen_code=31,
        offset_chosen=offset_raw + 0.5 * step,
        output_drift=0.0,
        input_capacitance=input_capacitance,
        feedback_capacitance=0.0,
        transconductance=40e-6,
        output_capacitance=2.2e-12,
        slew_current=1e-6,
        noise_frequency=frequency.tolist(),
        noise_density=density.tolist(),
    )


def expected_code(offset_raw, step):
    return min(63, max(0, math.floor(offset_raw / step + 32)))


# SEARCH

@pytest.mark.parametrize("offset_raw", [-20e-3, -14.1e-3, -3.3e-3, -0.1e-3, 0.1e-3, 2.6e-3, 13.9e-3, 20e-3])
def test_search_finds_the_nearest_code(offset_raw):
    readings = ideal(offset_raw)
    code, left = model.residual(readings)
    assert code == expected_code(offset_raw, 0.45e-3)
    if abs(offset_raw) < 14e-3:
        assert abs(left) <= 0.45e-3 / 2 + 1e-12


def test_comparator_offset_divides_by_the_integration_gain():
    # 45 mV at the comparator is 0.3 mV, two thirds of a step, at the input with G = 150.
    clean = model.residual(ideal(1.0e-3))[0]
    shifted = model.residual(ideal(1.0e-3, threshold=45e-3))[0]
    assert clean - shifted == 1
    assert model.residual(ideal(1.0e-3, threshold=45e-3, gain=1500.0))[0] == clean


def test_comparator_sense_reversed_drives_the_code_the_other_way():
    assert model.residual(ideal(3e-3, sense=-1))[0] == 0
    assert model.residual(ideal(3e-3, sense=1))[0] == expected_code(3e-3, 0.45e-3)


def test_trim_step_and_range():
    readings = ideal(0.0, step=0.4e-3)
    assert model.trim_step(readings) == pytest.approx(0.4e-3)
    assert model.trim_range(readings) == pytest.approx(31.5 * 0.4e-3)


@pytest.mark.parametrize("weak_end", ["offset_zero", "offset_full"])
def test_trim_range_takes_the_weaker_side(weak_end):
    readings = ideal(0.0, step=0.4e-3)
    setattr(readings, weak_end, getattr(readings, weak_end) * 0.8)
    assert model.trim_range(readings) == pytest.approx(0.8 * 31.5 * 0.4e-3)


def test_offsets_meet_the_reading_at_the_chosen_code():
    readings = ideal(-7.7e-3)
    built = model.built_offset(readings, 15, 0)
    readings.chosen_code = 15
    readings.offset_chosen = built + 20e-6
    assert model.offset(readings, 15, 0) == pytest.approx(built + 20e-6, abs=1e-12)
    assert model.offset(readings, 14, 1) == pytest.approx(model.built_offset(readings, 14, 1) + 20e-6, abs=1e-12)
    code, left = model.residual(readings)
    assert code == 14
    assert left == pytest.approx(model.built_offset(readings, 14, 0) + 20e-6, abs=1e-12)


def test_codes_either_side_of_the_msb_build_on_their_own_base():
    readings = ideal(0.0, step=0.4e-3)
    readings.offset_high -= 0.1e-3
    assert model.offset(readings, 31, 0) == pytest.approx(0.2e-3)
    assert model.offset(readings, 32, 0) == pytest.approx(-0.3e-3)
    assert model.offset(readings, 33, 0) == pytest.approx(-0.7e-3)
    assert model.offset(readings, 30, 1) == pytest.approx(0.8e-3)


# NOISE

def test_noise_fit_recovers_white_and_flicker():
    white, flicker = model.noise_fit(ideal())
    assert white == pytest.approx(4e-15, rel=1e-6)
    assert flicker == pytest.approx(4e-11, rel=1e-6)
    assert model.noise_at(ideal(), 1e4) == pytest.approx(math.sqrt(4e-15 + 4e-15), rel=1e-3)


def test_noise_fit_fails_without_points():
    readings = ideal()
    readings.noise_frequency = [1e6, 1e7]
    readings.noise_density = [1e-7, 1e-7]
    with pytest.raises(ValueError):
        model.noise_fit(readings)


def test_record_mean_is_the_residual_and_gain_error_follows_a0():
    readings = ideal(1.0e-3)
    figures = model.record_figures(readings, cycles=4096)
    a0 = 10 ** (70 / 20)
    beta = 1 / 2.8
    assert figures["gain_error_pct"] == pytest.approx(-100 / (1 + beta * a0), rel=1e-3)
    output, parts = model.record(readings, np.zeros(4096), seed=3)
    assert parts["offset"] == pytest.approx(model.residual(readings)[1])
    assert np.mean(output) == pytest.approx(parts["offset"], abs=5 * np.std(output) / 64 + 1e-6)


def test_readings_round_trip(tmp_path):
    path = tmp_path / "readings.json"
    model.save(ideal(), path)
    assert model.load(path) == ideal()
    data = json.loads(path.read_text())
    del data["half_step"]
    path.write_text(json.dumps(data))
    with pytest.raises(TypeError):
        model.load(path)


# READINGS FROM THE BENCH'S TRANSIENT

def ramp_run(threshold, sense, fires=model_bench.RAMP_FIRES):
    start = model_bench.RAMP_FIRST_FIRE - 0.5e-6
    span = model_bench.RAMP_FIRES * 1e-6
    time = np.arange(start - 5e-6, start + span + 5e-6, 10e-9)
    vod = np.interp(time, [start, start + span], [-20e-3, 20e-3])
    fire = np.zeros_like(time)
    cmp = np.zeros_like(time)
    for k in range(fires):
        edge = model_bench.RAMP_FIRST_FIRE + k * 1e-6
        fire[(time >= edge) & (time < edge + 0.5e-6)] = 1.2
        decided = (np.interp(edge, time, vod) - threshold) * sense > 0
        cmp[time >= edge + 5e-9] = 1.2 if decided else 0.0
    return time, vod, cmp, fire


@pytest.mark.parametrize("sense", [1, -1])
@pytest.mark.parametrize("threshold", [-7.3e-3, 4.1e-3])
def test_comparator_threshold_from_the_ramp(threshold, sense):
    found, found_sense = model_bench.comparator_threshold(*ramp_run(threshold, sense), 1.2)
    assert found_sense == sense
    assert found == pytest.approx(threshold, abs=1.1e-3)


def test_comparator_threshold_outside_the_ramp_fails():
    with pytest.raises(model_bench.Failure):
        model_bench.comparator_threshold(*ramp_run(40e-3, 1), 1.2)


def test_comparator_threshold_with_missing_fires_fails():
    with pytest.raises(model_bench.Failure):
        model_bench.comparator_threshold(*ramp_run(0.0, 1, fires=model_bench.RAMP_FIRES - 1), 1.2)


def test_slot_offsets_read_each_code():
    time = np.arange(0, 105e-6, 20e-9)
    vod = np.zeros_like(time)
    for index, slot in enumerate(model_bench.CODE_SLOTS):
        start = model_bench.FIRST_SLOT + index * model_bench.SLOT
        inside = (time >= start) & (time < start + model_bench.SLOT)
        vod[inside] = 1e-3 * (index + 1)
        # settling spike that the window must leave out
        vod[inside & (time < start + 1e-6)] = 0.5
    found = model_bench.slot_offsets(time, vod)
    for index, slot in enumerate(model_bench.CODE_SLOTS):
        assert found[slot] == pytest.approx(1e-3 * (index + 1), rel=1e-3)


def test_integration_outputs_need_both_fires():
    first, second = model_bench.INTEGRATION_FIRES
    time = np.arange(first - 20e-6, second + 2e-6, 10e-9)
    vod = np.where(time < first + 3e-6, 15e-3, 68e-3)
    fire = np.zeros_like(time)
    fire[(time >= first) & (time < first + 1e-6)] = 1.2
    with pytest.raises(model_bench.Failure):
        model_bench.integration_outputs(time, vod, fire, 1.2)
    fire[(time >= second) & (time < second + 1e-6)] = 1.2
    assert model_bench.integration_outputs(time, vod, fire, 1.2) == pytest.approx([15e-3, 68e-3])


# CHARGE AMPLIFIER

def test_feedback_factor_counts_the_input_capacitance():
    assert model.feedback_factor(ideal(input_capacitance=0.0)) == pytest.approx(0.5)
    assert model.feedback_factor(ideal(input_capacitance=1e-12)) == pytest.approx(1 / 3)


def test_feedback_capacitance_lowers_the_closed_loop_gain():
    readings = ideal()
    readings.gain_db = 200.0
    readings.feedback_capacitance = 0.1e-15
    assert model.closed_loop_gain(readings) == pytest.approx(1 - 1e-4, rel=1e-7)


def test_unsettled_is_exponential_below_the_slew_limit():
    tau, slew = 200e-9, 1e6
    assert model.unsettled(0.1, 400e-9, tau, slew) == pytest.approx(0.1 * math.exp(-2))
    assert model.unsettled(-0.1, 400e-9, tau, slew) == pytest.approx(-0.1 * math.exp(-2))


def test_unsettled_slews_a_large_step_first():
    # Linear below slew * tau = 0.2 V, so a 0.5 V step slews for 0.3 us and then falls from 0.2 V.
    tau, slew = 200e-9, 1e6
    assert model.unsettled(0.5, 100e-9, tau, slew) == pytest.approx(0.4)
    assert model.unsettled(0.5, 300e-9, tau, slew) == pytest.approx(0.2)
    assert model.unsettled(0.5, 500e-9, tau, slew) == pytest.approx(0.2 * math.exp(-1))
    assert model.unsettled(-0.5, 500e-9, tau, slew) == pytest.approx(-0.2 * math.exp(-1))


def test_charge_step_error_is_one_over_beta_a0_when_settled():
    readings = ideal()
    beta = model.feedback_factor(readings)
    a0 = 10 ** (readings.gain_db / 20)
    expected = -100 / (1 + beta * a0)
    assert model.charge_step_error(readings, 0.2, (8e-6, 16e-6)) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("step", [0.2, -0.2])
def test_charge_step_error_counts_the_drift_between_hold_and_window(step):
    # 2 V/s over the 12.55 us between the window centres is 25.1 uV, 0.01255 % of 0.2 V.
    readings = ideal()
    still = model.charge_step_error(readings, step, (8e-6, 16e-6), (-1e-6, -0.1e-6))
    readings.output_drift = 2.0
    drifting = model.charge_step_error(readings, step, (8e-6, 16e-6), (-1e-6, -0.1e-6))
    assert drifting - still == pytest.approx(0.01255 * np.sign(step), rel=1e-6)


def test_charge_step_error_grows_when_the_window_comes_early():
    readings = ideal()
    settled = model.charge_step_error(readings, 0.2, (8e-6, 16e-6))
    early = model.charge_step_error(readings, 0.2, (0.2e-6, 0.3e-6))
    assert early < settled - 1


def test_settled_outputs_at_the_cycle_rate_follow_the_closed_loop_gain():
    readings = ideal()
    inputs = model.sine_inputs(1024, 0.2)
    outputs = model.settled_outputs(readings, inputs)
    assert outputs == pytest.approx(model.closed_loop_gain(readings) * inputs, abs=1e-7)


def test_settled_outputs_fall_short_at_a_fast_rate():
    readings = ideal()
    inputs = np.full(8, 0.2)
    outputs = model.settled_outputs(readings, inputs, rate=4e6)
    assert np.all(outputs < 0.9 * model.closed_loop_gain(readings) * 0.2)


def test_reset_noise_reaches_the_output_through_cin_and_cp_over_cf():
    readings = ideal()
    readings.noise_density = (np.sqrt(4e-15) * np.ones_like(readings.noise_density)).tolist()
    amplify_power, reset_power = model.white_power(readings)
    output, parts = model.record(readings, np.zeros(2**14), seed=2)
    gain = (model.CIN + readings.input_capacitance) / model.CF
    assert np.var(parts["white"]) == pytest.approx(amplify_power + reset_power * gain**2, rel=0.05)


# CHARGE STEP AND OPEN-LOOP READINGS

def charge_step_run(hold, change):
    time = np.arange(325e-6, 346e-6, 20e-9)
    vod = np.where(time < 330e-6, hold, hold + change)
    return time, vod


@pytest.mark.parametrize("hold", [-3e-3, 5e-3])
def test_charge_error_of_a_short_step(hold):
    time, vod = charge_step_run(hold, 0.2 * (1 - 0.00086))
    error = model_bench.charge_error_pct(time, vod, 0.2, (329e-6, 329.9e-6), (338e-6, 346e-6))
    assert error == pytest.approx(-0.086, abs=1e-4)


def test_charge_error_of_a_long_step_is_positive():
    time, vod = charge_step_run(0.0, 0.2 * 1.002)
    assert model_bench.charge_error_pct(time, vod, 0.2, (329e-6, 329.9e-6), (338e-6, 346e-6)) == pytest.approx(0.2)


BETA = 0.36


def drift_run(slope, tail=0.0):
    """Output at +0.2 V after a step at 115 us, leaking at slope and settling with a 2 us tail in vid."""
    time = np.arange(110e-6, 140e-6, 10e-9)
    ripple = 30e-6 * np.sign(np.sin(2 * np.pi * time / 8e-6)) + 10e-6 * np.sin(2 * np.pi * time / 1e-6)
    vid = 250e-6 - tail * np.exp(-np.clip(time - 115e-6, 0, None) / 2e-6)
    vod = 0.2 + slope * (time - 110e-6) + ripple - vid / BETA
    return time, vod, vid


@pytest.mark.parametrize("slope", [2.17, -1.52])
def test_output_drift_cancels_the_phase_ripple(slope):
    assert model_bench.output_drift(*drift_run(slope), BETA) == pytest.approx(slope, abs=0.02)


@pytest.mark.parametrize("slope", [0.0, 0.9])
def test_output_drift_leaves_out_the_settling_of_vid(slope):
    time, vod, vid = drift_run(slope, tail=50e-6)
    assert model_bench.output_drift(time, vod, vid, BETA) == pytest.approx(slope, abs=0.02)
    assert abs(model_bench.output_drift(time, vod, 0 * vid, BETA) - slope) > 0.1


def test_output_drift_with_unequal_windows_or_outside_the_record_fails():
    time, vod, vid = drift_run(1.0)
    with pytest.raises(model_bench.Failure):
        model_bench.output_drift(time, vod, vid, BETA, ((119e-6, 127e-6), (127e-6, 131e-6)))
    with pytest.raises(ValueError):
        model_bench.output_drift(time, vod, vid, BETA, ((139e-6, 147e-6), (147e-6, 155e-6)))


def test_charge_error_without_a_step_fails():
    time, vod = charge_step_run(0.0, 0.2)
    with pytest.raises(model_bench.Failure):
        model_bench.charge_error_pct(time, vod, 0.0, (329e-6, 329.9e-6), (338e-6, 346e-6))
    with pytest.raises(ValueError):
        model_bench.charge_error_pct(time, vod, 0.2, (329e-6, 329.9e-6), (350e-6, 360e-6))


def sweep():
    return np.logspace(4, 6, 21)


def one_pole(gm, load, frequency, conductance=10e-9):
    return gm / (conductance + 2j * np.pi * frequency * load)


def input_run(capacitance, feedback, sign=1):
    """An input with capacitance to ground and feedback to the output that Cf ties it to, driven by 0.5 V."""
    frequency = sweep()
    gain = one_pole(40e-6, 2.2e-12, frequency)
    voltage = sign * 0.5 * np.ones_like(frequency, dtype=complex)
    current = 2j * np.pi * frequency * (capacitance + feedback * (1 + gain)) * voltage
    return frequency, voltage, current, gain


@pytest.mark.parametrize("sign", [1, -1])
def test_input_capacitances_split_ground_and_feedback(sign):
    capacitance, feedback = model_bench.input_capacitances(*input_run(0.8e-12, 0.1e-15, sign))
    assert capacitance == pytest.approx(0.8e-12, rel=1e-6)
    assert feedback == pytest.approx(0.1e-15, rel=1e-6)


def test_input_capacitances_see_the_sign_of_the_feedback():
    capacitance, feedback = model_bench.input_capacitances(*input_run(0.8e-12, -0.05e-15))
    assert feedback == pytest.approx(-0.05e-15, rel=1e-6)
    assert capacitance == pytest.approx(0.8e-12, rel=1e-6)


def test_input_capacitances_fail_on_an_inductive_input_or_outside_the_sweep():
    frequency, voltage, current, gain = input_run(0.8e-12, 0.0)
    with pytest.raises(model_bench.Failure):
        model_bench.input_capacitances(frequency, voltage, voltage / (2j * np.pi * frequency * 1e3), gain)
    with pytest.raises(model_bench.Failure):
        model_bench.input_capacitances(frequency, voltage, current, gain, target=5e6)


@pytest.mark.parametrize("sign", [1, -1])
def test_transconductance_and_load_from_two_loads(sign):
    frequency = sweep()
    light = sign * one_pole(40e-6, 2.2e-12, frequency)
    loaded = sign * one_pole(40e-6, 3.2e-12, frequency)
    gm, load = model_bench.transconductance(frequency, light, loaded)
    assert gm == pytest.approx(40e-6, rel=1e-6)
    assert load == pytest.approx(2.2e-12, rel=1e-6)


def test_transconductance_with_the_loads_swapped_fails():
    frequency = sweep()
    with pytest.raises(model_bench.Failure):
        model_bench.transconductance(frequency, one_pole(40e-6, 3.2e-12, frequency), one_pole(40e-6, 2.2e-12, frequency))


def test_slew_current_is_half_the_swing_of_the_difference():
    apart = np.array([-0.15, 0.0, 0.15])
    current_p = np.array([-0.5e-6, -0.08e-6, 0.45e-6])
    current_n = np.array([0.45e-6, -0.08e-6, -0.5e-6])
    assert model_bench.slew_current(apart, current_p, current_n) == pytest.approx(0.95e-6)


def test_slew_current_fails_on_a_falling_drive_or_a_reversed_output():
    apart = np.array([-0.15, 0.0, 0.15])
    current_p = np.array([-0.5e-6, 0.0, 0.45e-6])
    current_n = np.array([0.45e-6, 0.0, -0.5e-6])
    with pytest.raises(model_bench.Failure):
        model_bench.slew_current(apart[::-1], current_p, current_n)
    with pytest.raises(model_bench.Failure):
        model_bench.slew_current(apart, current_n, current_p)
    with pytest.raises(model_bench.Failure):
        model_bench.slew_current(apart[1:], current_p[1:], current_n[1:])


# BENCH OFFSET

TOP_CELL = """.subckt puktrim vdd vss ibias vcm inp inn outp outn
Xbias vdd vss ibias vbp vbpc vbnc vbdac puktrim_bias
Xota vdd vss inp inn outp outn ibias vbnc vbpc cmc foldp foldn puktrim_ota
.ends puktrim
Xother vdd vss inp inn outp outn ibias vbnc vbpc cmc foldp foldn puktrim_ota
"""


def test_offset_top_puts_the_source_at_the_ota_gate_only():
    text = model_bench.offset_top(TOP_CELL)
    assert ".subckt puktrim_offset vdd" in text
    assert "Xota vdd vss inpgate inn outp" in text
    assert "vos inpgate inp {vos}" in text
    assert "Xother vdd vss inp inn" in text


def test_offset_top_without_the_ota_or_with_another_gate_fails():
    with pytest.raises(model_bench.Failure):
        model_bench.offset_top(TOP_CELL.replace("Xota", "Xamp"))
    with pytest.raises(model_bench.Failure):
        model_bench.offset_top(TOP_CELL.replace("Xota vdd vss inp inn", "Xota vdd vss inn inp"))


# CODE FOR THE INTEGRATIONS

def slot_levels(readings):
    return {slot: model.offset(readings, *slot) for slot in model_bench.CODE_SLOTS}


@pytest.mark.parametrize("offset_raw, code", [(0.1e-3, 32), (-7.7e-3, 15), (4.1e-3, 41), (10e-3, 54),
                                              (-20e-3, 0), (20e-3, 63)])
def test_balance_code_known_answers(offset_raw, code):
    # The offset with the half cell on crosses zero at offset / step + 32.
    assert model.balance_code(ideal(offset_raw)) == code


def test_balance_code_holds_the_closest_decision_of_an_ideal_search():
    # 13 uV off a 0.1 mV grid, so no offset sits exactly between two codes
    step = 0.45e-3
    for offset_raw in np.arange(-13.9e-3, 13.9e-3, 0.1e-3) + 0.013e-3:
        readings = ideal(offset_raw, step)
        code = model.balance_code(readings)
        assert abs(model.offset(readings, code, 1)) <= step / 2
        assert code - model.search(readings) in (0, 1)


@pytest.mark.parametrize("offset_raw, code", [(-7.7e-3, 49), (4.1e-3, 23)])
def test_balance_code_with_the_dac_reversed(offset_raw, code):
    assert model.balance_code(ideal(offset_raw, step=-0.45e-3)) == code


@pytest.mark.parametrize("fraction, code", [(0.4, 20), (0.6, 21), (-0.6, 19), (-0.4, 20)])
def test_balance_code_takes_the_nearer_side(fraction, code):
    step = 0.45e-3
    assert model.balance_code(ideal((20 + fraction - 32) * step, step)) == code


def test_balance_code_integrations_stay_linear():
    # With the integration gain of 150, both integrations stay within 0.1 V at the chosen code.
    for offset_raw in np.linspace(-13e-3, 13e-3, 27):
        readings = ideal(offset_raw)
        code = model.balance_code(readings)
        for half in (0, 1):
            assert abs(150 * model.offset(readings, code, half)) < 0.1


@pytest.mark.parametrize("garble", ["nan", "bit_sign", "half_sign", "msb_sign", "ends", "missing_bit"])
def test_balance_code_fails_on_garbled_offsets(garble):
    readings = ideal(-7.7e-3)
    if garble == "nan":
        readings.bit_steps[2] = float("nan")
    elif garble == "bit_sign":
        readings.bit_steps[3] = -readings.bit_steps[3]
    elif garble == "half_sign":
        readings.half_step = -readings.half_step
    elif garble == "msb_sign":
        readings.offset_high, readings.offset_low = readings.offset_low, readings.offset_high
    elif garble == "ends":
        readings.offset_zero, readings.offset_full = readings.offset_full, readings.offset_zero
    else:
        readings.bit_steps = readings.bit_steps[:-1]
    with pytest.raises(ValueError):
        model.balance_code(readings)


def slot_run(readings, end=112.5e-6):
    time = np.arange(0, end, 20e-9)
    vod = np.zeros_like(time)
    for index, slot in enumerate(model_bench.CODE_SLOTS):
        start = model_bench.FIRST_SLOT + index * model_bench.SLOT
        vod[(time >= start) & (time < start + model_bench.SLOT)] = slot_levels(readings)[slot]
    return time, vod


def test_chosen_code_from_the_slots_of_the_transient():
    assert model_bench.chosen_code(*slot_run(ideal(-7.7e-3))) == 15
    assert model_bench.chosen_code(*slot_run(ideal(4.1e-3))) == 41


def test_trim_fields_rebuild_the_readings():
    readings = ideal(2.3e-3)
    fields = model_bench.trim_fields(slot_levels(readings))
    for name, value in fields.items():
        assert value == pytest.approx(getattr(readings, name), abs=1e-12)


def write_slots(path, time, vod, supply=1.2):
    rows = np.column_stack([time, vod, np.full_like(time, supply)])
    np.savetxt(path, rows, header="time vod v(vsrc)", comments=" ")


def test_choose_writes_the_bench_lines(tmp_path):
    write_slots(tmp_path / "slots.dat", *slot_run(ideal(4.1e-3)), supply=1.08)
    model_bench.choose(tmp_path / "slots.dat", tmp_path / "choice.raw")
    text = (tmp_path / "choice.raw").read_text()
    values = [float(word) for word in text.split("Values:")[1].split()[1:]]
    # code 41 is 101001
    assert values == [41, 1.08, 0, 1.08, 0, 0, 1.08]
    assert "No. Variables: 7" in text and "\tbit5\t" in text and "\tbit0\t" in text


def test_choose_fails_on_a_short_or_missing_record(tmp_path):
    write_slots(tmp_path / "slots.dat", *slot_run(ideal(4.1e-3), end=100e-6))
    with pytest.raises(model_bench.Failure):
        model_bench.choose(tmp_path / "slots.dat", tmp_path / "choice.raw")
    with pytest.raises(ValueError):
        model_bench.choose(tmp_path / "none.dat", tmp_path / "choice.raw")
    assert not (tmp_path / "choice.raw").exists()


def test_choose_fails_on_garbled_slots(tmp_path):
    time, vod = slot_run(ideal(4.1e-3))
    vod[(time > 93e-6) & (time < 101e-6)] = 30e-3  # code 32 far above code 31
    write_slots(tmp_path / "slots.dat", time, vod)
    with pytest.raises(ValueError):
        model_bench.choose(tmp_path / "slots.dat", tmp_path / "choice.raw")


def lines_run(code_before, code_after, change=112.1e-6):
    time = np.arange(100e-6, 200e-6, 0.1e-6)
    wave = {"time": time, "v(vsrc)": np.full_like(time, 1.2)}
    for bit in range(model.BITS):
        wave[f"v(trim{bit})"] = np.where(time < change, 1.2 * (code_before >> bit & 1), 1.2 * (code_after >> bit & 1))
    return wave


def test_held_code_reads_one_code():
    assert model_bench.held_code(lines_run(31, 14), model_bench.CHOSEN_CODE) == 14
    assert model_bench.held_code(lines_run(31, 41), model_bench.CHOSEN_CODE) == 41


def test_held_code_that_changes_inside_the_window_fails():
    with pytest.raises(model_bench.Failure):
        model_bench.held_code(lines_run(14, 15, change=150e-6), model_bench.CHOSEN_CODE)


def test_integration_beyond_the_linear_range_fails():
    first, second = model_bench.INTEGRATION_FIRES
    time = np.arange(first - 20e-6, second + 2e-6, 10e-9)
    vod = np.where(time < first + 3e-6, -0.857, -0.2)
    fire = np.zeros_like(time)
    for edge in (first, second):
        fire[(time >= edge) & (time < edge + 1e-6)] = 1.2
    with pytest.raises(model_bench.Failure):
        model_bench.integration_outputs(time, vod, fire, 1.2)


def test_code_choice_inside_an_ngspice_transient(tmp_path):
    """The control section of benches/model.sp pauses, chooses, alters and resumes one transient."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    deck = (ROOT / "benches/model.sp").read_text()
    start = deck.index("* CODE CHOICE")
    section = deck[start:deck.index("\nresume\n", start) + len("\nresume\n")]
    circuit = (ROOT / "tests/cases/model_choice.sp").read_text()
    (tmp_path / "choice.sp").write_text(
        circuit + ".control\nset wr_singlescale\nset wr_vecnames\n" + section
        + "wrdata lines.dat v(vsrc) " + " ".join(f"v(trim{bit})" for bit in range(model.BITS)) + "\n.endc\n.end\n")
    text = (tmp_path / "choice.sp").read_text().replace("v(trim", "v(btrim")
    (tmp_path / "choice.sp").write_text(text)
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    run = subprocess.run([ngspice, "-b", "choice.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                         env=environment)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "model code choice: 15" in run.stdout
    lines = read_waveform(tmp_path / "lines.dat")
    wave = {"time": lines["time"], "v(vsrc)": lines["v(vsrc)"]}
    wave.update({f"v(trim{bit})": lines[f"v(btrim{bit})"] for bit in range(model.BITS)})
    assert model_bench.trim_code(wave, 100e-6) == 0
    assert model_bench.held_code(wave, model_bench.CHOSEN_CODE) == 15
    assert lines["time"][-1] == pytest.approx(346e-6)
