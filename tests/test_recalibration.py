import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import recalibration
from corners_doc import Failure

CASES = Path(__file__).resolve().parent / "cases/recalibration"


def test_hold_span_uses_the_margin_on_the_side_the_residual_moves_to():
    # falling by 3 uV/C on warming from +0.1 mV: 0.6 mV of margin
    assert recalibration.hold_span(0.1, -3.0, +1) == pytest.approx(200)
    # the same slope seen on cooling moves the residual up: 0.4 mV of margin
    assert recalibration.hold_span(0.1, -3.0, -1) == pytest.approx(400 / 3)


def test_hold_span_at_the_limit_and_without_drift():
    assert recalibration.hold_span(-0.5, 1.0, +1) == 0
    assert recalibration.hold_span(0.2, 0.0, -1) == math.inf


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


def test_draws_are_read_and_missing_or_failed_ones_listed():
    cases = recalibration.draw_cases(CASES / "draws", 3)
    assert [case.label for case in cases] == ["draw 1", "draw 2", "draw 3"]
    assert cases[0].found["stored_code"] == 32
    assert cases[0].whole_range
    assert "Timestep too small" in cases[1].reason
    assert "no run folder" in cases[2].reason


def test_an_offset_run_must_print_its_own_offset():
    positive, negative = recalibration.offset_cases(CASES / "offsets")
    assert positive.found["stored_code"] == 54
    assert positive.span_hot_c == pytest.approx((0.5 - 0.0431355) / 3.56524e-3)
    assert not negative.found
    assert "expected -10 mV" in negative.reason


def test_section_lists_failed_cases():
    cases = recalibration.draw_cases(CASES / "draws", 2) + recalibration.offset_cases(CASES / "offsets")
    failures = [f"{case.label}: {case.reason}" for case in cases if not case.found]
    text = recalibration.section(cases, ["first command", "second command"], failures, "0000000")
    assert text.startswith(recalibration.BEGIN) and text.endswith(recalibration.END)
    assert "Within 0.5 mV at 27, -20 and 85 C: draw 1, +10 mV." in text
    assert "   * - draw 2\n     - failed" in text
    assert "- -10 mV: bench offset 0 mV, expected -10 mV" in text


def test_drift_is_split_into_pre_trim_and_correction():
    positive, _ = recalibration.offset_cases(CASES / "offsets")
    assert positive.correction_change_pct("hot") == pytest.approx(100 * (10.3445 / 10.1367 - 1), abs=0.01)
    draw = recalibration.draw_cases(CASES / "draws", 1)[0]
    assert draw.pretrim_drift == pytest.approx(0.991937)
    text = "\n".join(recalibration.sources([positive], [draw]))
    assert "0.35 uV/C for each mV of correction" in text
    assert "up to 0.99 uV/C (draw 1)" in text


def test_a_calibration_at_85_c_is_judged_at_minus_20_c():
    positive, negative = recalibration.offset_cases(CASES / "ends", 85.0)
    assert positive.label == "+10 mV at 85 C"
    assert positive.other_end == "cold"
    assert positive.span_other_end_c == pytest.approx((0.5 - 0.205794) / 3.35317e-3, rel=1e-4)
    assert "no run folder" in negative.reason or "0 run folders" in negative.reason
    text = "\n".join(recalibration.ends_text([positive]))
    assert "- Outside 0.5 mV at the other end: +10 mV at 85 C." in text
