import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from puktrim import measure
from puktrim.waveform import read_waveform


class Failure(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise Failure(message)


# OPERATING-POINT WINDOWS
# A correct point sits within 6 mV of vcm at every corner and sample, against the
# specification's 20 mV of CM error. Vod is the input offset in unity feedback, so
# it is allowed 2.5 times the 12 mV trim range.
OP_VOCM_WINDOW = 0.02
OP_VOD_WINDOW = 0.03


# BENCHES

def post_op(folder, options):
    wave = read_waveform(folder / options.file)
    prefixes = sorted(name[:-3] for name in wave.vectors if name == "vod" or name.endswith("_vod"))
    if not prefixes:
        raise Failure(f"{wave.path}: no vod column")
    if wave.scale.size != 1:
        raise Failure(f"{wave.path}: {wave.scale.size} rows, expected one operating point")

    lines, faults = [], []
    for prefix in prefixes:
        vocm_error, vod = wave[prefix + "vocm_error"][0], wave[prefix + "vod"][0]
        lines += [(f"op_{prefix}vocm_error_mv", vocm_error * 1e3), (f"op_{prefix}vod_mv", vod * 1e3)]
        try:
            measure.check_operating_point(vocm_error, vod, options.vocm_window, options.vod_window)
        except measure.MeasurementError as error:
            faults.append(f"{prefix.rstrip('_')} copy: {error}" if prefix else str(error))
    if faults:
        raise Failure("; ".join(faults))
    return lines


def post_gain(folder, options):
    wave = read_waveform(folder / options.file)
    gain = measure.gain_db(wave["time"], wave["vod"], wave["vid"], options.window1, options.window2)
    return [("gain_db", gain)]


def post_stability(folder, options):
    figures = {}
    for loop, name in (("dm", options.dm_file), ("cm", options.cm_file)):
        wave = read_waveform(folder / name)
        runs = [wave[column] for column in ("vb_vinj", "iprobe_vinj", "vb_iinj", "iprobe_iinj")]
        if wave.scale_name != "frequency" or not all(np.iscomplexobj(run) for run in runs):
            raise Failure(f"{folder / name}: expected complex AC vectors against frequency")
        loop_gain = measure.loop_gain_tian(*runs)
        try:
            figures[loop] = measure.phase_margin(wave["frequency"], loop_gain)
        except measure.MeasurementError as error:
            raise Failure(f"{loop.upper()} loop in {name}: {error}") from None
    (pm_dm, ugf_dm), (pm_cm, ugf_cm) = figures["dm"], figures["cm"]
    return [
        ("pm_dm_deg", pm_dm),
        ("pm_cm_deg", pm_cm),
        ("pm_min_deg", min(pm_dm, pm_cm)),
        ("ugf_dm_mhz", ugf_dm / 1e6),
        ("ugf_cm_mhz", ugf_cm / 1e6),
    ]


def post_swing(folder, options):
    wave = read_waveform(folder / options.file)
    cm_error, swing = measure.cm_error_over_swing(
        wave["time"], wave["outp"], wave["outn"], wave["vcm"], options.window)
    return [("cm_error_mv", cm_error * 1e3), ("swing_vpp", swing)]


def post_system(folder, options):
    wave = read_waveform(folder / options.file)
    time, clk, request, done, reset = (wave[name] for name in ("time", "clk", "request", "done", "reset"))
    calibration = measure.calibration_cycles(
        time, clk, request, done, options.vdd, request_rising=options.edge == "rising")
    reset_open = measure.stayed_low(time, reset, (calibration.search, calibration.done), options.vdd)
    return [("cal_cycles", calibration.cycles), ("reset_open_during_cal", int(reset_open))]


def post_calibrate_offset(folder, options):
    wave = read_waveform(folder / options.file)
    time, clk, pgood, done = (wave[name] for name in ("time", "clk", "pgood", "done"))
    calibration = measure.calibration_cycles(time, clk, pgood, done, options.vdd)
    return [("cal_cycles_pgood", calibration.cycles)]


def post_startup(folder, options):
    wave = read_waveform(folder / options.file)
    settle = measure.settling_time(
        wave["time"], wave["outp"], wave["outn"], wave["vcm"], options.start, options.tolerance)
    lines = [("settle_us", settle * 1e6)]

    # The run without preset is for information, so an open end is reported as a bound.
    wave = read_waveform(folder / options.nopreset_file)
    try:
        settle = measure.settling_time(
            wave["time"], wave["outp"], wave["outn"], wave["vcm"], options.start, options.tolerance)
        lines.append(("settle_nopreset_us", settle * 1e6))
    except measure.NotSettled as open_end:
        lines.append(("settle_nopreset_us_min", open_end.lower_bound * 1e6))
        lines.append(f"not settled without the preset, {open_end}")
    return lines


# COMMAND LINE

def build_parser():
    parser = Parser(
        prog="python3 -m puktrim.post",
        description="Measure the figures of one bench from the files its deck wrote in $SIGNOFF_DIR. "
                    "Times are in seconds, voltages in volts.")
    benches = parser.add_subparsers(dest="bench", required=True, parser_class=Parser)

    def bench(name, text):
        return benches.add_parser(name, help=text, description=text)

    op = bench("op", "op_vocm_error_mv and op_vod_mv, the output common mode against vcm and the differential "
                     "output at the operating point, and a failure outside their windows (one row of columns "
                     "vocm_error and vod, and PREFIX_vocm_error and PREFIX_vod for a second copy)")
    op.add_argument("--file", default="op.dat", help="default: %(default)s")
    op.add_argument("--vocm-window", type=float, default=OP_VOCM_WINDOW,
                    help="largest output common-mode error, default: %(default)s")
    op.add_argument("--vod-window", type=float, default=OP_VOD_WINDOW,
                    help="largest differential output, default: %(default)s")

    gain = bench("gain", "gain_db from the mean of vod and vid in two windows (columns time, vod, vid)")
    gain.add_argument("--file", default="gain.dat", help="default: %(default)s")
    gain.add_argument("--window1", nargs=2, type=float, default=[32e-6, 64e-6], metavar=("START", "STOP"),
                      help="before the step, default: 32e-6 64e-6")
    gain.add_argument("--window2", nargs=2, type=float, default=[96e-6, 128e-6], metavar=("START", "STOP"),
                      help="after the step, default: 96e-6 128e-6")

    stability = bench(
        "stability",
        "pm_dm_deg, pm_cm_deg, pm_min_deg, ugf_dm_mhz and ugf_cm_mhz by Tian's two injections "
        "(complex columns frequency, vb_vinj, iprobe_vinj, vb_iinj, iprobe_iinj: v(b) and i(vprobe) "
        "of the voltage run and of the current run, vprobe from a to b with + at b, iprobe into b)")
    stability.add_argument("--dm-file", default="stability_dm.dat", help="default: %(default)s")
    stability.add_argument("--cm-file", default="stability_cm.dat", help="default: %(default)s")

    swing = bench("swing", "cm_error_mv and swing_vpp in a window where vod reaches +-0.4 V "
                           "(columns time, outp, outn, vcm)")
    swing.add_argument("--file", default="swing.dat", help="default: %(default)s")
    swing.add_argument("--window", nargs=2, type=float, default=[16e-6, math.inf], metavar=("START", "STOP"),
                       help="default: 16e-6 to the end of the record")

    system = bench("system", "cal_cycles, the clk rising edges after the request edge up to done rising, "
                             "and reset_open_during_cal (columns time, clk, request, done, reset)")
    system.add_argument("--file", default="system.dat", help="default: %(default)s")
    system.add_argument("--vdd", type=float, default=1.2,
                        help="supply, logic thresholds are at vdd/2, default: %(default)s")
    system.add_argument("--edge", choices=["rising", "falling"], default="rising",
                        help="request edge that starts the count: rising for pgood, falling for a bypass "
                             "release, default: %(default)s")

    calibrate_offset = bench("calibrate_offset", "cal_cycles_pgood, the clk rising edges after pgood rises up to "
                                                 "done rising (columns time, clk, pgood, done)")
    calibrate_offset.add_argument("--file", default="calibration.dat", help="default: %(default)s")
    calibrate_offset.add_argument("--vdd", type=float, default=1.2,
                                  help="supply, logic thresholds are at vdd/2, default: %(default)s")

    startup = bench("startup", "settle_us, the last time the output common mode is more than the tolerance "
                               "from vcm after the start, and the same without the preset for information "
                               "(columns time, outp, outn, vcm)")
    startup.add_argument("--file", default="startup.dat", help="run with the preset, default: %(default)s")
    startup.add_argument("--nopreset-file", default="startup_nopreset.dat",
                         help="run without the preset, default: %(default)s")
    startup.add_argument("--start", type=float, default=10e-6,
                         help="end of the supply ramp, default: %(default)s")
    startup.add_argument("--tolerance", type=float, default=0.02,
                         help="band around vcm, default: %(default)s")
    return parser


POSTS = {
    "op": post_op,
    "gain": post_gain,
    "stability": post_stability,
    "swing": post_swing,
    "system": post_system,
    "calibrate_offset": post_calibrate_offset,
    "startup": post_startup,
}


def signoff_folder():
    name = os.environ.get("SIGNOFF_DIR")
    if not name:
        raise Failure("SIGNOFF_DIR is not set")
    folder = Path(name)
    if not folder.is_dir():
        raise Failure(f"SIGNOFF_DIR={name} is not a folder")
    return folder


def format_line(line):
    if isinstance(line, str):
        return line
    name, value = line
    if isinstance(value, int):
        return f"{name} = {value}"
    return f"{name} = {value:.6g}"


def main(argv=None):
    bench = "post"
    try:
        options = build_parser().parse_args(argv)
        bench = f"post {options.bench}"
        lines = POSTS[options.bench](signoff_folder(), options)
    except (Failure, ValueError, OSError) as error:
        message = " ".join(str(error).split())
        print(f"{bench}: {message}", file=sys.stderr)
        return 1
    for line in lines:
        print(format_line(line))
    return 0


if __name__ == "__main__":
    sys.exit(main())
