#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
import textwrap
from pathlib import Path

from corners_doc import ERROR, Failure, inline, write_section

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
VVP = ROOT / "build/rtl/puktrim_cal_cosim.vvp"
CONFIG = "signoff/puktrim.toml"
OUT = ROOT / "build/signoff/recalibration"
BEGIN, END = ".. recalibration begin", ".. recalibration end"
LIMIT_MV = 0.5
REPLAY_C = (-20.0, 0.0, 27.0, 55.0, 85.0)
MARKER = "* FURTHER TEMPERATURES"

# Each corner calibrates at its own temperature, so ss_cold stores a code at -20 C and ff_hot at 85 C.
CORNERS = {"tt": 27.0, "ss_cold": -20.0, "ff_hot": 85.0}
OFFSETS_V = (-0.012, -0.006, 0.006, 0.012)

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


# DECKS

def run_deck(name, folder, offset, parameters="", control=""):
    body = inline(BENCHES / f"recalibration_{name}.sp")
    title, _, body = body.partition("\n")
    body = with_offset(body, offset)
    if control:
        body = with_replays(body, control)
    # ngspice lowers the case of a path in sim_args, so the Icarus image is linked into the run folder.
    link = folder / "cosim.vvp"
    if not link.exists():
        link.symlink_to(VVP)
    body = re.sub(r"\$ROOT/build/rtl/puktrim_cal_cosim\.vvp", "./cosim.vvp", body)
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n.include \"{os.environ['SIGNOFF_HEADER']}\"\n.include \"{os.environ['SIGNOFF_NETLIST']}\"\n"
                    f"{parameters}{body}")
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        code = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL).returncode
    text = log.read_text(errors="replace")
    if code or (error := ERROR.search(text)):
        raise Failure(f"ngspice failed on {deck}: {error[0].strip() if not code else f'exit code {code}'}; see {log}")
    return figures(text)


def with_offset(body, offset):
    # The last .param of a name wins in ngspice, so the bench offset replaces the circuit's own line.
    body, count = re.subn(r"^\.param vos=0$", f".param vos={offset:.9g}", body, flags=re.M)
    if count != 1:
        raise Failure(f"a recalibration deck needs one '.param vos=0' line, found {count}")
    return body


def with_replays(body, control):
    if body.count(MARKER + "\n") != 1:
        raise Failure(f"the replay deck needs one '{MARKER}' line")
    return body.replace(MARKER + "\n", control)


def tag(temperature):
    """Temperature as a part of a vector name: -20 C is m20c, 55 C is 55c."""
    if temperature != round(temperature):
        raise Failure(f"replay temperatures are whole degrees, got {temperature:g}")
    return f"{'m' if temperature < 0 else ''}{abs(round(temperature))}c"


def replay_control(temperatures):
    lines = []
    for temperature in temperatures:
        name = tag(temperature)
        lines += [
            f"option temp={temperature:g}",
            "tran 20n 48u 0 100n",
            "let vod = v(outp)-v(outn)",
            "let vgate = v(inpg)-v(inp)",
            f"meas tran vos_{name} avg vgate from=24u to=48u",
            f"meas tran vod_pretrim_{name} avg vod from=24u to=32u",
            f"meas tran vod_stored_{name} avg vod from=40u to=48u",
            f"let residual_{name}_mv = 1000*vod_stored_{name}",
            f"let offset_before_{name}_mv = 1000*vod_pretrim_{name}",
            f"let bench_offset_{name}_mv = 1000*vos_{name}",
            f"print residual_{name}_mv offset_before_{name}_mv bench_offset_{name}_mv",
        ]
    return "\n".join(lines) + "\n"


def figures(text):
    found = {}
    for line in text.splitlines():
        if match := FIGURE.match(line):
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                pass
    return found


def need(found, *names):
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise Failure(f"no value for {', '.join(missing)}")
    return [found[name] for name in names]


# HOLD SPAN

