import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import recalibration
from corners_doc import Failure

CASES = Path(__file__).resolve().parent / "cases/recalibration"


def test_hold_interval_interpolates_to_the_first_crossing_on_each_side():
    # +0.39 mV at 27 C and +0.51 mV at 55 C: 0.11 of 0.12 mV of rise, 25.7 C above 27 C
    low, high = recalibration.hold_interval([-20, 0, 27, 55, 85], [0.1, 0.3, 0.39, 0.51, 0.62], 27)
    assert high == pytest.approx(27 + 28 * 0.11 / 0.12)
    assert low == -20


def test_hold_interval_follows_a_negative_residual_and_any_order():
    # from -0.2 mV at 85 C to -0.7 mV at 55 C: crosses -0.5 mV at 85 - 30 * 0.3 / 0.5 = 67 C
    low, high = recalibration.hold_interval([85, 55, 27, 0, -20], [-0.2, -0.7, -0.9, -1.0, -1.1], 85)
    assert low == pytest.approx(67)
    assert high == 85


def test_hold_interval_is_none_outside_the_limit_at_calibration():
    assert recalibration.hold_interval([-20, 27, 85], [0.0, 0.55, 0.0], 27) is None


def test_hold_interval_needs_the_calibration_temperature_and_finite_values():
    with pytest.raises(Failure):
        recalibration.hold_interval([-20, 85], [0.1, 0.1], 27)
    with pytest.raises(Failure):
        recalibration.hold_interval([-20, 27, 85], [0.1, math.nan, 0.1], 27)
    with pytest.raises(Failure):
        recalibration.hold_interval([-20, 27], [0.1], 27)


def test_temperature_tags():
    assert recalibration.tag(-20) == "m20c"
    assert recalibration.tag(55.0) == "55c"
    with pytest.raises(Failure):
        recalibration.tag(2.5)


def test_offset_replaces_the_circuit_parameter():
    body = "vos inpg inp {vos}\n.param vos=0\n"
    assert ".param vos=-0.01\n" in recalibration.with_offset(body, -0.01)


def test_offset_needs_exactly_one_parameter_line():
    with pytest.raises(Failure):
        recalibration.with_offset("vos inpg inp 0\n", 0.01)
    with pytest.raises(Failure):
        recalibration.with_offset(".param vos=0\n.param vos=0\n", 0.01)


@pytest.mark.parametrize("name", ["calibrate", "replay"])
def test_both_decks_carry_one_offset_line(name):
    body = recalibration.inline(recalibration.BENCHES / f"recalibration_{name}.sp")
    assert ".param vos=0.01\n" in recalibration.with_offset(body, 0.01)


def test_replay_deck_gets_one_block_for_each_further_temperature():
    body = recalibration.inline(recalibration.BENCHES / "recalibration_replay.sp")
    deck = recalibration.with_replays(body, recalibration.replay_control([-20.0, 85.0]))
    assert deck.count("tran 20n 48u") == 3
    assert "option temp=-20\n" in deck and "print residual_m20c_mv" in deck
    assert "option temp=85\n" in deck and "print residual_85c_mv" in deck
    assert deck.index("option temp=-20") < deck.index(".endc")
    with pytest.raises(Failure):
        recalibration.with_replays("no marker\n", "block\n")


def test_draws_are_read_and_failed_or_missing_ones_listed():
    cases = recalibration.draw_cases(CASES / "draws", 3)
    assert [case.label for case in cases] == ["draw 1", "draw 2", "draw 3"]
    assert cases[0]["stored_code"] == 32
    assert cases[0].whole_range
    assert "Timestep too small" in cases[1].reason
    assert "no run folder" in cases[2].reason


def test_an_offset_run_must_print_its_own_offset():
    positive, negative = recalibration.offset_cases(CASES / "offsets", [0.012, -0.012], -20.0)
    assert positive.span == pytest.approx((-20, 52.6667))
    assert not positive.whole_range
    assert not negative.found
    assert "expected -12 mV" in negative.reason


def test_a_case_at_another_calibration_temperature_is_refused():
    positive, _ = recalibration.offset_cases(CASES / "offsets", [0.012, -0.012], 85.0)
    assert "calibrated at -20 C, expected 85 C" in positive.reason


def test_section_lists_spans_and_failed_cases():
    cases = recalibration.draw_cases(CASES / "draws", 2)
    cases += recalibration.offset_cases(CASES / "offsets", [0.012, -0.012], -20.0)
    failures = [f"{case.label}: {case.reason}" for case in cases if not case.found]
    text = recalibration.section(["tt", "ss_cold"], cases, ["first command"], failures, "0000000", [95.2, 101.7])
    assert text.startswith(recalibration.BEGIN) and text.endswith(recalibration.END)
    words = " ".join(text.split())
    assert "whole range for draw 1." in words
    assert "+12 mV (-20 to 53 C)" in words
    assert "   * - draw 2\n     - failed" in text
    assert "- -12 mV: bench offset 0 mV, expected -12 mV" in text
    assert "One case took 95 to 102 s of CPU." in words
