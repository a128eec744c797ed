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
COLD, HOT = -20.0, 85.0
LIMIT_MV = 0.5

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


# DECKS

def run_deck(name, folder, offset, parameters=""):
    body = inline(BENCHES / f"recalibration_{name}.sp")
    title, _, body = body.partition("\n")
    body = with_offset(body, offset)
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


def bench_offset():
    values = [value for name, value in os.environ.items() if name.upper() == "SIGNOFF_VOS"]
    return float(values[0]) if values else 0.0


def bench():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    offset = bench_offset()

    calibrated = run_deck("calibrate", folder, offset)
    applied, before, residual, code, half, draw = need(calibrated, "bench_offset_mv", "offset_before_mv", "residual_mv",
                                                       "stored_code", "half_after", "draw_check_uv")
    code = round(code)
    if not 0 <= code <= 63 or half > 0.1:
        raise Failure(f"calibration left code {code} with half at {half:.3g} V")

    replayed = run_deck("replay", folder, offset, f".param stored_code={code}\n")
    names = ("replay_bench_offset_mv", "bench_offset_cold_mv", "bench_offset_hot_mv", "replay_offset_before_mv",
             "replay_residual_mv", "replay_draw_check_uv", "residual_cold_mv", "residual_hot_mv", "offset_before_cold_mv",
             "offset_before_hot_mv")
    replay_applied, cold_applied, hot_applied, replay_before, replay_residual, replay_draw, cold, hot, before_cold, \
        before_hot = need(replayed, *names)

    # The offset must be the one source, at its set value, in the calibration and at every replay temperature.
    for where, value in (("calibration", applied), ("replay", replay_applied), ("cold replay", cold_applied),
                         ("hot replay", hot_applied)):
        if abs(value - 1000 * offset) > 1e-3:
            raise Failure(f"bench offset in the {where} reads {value:.6g} mV, set {1000 * offset:.6g} mV")

    results = {
        "bench_offset_mv": 1000 * offset,
        "stored_code": code,
        "offset_before_mv": before,
        "residual_mv": residual,
        "replay_residual_mv": replay_residual,
        "repeat_error_uv": 1000 * abs(replay_residual - residual),
        "draw_error_uv": 1000 * abs(replay_before - before),
        "draw_check_error_uv": abs(replay_draw - draw),
        "correction_mv": replay_before - replay_residual,
    }

    # A calibration at an end of the range gives that side no drift.
    drifts = []
    for side, end, end_residual, end_before in (("cold", COLD, cold, before_cold), ("hot", HOT, hot, before_hot)):
        results[f"residual_{side}_mv"] = end_residual
        results[f"offset_before_{side}_mv"] = end_before
        results[f"correction_{side}_mv"] = end_before - end_residual
        if end != temperature:
            drifts.append(1000 * (end_residual - replay_residual) / (end - temperature))
            results[f"drift_{side}_uv_per_c"] = drifts[-1]
            results[f"pretrim_drift_{side}_uv_per_c"] = 1000 * (end_before - replay_before) / (end - temperature)
    results["drift_uv_per_c"] = max(abs(drift) for drift in drifts)

    for name, value in results.items():
        print(f"{name} = {value:.6g}")


# DOCUMENT

OFFSETS_V = (0.01, -0.01)
CASE_FIGURES = ("bench_offset_mv", "stored_code", "offset_before_mv", "residual_mv", "repeat_error_uv", "draw_error_uv",
                "residual_cold_mv", "residual_hot_mv", "drift_cold_uv_per_c", "drift_hot_uv_per_c", "drift_uv_per_c",
                "pretrim_drift_cold_uv_per_c", "pretrim_drift_hot_uv_per_c", "correction_mv", "correction_cold_mv",
                "correction_hot_mv")
END_FIGURES = ("bench_offset_mv", "stored_code", "residual_mv", "residual_cold_mv", "residual_hot_mv", "repeat_error_uv",
               "draw_error_uv", "drift_uv_per_c")
SPAN_SHOWN_C = 1000
RANGE_END_MV = 12


