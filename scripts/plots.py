#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from corners_doc import CORNERS_DOC, ERROR, Failure
from runs import mismatch_draws

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from puktrim import measure
from puktrim.waveform import WaveformError, read_waveform

CONFIG = "signoff/puktrim.toml"
LIMITS = "signoff/puktrim.limits.toml"
OUT = Path("build/signoff")
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)


# SIGNOFF RUNS

def command(bench, corner, extra=()):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, *extra,
            "--out", str(OUT / f"plots-{bench}-{corner}"), "-j", "2"]


def run(bench, corner, extra, options):
    line = " ".join(command(bench, corner, extra))
    print(line, flush=True)
    if not options.no_run:
        done = subprocess.run(command(bench, corner, extra), cwd=ROOT, capture_output=True, text=True)
        folder = ROOT / OUT / f"plots-{bench}-{corner}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "plots.log").write_text(done.stdout + done.stderr)
    return line


def run_folder(bench, corner, sample=None):
    name = f"{corner}_sample_{sample}" if sample else corner
    folder = ROOT / OUT / f"plots-{bench}-{corner}" / "spec" / bench / name
    log = folder / "run.log"
    if not log.is_file():
        raise Failure(f"{folder}: no run.log")
    if error := ERROR.search(log.read_text(errors="replace")):
        raise Failure(f"{log}: {error[0].strip()}")
    return folder


def printed(log, names):
    figures = dict(VALUE.findall(log.read_text(errors="replace")))
    if missing := [name for name in names if name not in figures]:
        raise Failure(f"{log}: {', '.join(missing)} not printed")
    return {name: float(figures[name]) for name in names}


# CONFIGURATION

def config(path=CONFIG):
    return tomllib.loads((ROOT / path).read_text())


def residual_limit():
    rows = [row for row in config(LIMITS)["spec"] if row.get("figure") == "system.offset_after_mv"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise Failure(f"{LIMITS}: expected one row with a max on system.offset_after_mv")
    return rows[0]["max"]


def swing_window():
    post = next((bench.get("post", "") for bench in config()["bench"] if bench["name"] == "swing"), "")
    if not (match := re.search(r"--window (\S+) (\S+)", post)):
        raise Failure(f"{CONFIG}: the swing bench's post line has no --window")
    return float(match[1]), float(match[2])


def netlist_text():
    drawn = [cell["name"] for cell in config().get("cell", []) if "layout" in cell]
    if not drawn:
        return "all cells schematic"
    return f"{' and '.join(drawn)} extracted (capacitance only), other cells schematic"


# LOOP GAIN

def loop_gain(options):
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0))
    commands = []
    for corner in CORNERS:
        commands.append(run("stability", corner, [], options))
        folder = run_folder("stability", corner)
        for loop, style in (("dm", "-"), ("cm", "--")):
            wave = read_waveform(folder / f"stability_{loop}.dat")
            frequency = wave["frequency"]
            gain = measure.loop_gain_tian(*(wave[name] for name in
                                            ("vb_vinj", "iprobe_vinj", "vb_iinj", "iprobe_iinj")))
            margin, unity = measure.phase_margin(frequency, gain)
            label = f"{corner} {loop.upper()}, PM {margin:.0f} deg"
            magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), style, color=COLORS[corner], label=label)
            phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), style, color=COLORS[corner])
            phase.plot([unity, unity], [-180, margin - 180], style, color=COLORS[corner], linewidth=0.8)
            phase.plot(unity, margin - 180, "o", color=COLORS[corner], markersize=3)

    magnitude.axhline(0, color="gray", linewidth=0.6)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.legend(fontsize=6, ncol=2, loc="lower left")
    phase.axhline(-180, color="gray", linewidth=0.6)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylim(-270, 30)
    caption = ("DM and CM loop gain and phase of the OTA at tt, ss_cold and ff_hot, with the phase margin "
               f"marked at each unity-gain frequency, {netlist_text()}")
    return figure, caption, commands


# OFFSET OVER MISMATCH

def mismatch_table():
    text = CORNERS_DOC.read_text()
    begin, end = ".. mismatch begin", ".. mismatch end"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise Failure(f"{CORNERS_DOC}: needs one '{begin}' and one '{end}'")
    section = text.partition(begin)[2].partition(end)[0]

    commands = {}
    for line in re.findall(r"^- ``(signoff sim [^`]*)``$", section, re.M):
        words = line.split()
        option = {words[k]: words[k + 1] for k in range(len(words) - 1) if words[k].startswith("--")}
        if not {"--corner", "--out", "--samples", "--seed"} <= option.keys():
            raise Failure(f"{CORNERS_DOC}: the mismatch command '{line}' lacks --corner, --out, --samples or --seed")
        commands[option["--corner"]] = (line, Path(option["--out"]), int(option["--samples"]),
                                        int(option["--seed"]))

    summary = {}
    row = re.compile(r"^   \* - (\S+)\n     - (\w+)\n     - .*\n     - (\S+) mV\n     - (\S+) mV\n     - (\S+) mV\n",
                     re.M)
    for corner, name, *values in row.findall(section):
        summary[corner, name] = [float(value) for value in values]
    if not commands:
        raise Failure(f"{CORNERS_DOC}: the mismatch section names no run")
    return commands, summary