def hold_interval(temperatures, residuals, calibrated_c, limit=LIMIT_MV):
    """Temperatures on either side of the calibration between which the residual stays within the limit.

    The residual is taken as linear between neighbouring replay temperatures. None if it is outside the
    limit at the calibration itself; a side that stays within the limit ends at the last replay.
    """
    if len(temperatures) != len(residuals) or len(set(temperatures)) != len(temperatures):
        raise Failure("hold span needs one residual at each of distinct temperatures")
    if not all(math.isfinite(value) for value in (*temperatures, *residuals)):
        raise Failure("hold span needs finite temperatures and residuals")
    points = sorted(zip(temperatures, residuals))
    position = [index for index, (temperature, _) in enumerate(points) if temperature == calibrated_c]
    if not position:
        raise Failure(f"no replay at the calibration temperature {calibrated_c:g} C")
    start = position[0]
    if abs(points[start][1]) > limit:
        return None

    def walk(indices):
        last_t, last_r = points[start]
        for index in indices:
            temperature, residual = points[index]
            if abs(residual) > limit:
                edge = math.copysign(limit, residual)
                return last_t + (edge - last_r) / (residual - last_r) * (temperature - last_t)
            last_t, last_r = temperature, residual
        return last_t

    return walk(range(start - 1, -1, -1)), walk(range(start + 1, len(points)))


# BENCH

def bench_offset():
    values = [value for name, value in os.environ.items() if name.upper() == "SIGNOFF_VOS"]
    return float(values[0]) if values else 0.0


def bench():
    folder = Path(os.environ["SIGNOFF_DIR"])
    calibrated_c = float(os.environ["SIGNOFF_TEMP"])
    offset = bench_offset()
    started = os.times()

    calibrated = run_deck("calibrate", folder, offset)
    applied, before, residual, code, half, draw = need(calibrated, "bench_offset_mv", "offset_before_mv", "residual_mv",
                                                       "stored_code", "half_after", "draw_check_uv")
    code = round(code)
    if not 0 <= code <= 63 or half > 0.1:
        raise Failure(f"calibration left code {code} with half at {half:.3g} V")

    others = [temperature for temperature in REPLAY_C if temperature != calibrated_c]
    replayed = run_deck("replay", folder, offset, f".param stored_code={code}\n", replay_control(others))
    replay_applied, replay_before, replay_residual, replay_draw = need(
        replayed, "replay_bench_offset_mv", "replay_offset_before_mv", "replay_residual_mv", "replay_draw_check_uv")

    # The offset must be the one source, at its set value, in the calibration and at every replay temperature.
    readings = [("calibration", applied), (f"replay at {calibrated_c:g} C", replay_applied)]
    residuals = {calibrated_c: replay_residual}
    results = {
        "bench_offset_mv": 1000 * offset,
        "calibrated_c": calibrated_c,
        "stored_code": code,
        "offset_before_mv": before,
        "residual_mv": residual,
        "repeat_error_uv": 1000 * abs(replay_residual - residual),
        "draw_error_uv": 1000 * abs(replay_before - before),
        "draw_check_error_uv": abs(replay_draw - draw),
    }
    for temperature in others:
        name = tag(temperature)
        at_temperature, end_before, end_applied = need(replayed, f"residual_{name}_mv", f"offset_before_{name}_mv",
                                                       f"bench_offset_{name}_mv")
        readings.append((f"replay at {temperature:g} C", end_applied))
        residuals[temperature] = at_temperature
        results[f"offset_before_{name}_mv"] = end_before
    for where, value in readings:
        if abs(value - 1000 * offset) > 1e-3:
            raise Failure(f"bench offset in the {where} reads {value:.6g} mV, set {1000 * offset:.6g} mV")

    for temperature in sorted(residuals):
        results[f"residual_{tag(temperature)}_mv"] = residuals[temperature]
    held = hold_interval(list(residuals), list(residuals.values()), calibrated_c)
    results["held_at_calibration"] = 0 if held is None else 1
    if held:
        results["hold_low_c"], results["hold_high_c"] = held
    finished = os.times()
    results["case_cpu_s"] = (finished.children_user + finished.children_system - started.children_user
                             - started.children_system)

    for name, value in results.items():
        print(f"{name} = {value:.6g}")


# DOCUMENT

class Case:
    def __init__(self, label, offset_mv, calibrated_c, found=None, reason=""):
        self.label, self.offset_mv, self.calibrated_c = label, offset_mv, calibrated_c
        self.found, self.reason = found, reason

    def __getitem__(self, name):
        return self.found[name]

    def residual(self, temperature):
        return self.found[f"residual_{tag(temperature)}_mv"]

    @property
    def span(self):
        if not self.found["held_at_calibration"]:
            return None
        return self.found["hold_low_c"], self.found["hold_high_c"]

    @property
    def whole_range(self):
        return self.span == (min(REPLAY_C), max(REPLAY_C))


def case_figures():
    return ("bench_offset_mv", "stored_code", "offset_before_mv", "residual_mv", "repeat_error_uv", "draw_error_uv",
            "held_at_calibration", "case_cpu_s", *(f"residual_{tag(temperature)}_mv" for temperature in REPLAY_C))