class Case:
    def __init__(self, label, offset_mv, found=None, reason="", calibrated_c=27.0):
        self.label, self.offset_mv, self.found, self.reason = label, offset_mv, found, reason
        self.calibrated_c = calibrated_c

    def __getitem__(self, name):
        return self.found[name]

    @property
    def pretrim_drift(self):
        return max(abs(self["pretrim_drift_cold_uv_per_c"]), abs(self["pretrim_drift_hot_uv_per_c"]))

    def correction_change_pct(self, side):
        return 100 * (self[f"correction_{side}_mv"] / self["correction_mv"] - 1)

    @property
    def span_cold_c(self):
        return hold_span(self["residual_mv"], self["drift_cold_uv_per_c"], -1)

    @property
    def span_hot_c(self):
        return hold_span(self["residual_mv"], self["drift_hot_uv_per_c"], +1)

    @property
    def other_end(self):
        return "cold" if self.calibrated_c == HOT else "hot"

    @property
    def span_other_end_c(self):
        side = self.other_end
        return hold_span(self["residual_mv"], self[f"drift_{side}_uv_per_c"], -1 if side == "cold" else +1)

    @property
    def whole_range(self):
        return max(abs(self[name]) for name in ("residual_mv", "residual_cold_mv", "residual_hot_mv")) <= LIMIT_MV


def hold_span(residual_mv, drift_uv_per_c, direction):
    """Temperature change, in the given direction, until a residual moving at the drift leaves the limit."""
    rate = direction * drift_uv_per_c / 1000
    if abs(residual_mv) >= LIMIT_MV:
        return 0.0
    if rate == 0:
        return math.inf
    return (LIMIT_MV - math.copysign(1, rate) * residual_mv) / abs(rate)


def read_case(run, label, offset_mv, calibrated_c=27.0):
    log = run / "command.log"
    if not log.exists():
        return Case(label, offset_mv, reason=f"no command.log in {run}", calibrated_c=calibrated_c)
    text = log.read_text(errors="replace")
    found = figures(text)
    wanted = CASE_FIGURES if calibrated_c not in (COLD, HOT) else \
        END_FIGURES + (f"drift_{'cold' if calibrated_c == HOT else 'hot'}_uv_per_c",)
    try:
        need(found, *wanted)
    except Failure as error:
        said = [line.partition(":")[2].strip() for line in text.splitlines() if line.startswith("recalibration:")]
        return Case(label, offset_mv, reason=said[-1] if said else str(error), calibrated_c=calibrated_c)
    if abs(found["bench_offset_mv"] - offset_mv) > 1e-6:
        return Case(label, offset_mv, reason=f"bench offset {found['bench_offset_mv']:g} mV, expected {offset_mv:g} mV",
                    calibrated_c=calibrated_c)
    return Case(label, offset_mv, found, calibrated_c=calibrated_c)


def draw_cases(folder, count):
    runs = {int(path.name.rpartition("_")[2]): path for path in folder.glob("spec/recalibration/*_sample_*")}
    return [read_case(runs[sample], f"draw {sample}", 0.0) if sample in runs
            else Case(f"draw {sample}", 0.0, reason=f"no run folder under {folder}")
            for sample in range(1, count + 1)]


def offset_cases(folder, calibrated_c=27.0):
    cases = []
    for offset in OFFSETS_V:
        label = f"{1000 * offset:+.0f} mV" + (f" at {calibrated_c:g} C" if calibrated_c != 27 else "")
        runs = list(folder.glob(f"spec/recalibration/*_vos_{offset:g}"))
        cases.append(read_case(runs[0], label, 1000 * offset, calibrated_c) if len(runs) == 1
                     else Case(label, 1000 * offset, reason=f"{len(runs)} run folders for vos={offset:g} under {folder}",
                               calibrated_c=calibrated_c))
    return cases


def span_text(span):
    return f"over {SPAN_SHOWN_C}" if span > SPAN_SHOWN_C else f"{span:.0f}"


def names(cases):
    return ", ".join(case.label for case in cases) or "none"


