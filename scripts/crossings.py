#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from corners_doc import ERROR, Failure, write_section

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/puktrim.toml"
OUT = Path("build/signoff/crossings")
BEGIN, END = ".. crossings begin", ".. crossings end"
BENCHES = ["comparator", "switch_cal", "controller", "ota", "dac", "stability", "step"]

# Supply and temperature crossings, run by signoff at a corner's process and passives.
CROSSINGS = [
    ("ss-85-1v08", "ss, 85 C, 1.08 V", "ss_cold", {"temp": 85, "vdd": 1.08}),
    ("ff-85-1v08", "ff, 85 C, 1.08 V", "ff_hot", {"temp": 85, "vdd": 1.08}),
    ("ff-m20-1v32", "ff, -20 C, 1.32 V", "ff_hot", {"temp": -20, "vdd": 1.32}),
    ("ss-m20-1v32", "ss, -20 C, 1.32 V", "ss_cold", {"temp": -20, "vdd": 1.32}),
]

# Corners whose decks are copied with other passive sections, since signoff sets res and cap only
# through a named corner.
PASSIVES = [
    ("ss-cold-passives-ff", "ss_cold, res bcs, cap wcs", "ss_cold", {"res": "bcs", "cap": "wcs"}),
    ("ff-hot-passives-ss", "ff_hot, res wcs, cap bcs", "ff_hot", {"res": "wcs", "cap": "bcs"}),
    ("tt-res-wcs-cap-bcs", "tt, res wcs, cap bcs", "tt", {"res": "wcs", "cap": "bcs"}),
    ("tt-res-bcs-cap-wcs", "tt, res bcs, cap wcs", "tt", {"res": "bcs", "cap": "wcs"}),
]

SUMMARY = re.compile(r"^(\w+) (\S+)[^:]*: (.*)$")
ROW = re.compile(r"^row (\S+), ([^:]+): (\S+)")
VALUE = re.compile(r"^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S+)")


# ROWS ON THE BLOCK BENCHES

def rows():
    found = {}
    for path in (ROOT / CONFIG, ROOT / "signoff/puktrim.limits.toml"):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            if row.get("figure", "").partition(".")[0] in BENCHES:
                found.setdefault(row["figure"], []).append(row)
    return found


def limit_text(row):
    parts = [f"{word} {row[key]:g}" for word, key in (("min", "min"), ("max", "max")) if key in row]
    extra = f", {row['statistic']} of {row['samples']} samples" if row.get("statistic") else ""
    return f"{row['name']}: {' '.join(parts)}{extra}"


# SIGNOFF RUNS

def signoff_run(name, corner, at, jobs):
    out = OUT / name
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", corner, "--samples", "0", "--out", str(out),
               "-j", str(jobs)]
    for key, value in at.items():
        command += ["--at", f"{key}={value:g}"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "crossings.log").write_text(done.stdout + done.stderr)
    figures, verdicts, faults = {}, {}, {}
    for line in done.stdout.splitlines():
        if match := ROW.match(line):
            verdicts[match[1]] = match[2]
        elif (match := SUMMARY.match(line)) and match[1] in BENCHES:
            text = match[3]
            if "=" not in text.split(",")[0]:
                faults[match[1]] = text
                continue
            for pair in text.split(", "):
                key, _, value = pair.partition("=")
                figures[f"{match[1]}.{key}"] = value
    missing = [bench for bench in BENCHES if bench not in faults and not any(key.startswith(bench + ".") for key in figures)]
    for bench in missing:
        faults[bench] = "no figures printed; see " + str(out / "crossings.log")
    return " ".join(command), figures, verdicts, faults


# PASSIVE STAND-IN

def passive_run(name, corner, passives, known):
    base = ROOT / OUT / f"base-{corner}"
    target = ROOT / OUT / name
    shutil.rmtree(target, ignore_errors=True)
    figures, faults = {}, {}
    settings = {entry["name"]: entry for entry in tomllib.loads((ROOT / CONFIG).read_text())["bench"]}
    for bench in BENCHES:
        sources = sorted((base / "spec" / bench).glob("*/run.sp"))
        if not sources:
            faults[bench] = f"no {corner} deck to copy"
            continue
        folder = target / bench
        shutil.copytree(sources[0].parent, folder, symlinks=True)
        for stale in ("run.log", "post.log"):
            (folder / stale).unlink(missing_ok=True)
        deck = (folder / "run.sp").read_text()
        deck = re.sub(r"(cornerRES\.lib res_)\w+", rf"\g<1>{passives['res']}", deck)
        deck = re.sub(r"(cornerCAP\.lib cap_)\w+", rf"\g<1>{passives['cap']}", deck)
        (folder / "run.sp").write_text(f"* {corner} with res {passives['res']} and cap {passives['cap']}\n" + deck)
        environment = os.environ | {"SPICE_USERINIT_DIR": str(base / "spice"), "SIGNOFF_DIR": str(folder)}
        with open(folder / "run.log", "w") as log:
            code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, env=environment).returncode
        text = (folder / "run.log").read_text(errors="replace")
        if code or (error := ERROR.search(text)):
            faults[bench] = f"ngspice: {error[0].strip() if not code else f'exit code {code}'}"
            continue
        if post := settings[bench].get("post"):
            done = subprocess.run(["bash", "-c", post], cwd=ROOT, capture_output=True, text=True, env=environment)
            (folder / "post.log").write_text(done.stdout + done.stderr)
            if done.returncode:
                faults[bench] = "post failed"
                continue
            text += "\n" + done.stdout
        for line in text.splitlines():
            if (match := VALUE.match(line)) and (key := f"{bench}.{match[1].lower()}") in known:
                try:
                    figures[key] = f"{float(match[2]):.5g}"
                except ValueError:
                    figures[key] = match[2]
    return figures, faults