def read_case(run, label, offset_mv, calibrated_c):
    log = run / "command.log"
    if not log.exists():
        return Case(label, offset_mv, calibrated_c, reason=f"no command.log in {run}")
    text = log.read_text(errors="replace")
    found = figures(text)
    try:
        need(found, *case_figures())
        if found["held_at_calibration"]:
            need(found, "hold_low_c", "hold_high_c")
    except Failure as error:
        said = [line.partition(":")[2].strip() for line in text.splitlines() if line.startswith("recalibration:")]
        return Case(label, offset_mv, calibrated_c, reason=said[-1] if said else str(error))
    if abs(found["bench_offset_mv"] - offset_mv) > 1e-6:
        return Case(label, offset_mv, calibrated_c,
                    reason=f"bench offset {found['bench_offset_mv']:g} mV, expected {offset_mv:g} mV")
    if found.get("calibrated_c", calibrated_c) != calibrated_c:
        return Case(label, offset_mv, calibrated_c,
                    reason=f"calibrated at {found['calibrated_c']:g} C, expected {calibrated_c:g} C")
    return Case(label, offset_mv, calibrated_c, found)


def draw_cases(folder, count, calibrated_c=27.0):
    runs = {int(path.name.rpartition("_")[2]): path for path in folder.glob("spec/recalibration/*_sample_*")}
    return [read_case(runs[sample], f"draw {sample}", 0.0, calibrated_c) if sample in runs
            else Case(f"draw {sample}", 0.0, calibrated_c, reason=f"no run folder under {folder}")
            for sample in range(1, count + 1)]


def offset_cases(folder, offsets, calibrated_c=27.0):
    cases = []
    for offset in offsets:
        label = f"{1000 * offset:+.0f} mV"
        runs = list(folder.glob(f"spec/recalibration/*_vos_{offset:g}"))
        cases.append(read_case(runs[0], label, 1000 * offset, calibrated_c) if len(runs) == 1
                     else Case(label, 1000 * offset, calibrated_c,
                               reason=f"{len(runs)} run folders for vos={offset:g} under {folder}"))
    return cases


def span_text(case):
    span = case.span
    if span is None:
        return "none"
    return f"{span[0]:.0f} to {span[1]:.0f}"


def table(cases):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Case", "     - Code", "     - Pre-trim (mV)"]
    lines += [f"     - {temperature:g} C (mV)" for temperature in REPLAY_C]
    lines += ["     - Holds 0.5 mV (C)"]
    for case in cases:
        lines.append(f"   * - {case.label}")
        if not case.found:
            lines += ["     - failed"] + ["     -"] * (len(REPLAY_C) + 2)
            continue
        lines += [f"     - {case['stored_code']:.0f}", f"     - {case['offset_before_mv']:.3f}"]
        lines += [f"     - {case.residual(temperature):.3f}" for temperature in REPLAY_C]
        lines.append(f"     - {span_text(case)}")
    return lines


def corner_text(corner, cases):
    calibrated_c = CORNERS[corner]
    done = [case for case in cases if case.found]
    if not done:
        return [f"No case at {corner} gave figures."]
    whole = [case.label for case in done if case.whole_range]
    part = [f"{case.label} ({span_text(case)} C)" for case in done if not case.whole_range]
    text = (f"At {corner} the codes are stored at {calibrated_c:g} C. A stored code holds 0.5 mV over the whole range "
            f"for {', '.join(whole) or 'no case'}.")
    if part:
        text += f" It holds over a narrower span for {', '.join(part)}."
    return textwrap.wrap(text, 104)