def offset_mismatch(options):
    commands, summary = mismatch_table()
    limit = residual_limit()
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    stopped = []
    for corner, marker in zip(CORNERS, "os^"):
        if corner not in commands:
            continue
        line, folder, samples, seed = commands[corner]
        print(f"{line} (read from the table in doc/corners.rst)", flush=True)
        draws, corner_stopped = mismatch_draws(ROOT / folder, corner, samples, seed, summary)
        stopped += [f"{corner} {sample}" for sample in corner_stopped]
        axes.plot(draws[:, 0], draws[:, 1], marker, color=COLORS[corner], markersize=4, label=corner,
                  fillstyle="none")
    axes.axhline(limit, color="gray", linestyle="--", linewidth=0.8)
    axes.text(0.02, limit, f"specification limit, {limit:g} mV", fontsize=7, va="bottom",
              transform=axes.get_yaxis_transform())
    axes.set_xlim(left=0)
    axes.set_ylim(0, 1.2 * limit)
    axes.set_xlabel("offset before calibration (mV)")
    axes.set_ylabel("offset after calibration (mV)")
    axes.legend(fontsize=7)
    corners = [corner for corner in CORNERS if corner in commands]
    samples = {commands[corner][2] for corner in corners}
    seeds = {commands[corner][3] for corner in corners}
    caption = (f"Input offset magnitude before and after calibration for each of "
               f"{'/'.join(map(str, sorted(samples)))} mismatch draws (seed {'/'.join(map(str, sorted(seeds)))}) at "
               f"{', '.join(corners)}, system bench, {netlist_text()}")
    if stopped:
        count = "1 draw" if len(stopped) == 1 else f"{len(stopped)} draws"
        caption += (f"; {count} stopped and {'has' if len(stopped) == 1 else 'have'} no point "
                    f"({', '.join(stopped)}), listed with the cause in doc/corners.rst")
    return figure, caption, [line for line, *_ in commands.values()]


# OUTPUT COMMON MODE OVER THE SWING

def output_cm_swing(options):
    window = swing_window()
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    commands = []
    for corner in CORNERS:
        commands.append(run("swing", corner, [], options))
        wave = read_waveform(run_folder("swing", corner) / "swing.dat")
        inside = measure.in_window(wave["time"], window)
        outp, outn, vcm = (wave[name][inside] for name in ("outp", "outn", "vcm"))
        axes.plot(outp - outn, 1e3 * ((outp + outn) / 2 - vcm), color=COLORS[corner], linewidth=0.7, label=corner)
    axes.set_xlabel("differential output (V)")
    axes.set_ylabel("output common mode - vcm (mV)")
    axes.legend(fontsize=7)
    caption = ("Output common mode against vcm over the 0.8 Vpp differential swing at tt, ss_cold and ff_hot, "
               f"{window[0] * 1e6:g} us to {window[1] * 1e6:g} us of the swing bench, {netlist_text()}")
    return figure, caption, commands


# ONE CALIBRATION

# Signoff refuses --samples 1, so the bench runs two draws of the seed and the second is plotted.
def calibration(options):
    sample = options.seed * 10000 + 2
    line = run("system", "tt", ["--samples", "2", "--seed", str(options.seed)], options)
    folder = run_folder("system", "tt", sample)
    wave = read_waveform(folder / "system.dat")
    figures = printed(folder / "run.log", ["offset_before_mv", "offset_after_mv", "final_code", "vsupply_avg"])
    time = wave["time"] * 1e6

    figure, (output, code, logic) = plt.subplots(3, 1, sharex=True, figsize=(6.4, 4.0),
                                                 gridspec_kw={"height_ratios": [2, 2, 1.4]})
    output.plot(time, wave["outp"] - wave["outn"], linewidth=0.7)
    output.set_ylabel("vod (V)")
    code.plot(time, wave["trim_code"], linewidth=0.9)
    code.set_ylabel("trim code")
    code.set_ylim(0, 64)
    code.set_yticks([0, 16, 32, 48, 64])
    for offset, name in enumerate(("done", "rstout", "fire")):
        logic.plot(time, wave[name] / figures["vsupply_avg"] + 1.5 * offset, linewidth=0.7, color="black")
    logic.set_yticks([0.5, 2.0, 3.5], ["done", "rstout", "fire"], fontsize=7)
    logic.set_xlabel("time (us)")
    logic.set_xlim(0, time[-1])
    caption = (f"One calibration at tt, mismatch sample {sample}: offset {figures['offset_before_mv']:.2f} mV "
               f"before and {figures['offset_after_mv']:.2f} mV after, final code "
               f"{round(figures['final_code'])}, system bench, {netlist_text()}")
    return figure, caption, [line]


PLOTS = {
    "loop_gain": loop_gain,
    "offset_mismatch": offset_mismatch,
    "output_cm_swing": output_cm_swing,
    "calibration": calibration,
}


def main():
    parser = argparse.ArgumentParser(description="datasheet plots in doc/, each from its own signoff run")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"some of {', '.join(PLOTS)}, default all")
    parser.add_argument("--seed", type=int, default=2, help="mismatch seed of the calibration plot")
    parser.add_argument("--no-run", action="store_true", help="draw from the existing run folders")
    options = parser.parse_args()
    captions = []
    try:
        for name in options.plots or PLOTS:
            if name not in PLOTS:
                raise Failure(f"no plot named {name}")
            figure, caption, commands = PLOTS[name](options)
            figure.tight_layout()
            figure.savefig(ROOT / "doc" / f"{name}.png", dpi=100)
            plt.close(figure)
            captions.append((name, caption, commands))
    except (Failure, WaveformError, measure.MeasurementError, OSError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for name, caption, commands in captions:
        print(f"\ndoc/{name}.png: {caption}.")
        for line in commands:
            print(f"    {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