def table(cases):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Case",
        "     - Code",
        "     - Pre-trim (mV)",
        "     - Residual 27 C (mV)",
        "     - Residual -20 C (mV)",
        "     - Residual 85 C (mV)",
        "     - Drift to -20 C (uV/C)",
        "     - Drift to 85 C (uV/C)",
        "     - Holds 0.5 mV, cooling (C)",
        "     - Holds 0.5 mV, warming (C)",
        "     - Within 0.5 mV, -20 to 85 C",
    ]
    for case in cases:
        lines.append(f"   * - {case.label}")
        if not case.found:
            lines += ["     - failed"] + ["     -"] * 9
            continue
        lines.append(f"     - {case['stored_code']:.0f}")
        lines += [f"     - {case[name]:.3f}" for name in ("offset_before_mv", "residual_mv", "residual_cold_mv",
                                                           "residual_hot_mv")]
        lines += [f"     - {case[name]:.2f}" for name in ("drift_cold_uv_per_c", "drift_hot_uv_per_c")]
        lines += [f"     - {span_text(case.span_cold_c)}", f"     - {span_text(case.span_hot_c)}",
                  f"     - {'yes' if case.whole_range else 'no'}"]
    return lines


def split_table(cases):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Case",
        "     - Correction 27 C (mV)",
        "     - Correction -20 C (mV)",
        "     - Correction 85 C (mV)",
        "     - Pre-trim drift to -20 C (uV/C)",
        "     - Pre-trim drift to 85 C (uV/C)",
    ]
    for case in cases:
        if case.found:
            lines.append(f"   * - {case.label}")
            lines += [f"     - {case[name]:.3f}" for name in ("correction_mv", "correction_cold_mv", "correction_hot_mv")]
            lines += [f"     - {case[name]:.2f}" for name in ("pretrim_drift_cold_uv_per_c", "pretrim_drift_hot_uv_per_c")]
    return lines


def end_table(cases):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Offset and calibration",
        "     - Code",
        "     - Residual at calibration (mV)",
        "     - Residual at the other end (mV)",
        "     - Drift (uV/C)",
        "     - Holds 0.5 mV for (C)",
        "     - Within 0.5 mV at the other end",
    ]
    for case in cases:
        lines.append(f"   * - {case.label}")
        if not case.found:
            lines += ["     - failed"] + ["     -"] * 5
            continue
        other = case[f"residual_{case.other_end}_mv"]
        lines += [f"     - {case['stored_code']:.0f}", f"     - {case['residual_mv']:.3f}", f"     - {other:.3f}",
                  f"     - {case[f'drift_{case.other_end}_uv_per_c']:.2f}", f"     - {span_text(case.span_other_end_c)}",
                  f"     - {'yes' if abs(other) <= LIMIT_MV else 'no'}"]
    return lines


def ends_text(cases):
    done = [case for case in cases if case.found]
    if not done:
        return ["No calibration at an end of the range gave figures."]
    meet = [case for case in done if abs(case[f"residual_{case.other_end}_mv"]) <= LIMIT_MV]
    miss = [case for case in done if case not in meet]
    worst = max(done, key=lambda case: abs(case[f"residual_{case.other_end}_mv"]))
    text = (f"Calibrated at one end of the range and used at the other, a code sees a change of {HOT - COLD:g} C. "
            f"The worst residual at the other end is {worst[f'residual_{worst.other_end}_mv']:.3f} mV ({worst.label}), "
            f"from {worst['residual_mv']:.3f} mV at the calibration.")
    return textwrap.wrap(text, 104) + [
        "",
        f"- Within 0.5 mV at the other end: {names(meet)}.",
        f"- Outside 0.5 mV at the other end: {names(miss)}.",
    ]


