import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from puktrim import post

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"


def write_wrdata(path, scale_name, scale, columns):
    """Write columns as ngspice wrdata does, a complex vector as real and imaginary columns under one name."""
    names, fields = [scale_name], [np.real(scale)]
    for name, values in columns.items():
        parts = [values.real, values.imag] if np.iscomplexobj(values) else [values]
        names += [name] * len(parts)
        fields += parts
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f" {value: .8e}" for value in row) for row in np.column_stack(fields)]
    path.write_text("\n".join(lines) + "\n")


def run_post(folder, *arguments, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post.main(list(arguments))
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        if "=" in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return status, figures, output


def assert_one_line_failure(status, output, *fragments):
    assert status != 0
    assert output.out == ""
    assert output.err.count("\n") == 1
    for fragment in fragments:
        assert fragment in output.err


# SIGNOFF_DIR

def test_unset_folder_fails_from_project_root():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    run = subprocess.run([sys.executable, "-m", "puktrim.post", "gain"], cwd=ROOT, env=environment,
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stdout == ""
    assert run.stderr == "post gain: SIGNOFF_DIR is not set\n"


def test_missing_folder_fails(tmp_path, capsys, monkeypatch):
    status, _, output = run_post(tmp_path / "absent", "swing", capsys=capsys, monkeypatch=monkeypatch)
    assert_one_line_failure(status, output, "absent is not a folder")


def test_help_names_defaults():
    run = subprocess.run([sys.executable, "-m", "puktrim.post", "startup", "--help"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0
    assert "startup_nopreset.dat" in run.stdout


def test_unknown_option_is_one_line(tmp_path, capsys, monkeypatch):
    status, _, output = run_post(tmp_path, "gain", "--windows", "1", capsys=capsys, monkeypatch=monkeypatch)
    assert_one_line_failure(status, output, "unrecognized arguments")


# OPERATING POINT

def op_file(path, **columns):
    write_wrdata(path, "vsrc", np.array([1.2]), {name: np.array([value]) for name, value in columns.items()})


def test_op_two_copies(tmp_path, capsys, monkeypatch):
    (tmp_path / "op.dat").write_text((CASES / "op_two_copies.dat").read_text())
    status, figures, _ = run_post(tmp_path, "op", capsys=capsys, monkeypatch=monkeypatch)
    assert status == 0
    assert figures == {
        "op_vocm_error_mv": pytest.approx(-0.67377, rel=1e-4),
        "op_vod_mv": pytest.approx(0.10166, rel=1e-4),
        "op_loop_vocm_error_mv": pytest.approx(-0.67194, rel=1e-4),
        "op_loop_vod_mv": pytest.approx(0.10166, rel=1e-4),
    }


def test_op_transient_fallback_fails(tmp_path, capsys, monkeypatch):
    (tmp_path / "op.dat").write_text((CASES / "op_transient_fallback.dat").read_text())
    status, _, output = run_post(tmp_path, "op", capsys=capsys, monkeypatch=monkeypatch)
    assert_one_line_failure(status, output, "output common mode is +244.2 mV from vcm", "outside +-20 mV")


@pytest.mark.parametrize("vocm_error, vod, fragment", [
    (0.019, 0.029, None),
    (-0.021, 0.0, "output common mode is -21.0 mV"),
    (0.0, -0.031, "differential output is -31.0 mV"),
    (0.0, 0.031, "differential output is +31.0 mV"),
])
def test_op_window_edges(tmp_path, capsys, monkeypatch, vocm_error, vod, fragment):
    op_file(tmp_path / "op.dat", vocm_error=vocm_error, vod=vod)
    status, figures, output = run_post(tmp_path, "op", capsys=capsys, monkeypatch=monkeypatch)
    if fragment is None:
        assert status == 0
        assert figures == {"op_vocm_error_mv": pytest.approx(vocm_error * 1e3),
                           "op_vod_mv": pytest.approx(vod * 1e3)}
    else:
        assert_one_line_failure(status, output, fragment)


def test_op_names_the_failing_copy(tmp_path, capsys, monkeypatch):
    op_file(tmp_path / "op.dat", vocm_error=0.002, vod=0.0, loop_vocm_error=0.3, loop_vod=0.0)
    status, _, output = run_post(tmp_path, "op", capsys=capsys, monkeypatch=monkeypatch)
    assert_one_line_failure(status, output, "loop copy: output common mode is +300.0 mV")


def test_op_missing_value(tmp_path, capsys, monkeypatch):
    op_file(tmp_path / "op.dat", vod=0.0)
    status, _, output = run_post(tmp_path, "op", capsys=capsys, monkeypatch=monkeypatch)
    assert_one_line_failure(status, output, "no column 'vocm_error'")


def test_op_without_vod(tmp_path, capsys, monkeypatch):
    op_file(tmp_path / "op.dat", vocm_error=0.0)
    status, _, output = run_post(tmp_path, "op", capsys=capsys, monkeypatch=monkeypatch)
    assert_one_line_failure(status, output, "no vod column")


def test_op_missing_file(tmp_path, capsys, monkeypatch):
    status, _, output = run_post(tmp_path, "op", capsys=capsys, monkeypatch=monkeypatch)
    assert_one_line_failure(status, output, "op.dat: file not found")


def test_op_header_only(tmp_path, capsys, monkeypatch):
    (tmp_path / "op.dat").write_text(" vsrc vocm_error vod\n")
    status, _, output = run_post(tmp_path, "op", capsys=capsys, monkeypatch=monkeypatch)
    assert_one_line_failure(status, output, "header only")


# GAIN

def test_gain(tmp_path, capsys, monkeypatch):
    time = np.linspace(0, 160e-6, 1601)
    step = time >= 80e-6
    write_wrdata(tmp_path / "gain.dat", "time", time, {"vod": 0.4 * step, "vid": -0.4 / 10 ** 3.5 * step})
    status, figures, _ = run_post(tmp_path, "gain", capsys=capsys, monkeypatch=monkeypatch)
    assert status == 0
    assert figures == {"gain_db": pytest.approx(70, abs=1e-4)}


def test_gain_without_vid(tmp_path, capsys, monkeypatch):
    time = np.linspace(0, 160e-6, 161)
    write_wrdata(tmp_path / "gain.dat", "time", time, {"vod": time})
    status, _, output = run_post(tmp_path, "gain", capsys=capsys, monkeypatch=monkeypatch)
    assert_one_line_failure(status, output, "gain.dat", "no column 'vid'")


# STABILITY

def tian_file(path, a0, p1, p2):
    # Unilateral break with 10 kOhm on each side, so the loop gain below is exactly the return ratio
    frequency = np.logspace(0, 9, 451)
    s = 2j * np.pi * frequency
    loop_gain = a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))
    load = 1 / 10e3
    write_wrdata(path, "frequency", frequency, {
        "vb_vinj": 1 / (2 * (1 + loop_gain)),
        "iprobe_vinj": -load / (2 * (1 + loop_gain)),
        "vb_iinj": 1 / (2 * load * (1 + loop_gain)),
        "iprobe_iinj": (1 + 2 * loop_gain) / (2 * (1 + loop_gain)),
    })


@pytest.mark.parametrize("dm, cm", [((1000, 1e3, 2e6), (3000, 1e3, 0.6e6)), ((3000, 1e3, 0.6e6), (1000, 1e3, 2e6))])
def test_stability_takes_lower_margin(tmp_path, capsys, monkeypatch, dm, cm):
    tian_file(tmp_path / "stability_dm.dat", *dm)
    tian_file(tmp_path / "stability_cm.dat", *cm)
    status, figures, _ = run_post(tmp_path, "stability", capsys=capsys, monkeypatch=monkeypatch)
    assert status == 0
    margins = {(1000, 1e3, 2e6): (65.593, 0.91018), (3000, 1e3, 0.6e6): (25.223, 1.27631)}
    assert figures["pm_dm_deg"] == pytest.approx(margins[dm][0], abs=0.05)
    assert figures["pm_cm_deg"] == pytest.approx(margins[cm][0], abs=0.05)
    assert figures["pm_min_deg"] == pytest.approx(25.223, abs=0.05)
    assert figures["ugf_dm_mhz"] == pytest.approx(margins[dm][1], rel=3e-3)
    assert figures["ugf_cm_mhz"] == pytest.approx(margins[cm][1], rel=3e-3)


def test_stability_without_cm_file(tmp_path, capsys, monkeypatch):
    tian_file(tmp_path / "stability_dm.dat", 1000, 1e3, 2e6)
    status, _, output = run_post(tmp_path, "stability", capsys=capsys, monkeypatch=monkeypatch)
    assert_one_line_failure(status, output, "stability_cm.dat: file not found")


def test_stability_refuses_real_columns(tmp_path, capsys, monkeypatch):
    tian_file(tmp_path / "stability_dm.dat", 1000, 1e3, 2e6)
    frequency = np.logspace(0, 9, 10)
    write_wrdata(tmp_path / "stability_cm.dat", "frequency", frequency,
                 {name: frequency for name in ("vb_vinj", "iprobe_vinj", "vb_iinj", "iprobe_iinj")})
    status, _, output = run_post(tmp_path, "stability", capsys=capsys, monkeypatch=monkeypatch)
    assert_one_line_failure(status, output, "stability_cm.dat: expected complex AC vectors")


def test_stability_names_the_failing_loop(tmp_path, capsys, monkeypatch):
    tian_file(tmp_path / "stability_dm.dat", 1000, 1e3, 2e6)
    tian_file(tmp_path / "stability_cm.dat", 0.5, 1e3, 2e6)
    status, _, output = run_post(tmp_path, "stability", capsys=capsys, monkeypatch=monkeypatch)
    assert_one_line_failure(status, output, "CM loop in stability_cm.dat", "below 1")


# SWING

def swing_file(path, peak):
    time = np.linspace(0, 100e-6, 1001)
    vod = peak * np.interp(time, [0, 25e-6, 75e-6, 100e-6], [0, 1, -1, 0])
    vocm_error = 4e-3 * np.sin(2 * np.pi * time / 50e-6)
    write_wrdata(path, "time", time, {"v(outp)": 0.6 + vocm_error + vod / 2, "v(outn)": 0.6 + vocm_error - vod / 2,
                                      "v(vcm)": np.full_like(time, 0.6)})


def test_swing(tmp_path, capsys, monkeypatch):
    swing_file(tmp_path / "swing.dat", 0.42)
    status, figures, _ = run_post(tmp_path, "swing", "--window", "0", "100e-6", capsys=capsys, monkeypatch=monkeypatch)
    assert status == 0
    assert figures == {"cm_error_mv": pytest.approx(4, rel=1e-3), "swing_vpp": pytest.approx(0.84)}


def test_swing_too_small(tmp_path, capsys, monkeypatch):
    swing_file(tmp_path / "swing.dat", 0.35)
    status, _, output = run_post(tmp_path, "swing", capsys=capsys, monkeypatch=monkeypatch)
    assert_one_line_failure(status, output, "short of +-0.4 V")


def test_swing_garbled(tmp_path, capsys, monkeypatch):
    (tmp_path / "swing.dat").write_text((CASES / "bad_number.dat").read_text())
    status, _, output = run_post(tmp_path, "swing", capsys=capsys, monkeypatch=monkeypatch)
    assert_one_line_failure(status, output, "swing.dat: line 3: '5.9000000O-01' is not a number")


# SYSTEM

def system_file(path, done_at, vdd=1.2):
    def logic(events, start_high=False):
        times, values = [0.0], [vdd if start_high else 0.0]
        for event in events:
            times += [event - 1e-9, event + 1e-9]
            values += [values[-1], vdd - values[-1]]
        return np.array(times), np.array(values)

    rises = np.arange(1e-6, 130e-6, 1e-6)
    signals = {
        "clk": logic(np.sort(np.concatenate([rises, rises + 0.5e-6]))),
        "request": logic([5.3e-6], start_high=True),
        "done": logic(done_at),
        "reset": logic([2e-6, 3e-6]),
    }
    time = np.unique(np.concatenate([corners for corners, _ in signals.values()] + [[130e-6]]))
    write_wrdata(path, "time", time, {name: np.interp(time, *signal) for name, signal in signals.items()})


def test_system(tmp_path, capsys, monkeypatch):
    system_file(tmp_path / "system.dat", [117.005e-6], vdd=1.08)
    status, figures, output = run_post(tmp_path, "system", "--edge", "falling", "--vdd", "1.08",
                                       capsys=capsys, monkeypatch=monkeypatch)
    assert status == 0
    assert output.out == "cal_cycles = 112\nreset_open_during_cal = 1\n"


def test_system_done_never_rises(tmp_path, capsys, monkeypatch):
    system_file(tmp_path / "system.dat", [])
    status, _, output = run_post(tmp_path, "system", "--edge", "falling", capsys=capsys, monkeypatch=monkeypatch)
    assert_one_line_failure(status, output, "done never rises")


def test_system_without_reset(tmp_path, capsys, monkeypatch):
    time = np.linspace(0, 1e-6, 11)
    write_wrdata(tmp_path / "system.dat", "time", time, {"clk": time, "request": time, "done": time})
    status, _, output = run_post(tmp_path, "system", capsys=capsys, monkeypatch=monkeypatch)
    assert_one_line_failure(status, output, "system.dat: no column 'reset'")


# CALIBRATE_OFFSET

def calibration_file(path, clock_rises, pgood_at, done_at, vdd=1.2):
    def logic(events):
        times, values = [0.0], [0.0]
        for event in events:
            times += [event - 1e-9, event + 1e-9]
            values += [values[-1], vdd - values[-1]]
        return np.array(times), np.array(values)

    signals = {
        "v(clk)": logic(np.sort(np.concatenate([clock_rises, clock_rises + 0.5e-6]))),
        "v(pgood)": logic([pgood_at]),
        "v(done)": logic(done_at),
    }
    time = np.unique(np.concatenate([corners for corners, _ in signals.values()] + [[150e-6]]))
    write_wrdata(path, "time", time, {name: np.interp(time, *signal) for name, signal in signals.items()})


def test_calibrate_offset(tmp_path, capsys, monkeypatch):
    calibration_file(tmp_path / "calibration.dat", np.arange(11e-6, 150e-6, 1e-6), 10e-6, [124.005e-6], vdd=1.32)
    status, _, output = run_post(tmp_path, "calibrate_offset", "--vdd", "1.32", capsys=capsys, monkeypatch=monkeypatch)
    assert status == 0
    assert output.out == "cal_cycles_pgood = 114\n"


def test_calibrate_offset_counts_edges_not_time(tmp_path, capsys, monkeypatch):
    rises = np.arange(11e-6, 150e-6, 1e-6)
    calibration_file(tmp_path / "calibration.dat", np.delete(rises, 50), 10e-6, [124.005e-6])
    status, _, output = run_post(tmp_path, "calibrate_offset", capsys=capsys, monkeypatch=monkeypatch)
    assert status == 0
    assert output.out == "cal_cycles_pgood = 113\n"


def test_calibrate_offset_done_never_rises(tmp_path, capsys, monkeypatch):
    calibration_file(tmp_path / "calibration.dat", np.arange(11e-6, 150e-6, 1e-6), 10e-6, [])
    status, _, output = run_post(tmp_path, "calibrate_offset", capsys=capsys, monkeypatch=monkeypatch)
    assert_one_line_failure(status, output, "done never rises")


def test_calibrate_offset_without_clock(tmp_path, capsys, monkeypatch):
    time = np.linspace(0, 1e-6, 11)
    write_wrdata(tmp_path / "calibration.dat", "time", time, {"v(pgood)": time, "v(done)": time})
    status, _, output = run_post(tmp_path, "calibrate_offset", capsys=capsys, monkeypatch=monkeypatch)
    assert_one_line_failure(status, output, "calibration.dat: no column 'clk'")


# STARTUP

def startup_file(path, initial, tau):
    time = np.linspace(0, 80e-6, 8001)
    vocm_error = np.where(time < 10e-6, -0.3, initial * np.exp(-(time - 10e-6) / tau))
    write_wrdata(path, "time", time, {"outp": 0.6 + vocm_error, "outn": 0.6 + vocm_error,
                                      "vcm": np.full_like(time, 0.6)})


def test_startup_both_settled(tmp_path, capsys, monkeypatch):
    startup_file(tmp_path / "startup.dat", 0.1, 2e-6)
    startup_file(tmp_path / "startup_nopreset.dat", 0.058, 10e-6)
    status, figures, _ = run_post(tmp_path, "startup", capsys=capsys, monkeypatch=monkeypatch)
    assert status == 0
    assert figures == {"settle_us": pytest.approx(2 * np.log(5), abs=0.02),
                       "settle_nopreset_us": pytest.approx(10 * np.log(2.9), abs=0.02)}


def test_startup_information_not_settled(tmp_path, capsys, monkeypatch):
    startup_file(tmp_path / "startup.dat", 0.1, 2e-6)
    startup_file(tmp_path / "startup_nopreset.dat", 0.058, 100e-6)
    status, figures, output = run_post(tmp_path, "startup", capsys=capsys, monkeypatch=monkeypatch)
    assert status == 0
    assert figures == {"settle_us": pytest.approx(2 * np.log(5), abs=0.02),
                       "settle_nopreset_us_min": pytest.approx(70)}
    words = output.out.splitlines()[-1]
    assert "=" not in words and "not settled" in words


def test_startup_binding_not_settled(tmp_path, capsys, monkeypatch):
    startup_file(tmp_path / "startup.dat", 0.058, 100e-6)
    startup_file(tmp_path / "startup_nopreset.dat", 0.058, 100e-6)
    status, _, output = run_post(tmp_path, "startup", capsys=capsys, monkeypatch=monkeypatch)
    assert_one_line_failure(status, output, "still", "from vcm at the end of the record")


def test_startup_garbled(tmp_path, capsys, monkeypatch):
    startup_file(tmp_path / "startup.dat", 0.1, 2e-6)
    (tmp_path / "startup_nopreset.dat").write_text(" time outp outn vcm\n 0 0.6 0.6\n")
    status, _, output = run_post(tmp_path, "startup", capsys=capsys, monkeypatch=monkeypatch)
    assert_one_line_failure(status, output, "startup_nopreset.dat: line 2 has 3 fields")
