import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import sim_summary
from corners_doc import Failure
from runs import mismatch_draws, read_run

CASES = Path(__file__).resolve().parent / "cases/runs"
DRAWS = CASES / "spec/system"


def test_a_finished_run_gives_its_figures_and_the_post_figures():
    figures, error = read_run(DRAWS / "tt_sample_20002", ["offset_before_mv", "offset_after_mv", "cal_cycles"])
    assert error is None
    assert figures == {"offset_before_mv": pytest.approx(0.6974242), "offset_after_mv": pytest.approx(0.1166438),
                       "cal_cycles": 113}


def test_a_stopped_run_gives_its_error_line_and_no_stale_figures():
    figures, error = read_run(DRAWS / "tt_sample_20001", ["offset_before_mv"])
    assert figures is None
    assert error == "ngspice: Timestep too small; time = 9.00026e-05, timestep = 1.25e-19: cause unrecorded."


def test_a_garbled_missing_or_unposted_run_gives_no_figures():
    assert read_run(DRAWS / "tt_sample_20003", ["offset_after_mv"]) == (None, "unreadable: offset_after_mv")
    assert read_run(DRAWS / "tt_sample_20002", ["power_uw"]) == (None, "not printed: power_uw")
    assert read_run(DRAWS / "tt_sample_20004", ["offset_after_mv"]) == (None, "post did not run")
    figures, error = read_run(DRAWS / "tt_sample_20009", ["offset_after_mv"])
    assert figures is None and error.startswith("no run.log")


def test_sim_summary_prints_each_draw_and_fails_on_a_stopped_one():
    lines, failed = sim_summary.draw_lines(CASES, "tt", 2, 2)
    assert failed
    assert lines[1].startswith("  draw 20001: no result, ngspice: Timestep too small")
    assert lines[2] == "  draw 20002: offset 0.697 mV before calibration, 0.117 mV after (code 33)"


def test_sim_summary_prints_the_bench_offset_before_and_after():
    lines, failed = sim_summary.offset_lines(CASES / "offset", "tt", 0.008)
    assert not failed
    assert lines[1] == "  bench offset +8.000 mV before calibration, 0.143 mV after (code 50, 112 cycles from pgood)"
    lines, failed = sim_summary.offset_lines(CASES / "offset", "tt", -0.008)
    assert failed and "0 run folders for vos=-0.008" in lines[1]


def test_offset_plot_leaves_a_stopped_draw_out_and_checks_the_rest_against_the_table():
    summary = {("tt", "offset_before_mv"): [0.6974242] * 3, ("tt", "offset_after_mv"): [0.1166438] * 3}
    draws, stopped = mismatch_draws(CASES, "tt", 2, 2, summary)
    assert draws.tolist() == [[pytest.approx(0.6974242), pytest.approx(0.1166438)]]
    assert stopped == [20001]
    summary["tt", "offset_after_mv"] = [0.05, 0.0833, 0.1166438]
    with pytest.raises(Failure):
        mismatch_draws(CASES, "tt", 2, 2, summary)