def summary(cases, kind):
    done = [case for case in cases if case.found]
    if not done:
        return [f"No {kind} gave figures."]
    worst = max(done, key=lambda case: case["drift_uv_per_c"])
    residual = max(abs(case["residual_mv"]) for case in done)
    ends = max(max(abs(case["residual_cold_mv"]), abs(case["residual_hot_mv"])) for case in done)
    span = min(min(case.span_cold_c, case.span_hot_c) for case in done)
    return textwrap.wrap(
        f"For the {kind} the worst drift is {worst['drift_uv_per_c']:.2f} uV/C ({worst.label}), the worst residual is "
        f"{residual:.3f} mV at 27 C and {ends:.3f} mV at -20 or 85 C, and a stored code holds 0.5 mV for a change of at "
        f"least {span_text(span)} C either way.", 104)


def sources(offsets, draws):
    offsets = [case for case in offsets if case.found and abs(case["correction_mv"]) > 1]
    draws = [case for case in draws if case.found]
    text = ("The residual's drift is the pre-trim offset's drift (at the preset code) less the drift of the correction "
            "that the stored code applies over the preset code.")
    if offsets:
        cold = max((case.correction_change_pct("cold") for case in offsets), key=abs)
        hot = max((case.correction_change_pct("hot") for case in offsets), key=abs)
        pretrim = max(case.pretrim_drift for case in offsets)
        per_mv = max(case["drift_uv_per_c"] / abs(case["correction_mv"]) for case in offsets)
        text += (f" For the bench offsets the pre-trim offset moves at most {pretrim:.2f} uV/C, and the correction "
                 f"changes by {cold:+.1f} % from 27 to -20 C and by {hot:+.1f} % from 27 to 85 C, so their drift is the "
                 f"trim step's own temperature dependence, {per_mv:.2f} uV/C for each mV of correction. At the "
                 f"{RANGE_END_MV} mV end of the trim range this scaling gives about {RANGE_END_MV * per_mv:.1f} uV/C, "
                 f"an estimate rather than a run.")
    lines = textwrap.wrap(text, 104)
    if draws:
        largest = max(draws, key=lambda case: case.pretrim_drift)
        correction = max(abs(case["correction_mv"]) for case in draws)
        lines += [""] + textwrap.wrap(
            f"The draws correct at most {correction:.3f} mV over the preset code, so their drift is mostly the "
            f"pre-trim offset's own, up to {largest.pretrim_drift:.2f} uV/C ({largest.label}), which a stored code "
            f"cannot follow.", 104)
    return lines


