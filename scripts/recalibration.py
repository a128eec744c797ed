#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from corners_doc import ERROR, Failure, write_section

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

def inline(path):
    """The deck with its project includes written out, since the run deck lives in another folder."""
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            lines += inline((path.parent / words[1].strip("\"'")).resolve()).splitlines()
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def run_deck(name, folder, parameters=""):
    body = inline(BENCHES / f"recalibration_{name}.sp")
    title, _, body = body.partition("\n")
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


def bench():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    calibrated = run_deck("calibrate", folder)
    before, residual, code, half, draw = need(calibrated, "offset_before_mv", "residual_mv", "stored_code", "half_after",
                                              "draw_check_uv")
    code = round(code)
    if not 0 <= code <= 63 or half > 0.1:
        raise Failure(f"calibration left code {code} with half at {half:.3g} V")
    replayed = run_deck("replay", folder, f".param stored_code={code}\n")
    names = ("replay_offset_before_mv", "replay_residual_mv", "replay_draw_check_uv", "residual_cold_mv", "residual_hot_mv")
    replay_before, replay_residual, replay_draw, cold, hot = need(replayed, *names)
    drift_cold = 1000 * (cold - replay_residual) / (COLD - temperature)
    drift_hot = 1000 * (hot - replay_residual) / (HOT - temperature)
    results = {
        "stored_code": code,
        "offset_before_mv": before,
        "residual_mv": residual,
        "replay_residual_mv": replay_residual,
        "repeat_error_uv": 1000 * abs(replay_residual - residual),
        "draw_error_uv": 1000 * abs(replay_before - before),
        "draw_check_error_uv": abs(replay_draw - draw),
        "residual_cold_mv": cold,
        "residual_hot_mv": hot,
        "drift_cold_uv_per_c": drift_cold,
        "drift_hot_uv_per_c": drift_hot,
        "drift_uv_per_c": max(abs(drift_cold), abs(drift_hot)),
    }
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


# DOCUMENT

def samples(folder):
    runs = sorted(folder.glob("spec/recalibration/*sample_*"), key=lambda path: int(path.name.rpartition("_")[2]))
    if not runs:
        raise Failure(f"no sample runs under {folder}")
    table = []
    for run in runs:
        found = figures((run / "command.log").read_text(errors="replace"))
        need(found, "stored_code", "residual_mv", "drift_uv_per_c")
        table.append((run.name.rpartition("_")[2], found))
    return table


def section(table, command):
    worst_residual = max(abs(found["residual_mv"]) for _, found in table)
    worst_drift = max(found["drift_uv_per_c"] for _, found in table)
    span = 1000 * (LIMIT_MV - worst_residual) / worst_drift if worst_drift > 0 else math.inf
    repeat = max(found["repeat_error_uv"] for _, found in table)
    draw = max(found["draw_error_uv"] for _, found in table)
    corrected = [(found, found["offset_before_mv"] - found["residual_mv"]) for _, found in table]
    per_mv = max((found["drift_uv_per_c"] / abs(correction) for found, correction in corrected if abs(correction) > 0.2),
                 default=math.nan)
    lines = [
        BEGIN,
        "",
        "This section is generated by ``make recalibration`` (``scripts/recalibration.py``).",
        "",
        "Each sample is calibrated at 27 C by the controller, and its code is then forced on the trim lines",
        "and replayed at 27, -20 and 85 C in one ngspice session, so every temperature sees the same",
        "mismatch draw. Residuals are signed, in mV, from the schematic, with the charge amplifier in its",
        "reset phase. Drift is taken from 27 C to each end of the range.",
        "",
        f"Command: ``{command}``.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Sample",
        "     - Code",
        "     - Pre-trim (mV)",
        "     - Residual 27 C",
        "     - Replay 27 C",
        "     - Residual -20 C",
        "     - Residual 85 C",
        "     - Drift to -20 C (uV/C)",
        "     - Drift to 85 C (uV/C)",
    ]
    for sample, found in table:
        lines += [f"   * - {sample}", f"     - {found['stored_code']:.0f}"]
        lines += [f"     - {found[name]:.3f}" for name in ("offset_before_mv", "residual_mv", "replay_residual_mv",
                                                           "residual_cold_mv", "residual_hot_mv")]
        lines += [f"     - {found[name]:.2f}" for name in ("drift_cold_uv_per_c", "drift_hot_uv_per_c")]
    lines += [
        "",
        f"The replay at 27 C gives the calibrated residual again within {repeat:.3f} uV, and the pre-trim offset",
        f"within {draw:.3f} uV, so the replays share the calibration's draw. The worst drift is {worst_drift:.2f} uV/C",
        f"and the worst residual at 27 C is {worst_residual:.3f} mV, so the residual stays within the",
        f"specification's {LIMIT_MV} mV for a temperature change of {span:.0f} C from the calibration.",
        "",
        "The drift follows the correction that the code applies (pre-trim offset less residual), because the",
        "DAC current is fixed while the input step moves with temperature. Among the samples with more than",
        f"0.2 mV of correction it is at most {per_mv:.2f} uV/C for each mV. These five draws trim at most",
        f"{max(abs(correction) for _, correction in corrected):.2f} mV, and a larger pre-trim offset drifts faster in proportion.",
        "",
        END,
    ]
    return "\n".join(lines)


def document(seed, jobs):
    command = ["signoff", "sim", CONFIG, "recalibration", "--schematic", "--samples", "5", "--seed", str(seed),
               "--out", str(OUT.relative_to(ROOT)), "-j", str(jobs)]
    done = subprocess.run(command, cwd=ROOT)
    if done.returncode:
        raise Failure(f"{' '.join(command)} exited with {done.returncode}")
    write_section(BEGIN, END, section(samples(OUT), " ".join(command)))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=("bench", "document"))
    parser.add_argument("--seed", type=int, default=0)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    options = parser.parse_args()
    try:
        bench() if options.mode == "bench" else document(options.seed, options.jobs)
    except (Failure, KeyError, OSError) as error:
        print(f"recalibration: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
