import json
import math

import numpy as np
import pytest

from puktrim import model, model_bench


def ideal(offset_raw=3e-3, step=0.45e-3, gain=150.0, threshold=0.0, sense=1, injection=0.0):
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
    assert figures["gain_error_pct"] == pytest.approx(-100 / (1 + 0.5 * a0), rel=1e-3)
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