def section(corners, cases, commands, failures, commit, seconds):
    replays = ", ".join(f"{temperature:g}" for temperature in REPLAY_C[:-1]) + f" and {REPLAY_C[-1]:g}"
    paragraphs = [
        "The controller calibrates once, after ``pgood``, so a stored code has to hold while the temperature moves "
        "afterwards. ``make recalibration`` (``scripts/recalibration.py``) calibrates each case with the controller "
        "at the corner's own temperature (tt at 27 C, ss_cold at -20 C, ff_hot at 85 C), keeps the code, and then "
        f"forces it on the trim lines and replays it at {replays} C in one ngspice session, with the corner's "
        "process and supply, so every temperature sees the same mismatch draw.",
        "The cases are mismatch draws with no bench offset, and bench offsets on the nominal circuit. The bench "
        "offset is a source in series with the OTA's ``inp`` gate, behind the cal switch and the charge amplifier, "
        "so the controller trims it as it would an offset of the input pair. Every run reads it back across the "
        "source at each temperature. Residuals are signed, in mV, read with the charge amplifier in reset, and come "
        "from the schematic. Pre-trim offsets are read at the preset code before the search, at the calibration "
        "temperature.",
        "The span over which a code holds 0.5 mV is read from the replays. The residual is taken as linear between "
        "neighbouring replay temperatures, and the span runs from the calibration temperature to the first crossing "
        "of 0.5 mV on each side, or to the end of the range.",
        f"Commands, on the circuits of commit {commit}:",
    ]
    lines = [BEGIN, ""]
    for paragraph in paragraphs:
        lines += textwrap.wrap(paragraph, 104) + [""]
    lines += [f"- ``{command}``" for command in commands]
    lines.append("")
    for corner in corners:
        title = f"{corner}, calibrated at {CORNERS[corner]:g} C"
        corner_cases = [case for case in cases if case.calibrated_c == CORNERS[corner]]
        lines += [title, "~" * len(title), ""] + table(corner_cases) + [""] + corner_text(corner, corner_cases) + [""]
    done = [case for case in cases if case.found]
    if done:
        repeat = max(case["repeat_error_uv"] for case in done)
        draw = max(case["draw_error_uv"] for case in done)
        lines += textwrap.wrap(
            f"The replay at the calibration temperature gives the calibrated residual again within {repeat:.3f} uV "
            f"and the pre-trim offset within {draw:.3f} uV, so the replays share the calibration's draw and bench "
            f"offset. One case took {min(seconds):.0f} to {max(seconds):.0f} s of CPU.", 104) + [""]
    lines += ["Failed cases", "~~~~~~~~~~~~", ""]
    lines += [f"- {failure}" for failure in failures] if failures else ["None."]
    lines += ["", END]
    return "\n".join(lines)


def simulate(corner, arguments, folder, jobs, run=True):
    command = ["signoff", "sim", CONFIG, "recalibration", "--schematic", "--corner", corner, *arguments,
               "--out", str(folder.relative_to(ROOT)), "-j", str(jobs)]
    code = subprocess.run(command, cwd=ROOT).returncode if run else 0
    return " ".join(command), (f"``{' '.join(command)}`` exited with {code}." if code else None)


def revision():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if commit.returncode:
        raise Failure(f"git rev-parse failed: {commit.stderr.strip()}")
    changed = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches", "signoff", "scripts", "rtl"],
                             cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return commit.stdout.strip() + (" with uncommitted changes" if changed else "")


def document(corners, count, seed, offsets, jobs, run=True, commit=None):
    commit = commit or revision()
    runs, cases = [], []
    for corner in corners:
        calibrated_c = CORNERS[corner]
        if count:
            runs.append(simulate(corner, ["--samples", str(count), "--seed", str(seed)], OUT / f"{corner}-draws", jobs, run))
            cases += draw_cases(OUT / f"{corner}-draws", count, calibrated_c)
        if offsets:
            at = ",".join(f"{offset:g}" for offset in offsets)
            runs.append(simulate(corner, ["--at", f"vos={at}"], OUT / f"{corner}-offsets", jobs, run))
            cases += offset_cases(OUT / f"{corner}-offsets", offsets, calibrated_c)

    failures = [failure for _, failure in runs if failure]
    failures += [f"{case.label} at {calibrated(case)}: {case.reason}" for case in cases if not case.found]
    seconds = [case["case_cpu_s"] for case in cases if case.found] or [math.nan]
    write_section(BEGIN, END, section(corners, cases, [command for command, _ in runs], failures, commit, seconds))
    if failures:
        raise Failure("; ".join(failures))


def calibrated(case):
    return next(corner for corner, temperature in CORNERS.items() if temperature == case.calibrated_c)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=("bench", "document"))
    parser.add_argument("--corners", nargs="+", choices=list(CORNERS), default=list(CORNERS))
    parser.add_argument("--samples", type=int, default=5, help="mismatch draws at each corner, 0 for none")
    parser.add_argument("--seed", type=int, default=0)
    parser.add_argument("--offsets", type=float, nargs="*", default=list(OFFSETS_V), help="bench offsets in volts")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--no-run", action="store_true", help="write the section from the existing run folders")
    parser.add_argument("--commit", help="commit of the circuits in the existing run folders, with --no-run")
    options = parser.parse_args()
    try:
        if options.mode == "bench":
            bench()
        else:
            document(options.corners, options.samples, options.seed, options.offsets, options.jobs, not options.no_run,
                     options.commit)
    except (Failure, KeyError, OSError) as error:
        print(f"recalibration: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