def section(cases, commands, failures, commit):
    ends = [case for case in cases if case.calibrated_c != 27]
    cases = [case for case in cases if case.calibrated_c == 27]
    draws = [case for case in cases if case.offset_mv == 0]
    offsets = [case for case in cases if case.offset_mv != 0]
    done = [case for case in cases if case.found]
    lines = [
        BEGIN,
        "",
        "The controller calibrates once, after ``pgood``, so a stored code has to hold while the temperature",
        "moves afterwards. ``make recalibration`` (``scripts/recalibration.py``) calibrates each draw and",
        "bench offset at tt, 1.2 V and 27 C with the controller, keeps the code, and then forces it on the trim",
        "lines and replays it at 27, -20 and 85 C in one ngspice session, so every temperature sees the same",
        "mismatch draw.",
        "",
        "The cases are mismatch draws with no bench offset, and two bench offsets of +10 and -10 mV on the",
        "nominal circuit. The bench offset is a source in series with the OTA's ``inp`` gate, behind the cal",
        "switch and the charge amplifier, so the controller trims it as it would an offset of the input pair.",
        "It is the same source in the calibration and in the replay, and every run reads it back across the",
        "source at each temperature. Residuals are signed, in mV, read with the charge amplifier in reset,",
        "and come from the schematic. Pre-trim offsets are read at the preset code before the search. Drift",
        "is taken from 27 C to each end of the range.",
        "",
        f"Commands, on the circuits of commit {commit}:",
        "",
    ]
    lines += [f"- ``{command}``" for command in commands]
    lines += [""] + table(cases) + [""]
    if done:
        worst = max(done, key=lambda case: case["drift_uv_per_c"])
        side = "-20" if abs(worst["drift_cold_uv_per_c"]) >= abs(worst["drift_hot_uv_per_c"]) else "85"
        lines += [
            f"The worst drift is {worst['drift_uv_per_c']:.2f} uV/C ({worst.label}, towards {side} C).",
            "",
        ]
    lines += summary(offsets, "bench offsets") + [""] + summary(draws, "draws") + [""]
    lines += [
        "We take the residual as linear in temperature on each side of 27 C. The change over which a code",
        "holds 0.5 mV is then the margin on the side towards which the residual moves, divided by the drift,",
        "``(0.5 mV - s * r27) / |drift|`` with s the sign of the residual's movement, for cooling and warming.",
        "Beyond 47 C of cooling or 58 C of warming it is an extrapolation. Temperatures between 27 C and the",
        "ends were not run, and on that linear reading a case within 0.5 mV at both ends is within it over",
        "the whole range.",
        "",
        f"- Within 0.5 mV at 27, -20 and 85 C: {names([case for case in done if case.whole_range])}.",
        f"- Outside 0.5 mV at one of them: {names([case for case in done if not case.whole_range])}.",
        "",
    ]
    lines += sources(offsets, draws) + [""] + split_table(cases) + [""]
    if ends:
        lines += [
            "The bench offsets are also calibrated at -20 and at 85 C (tt, ``--at temp``) and replayed at the",
            "other end, with the drift taken over the whole range.",
            "",
        ]
        lines += end_table(ends) + [""] + ends_text(ends) + [""]
    replayed = [case for case in done + ends if case.found]
    if replayed:
        repeat = max(case["repeat_error_uv"] for case in replayed)
        draw = max(case["draw_error_uv"] for case in replayed)
        lines += [
            f"The replay at the calibration temperature gives the calibrated residual again within {repeat:.3f} uV",
            f"and the pre-trim offset within {draw:.3f} uV, so the replays share the calibration's draw and bench",
            "offset.",
            "",
        ]
    if failures:
        lines += ["The run did not complete:", ""] + [f"- {failure}" for failure in failures] + [""]
    lines.append(END)
    return "\n".join(lines)


def simulate(arguments, folder, jobs):
    command = ["signoff", "sim", CONFIG, "recalibration", "--schematic", "--corner", "tt", *arguments,
               "--out", str(folder.relative_to(ROOT)), "-j", str(jobs)]
    code = subprocess.run(command, cwd=ROOT).returncode
    return " ".join(command), (f"``{' '.join(command)}`` exited with {code}." if code else None)


def revision():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if commit.returncode:
        raise Failure(f"git rev-parse failed: {commit.stderr.strip()}")
    changed = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches", "signoff", "scripts", "rtl"],
                             cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return commit.stdout.strip() + (" with uncommitted changes" if changed else "")


def document(count, seed, jobs):
    commit = revision()
    draw_command, draw_failure = simulate(["--samples", str(count), "--seed", str(seed)], OUT / "draws", jobs)
    at = ",".join(f"{offset:g}" for offset in OFFSETS_V)
    runs = [(draw_command, draw_failure)]
    runs.append(simulate(["--at", f"vos={at}"], OUT / "offsets", jobs))
    for end in (COLD, HOT):
        runs.append(simulate(["--at", f"vos={at}", "--at", f"temp={end:g}"], OUT / f"offsets-cal{end:g}", jobs))

    cases = draw_cases(OUT / "draws", count) + offset_cases(OUT / "offsets")
    cases += [case for end in (COLD, HOT) for case in offset_cases(OUT / f"offsets-cal{end:g}", end)]
    failures = [failure for _, failure in runs if failure]
    failures += [f"{case.label}: {case.reason}" for case in cases if not case.found]
    write_section(BEGIN, END, section(cases, [command for command, _ in runs], failures, commit))
    if failures:
        raise Failure("; ".join(failures))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=("bench", "document"))
    parser.add_argument("--samples", type=int, default=5)
    parser.add_argument("--seed", type=int, default=0)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    options = parser.parse_args()
    try:
        bench() if options.mode == "bench" else document(options.samples, options.seed, options.jobs)
    except (Failure, KeyError, OSError) as error:
        print(f"recalibration: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