def judged(row, value):
    try:
        number = float(value)
    except ValueError:
        return "no value"
    inside = row.get("min", -float("inf")) <= number <= row.get("max", float("inf"))
    return "within" if inside else "outside"


# DOCUMENT

def section(cases, commands):
    known = rows()
    lines = [BEGIN, "", "This section is generated by ``make crossings`` (``scripts/crossings.py``).", ""]
    lines += [
        "Every block bench, with ``stability`` and ``step`` for the whole charge amplifier, was run once at each",
        "case below, with no mismatch, on the extracted OTA and CMFB amplifier and the other cells' schematics.",
        "The first four cases are signoff runs at a corner's process and passives, with supply and temperature",
        "set by ``--at``. The passive cases copy the deck of a",
        "signoff run at the named corner and change only the resistor and capacitor sections, because signoff",
        "sets ``res`` and ``cap`` only through a named corner. Their row status is a comparison with the row's",
        "limit, not a signoff verdict. A row that holds over mismatch samples is listed with its limit, but the",
        "nominal run here is not judged against it.",
        "",
        "Commands:",
        "",
    ]
    lines += [f"- ``{command}``" for command in commands]
    lines.append("")
    failures = []
    for bench in BENCHES:
        names = []
        for case in cases:
            names += [key for key in case["figures"] if key.startswith(bench + ".") and key not in names]
        lines += [f"``{bench}``", "~" * (len(bench) + 4), "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - Figure", "     - Row"]
        lines += [f"     - {case['label']}" for case in cases]
        for key in names:
            row_list = known.get(key, [])
            lines += [f"   * - {key.partition('.')[2]}", "     - " + ("; ".join(map(limit_text, row_list)) or "none")]
            for case in cases:
                value = case["figures"].get(key)
                if value is None:
                    lines.append("     - " + ("failed" if bench in case["faults"] else "not printed"))
                    continue
                words = [value]
                for row in row_list:
                    if row.get("samples"):
                        continue
                    status = case["verdicts"].get(row["name"]) if case["signoff"] else judged(row, value)
                    if status:
                        words.append(f"({status})")
                        if not status.startswith(("met", "within")):
                            failures.append(f"{case['label']}: {key} = {value}, row {row['name']} {status}")
                lines.append("     - " + " ".join(words))
        lines.append("")
        for case in cases:
            if bench in case["faults"]:
                failures.append(f"{case['label']}: bench {bench} gave no figures ({case['faults'][bench]})")
    lines += ["Failures", "~~~~~~~~", ""]
    lines += [f"- {failure}" for failure in failures] or ["None among the benches above."]
    lines += ["", END]
    return "\n".join(lines), failures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=int, default=2)
    options = parser.parse_args()
    cases, commands = [], []
    try:
        for name, label, corner, at in CROSSINGS:
            command, figures, verdicts, faults = signoff_run(name, corner, at, options.jobs)
            commands.append(command)
            cases.append({"label": label, "figures": figures, "verdicts": verdicts, "faults": faults, "signoff": True})
        printed = {}
        for corner in dict.fromkeys(corner for _, _, corner, _ in PASSIVES):
            command, printed[corner], *_ = signoff_run(f"base-{corner}", corner, {}, options.jobs)
            commands.append(command)
        for name, label, corner, passives in PASSIVES:
            figures, faults = passive_run(name, corner, passives, printed[corner])
            commands.append(f"ngspice -b run.sp in {OUT / name}/BENCH, the {corner} deck with res {passives['res']}"
                            f" and cap {passives['cap']}")
            cases.append({"label": label, "figures": figures, "verdicts": {}, "faults": faults, "signoff": False})
        text, failures = section(cases, commands)
        write_section(BEGIN, END, text)
    except (Failure, OSError, KeyError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print("\n".join(failures) or "no failures")
    return 0


if __name__ == "__main__":
    sys.exit(main())
