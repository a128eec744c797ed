#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

from runs import read_run

DRAW_FIGURES = ["offset_before_mv", "offset_after_mv", "final_code"]
OFFSET_FIGURES = ["offset_after_mv", "final_code", "cal_cycles_pgood"]


def draw_lines(folder, corner, seed, samples):
    lines, failed = [f"system bench at {corner}, mismatch seed {seed}:"], False
    for index in range(1, samples + 1):
        sample = seed * 10000 + index
        figures, error = read_run(folder / "spec/system" / f"{corner}_sample_{sample}", DRAW_FIGURES)
        if error:
            lines.append(f"  draw {sample}: no result, {error}")
            failed = True
        else:
            lines.append(f"  draw {sample}: offset {figures['offset_before_mv']:.3f} mV before calibration, "
                         f"{figures['offset_after_mv']:.3f} mV after (code {round(figures['final_code'])})")
    return lines, failed


def offset_lines(folder, corner, offset):
    lines = [f"calibrate_offset bench at {corner}, nominal draw:"]
    runs = sorted((folder / "spec/calibrate_offset").glob(f"{corner}_vos_{offset:g}"))
    if len(runs) != 1:
        return lines + [f"  {len(runs)} run folders for vos={offset:g} under {folder}"], True
    figures, error = read_run(runs[0], OFFSET_FIGURES)
    if error:
        return lines + [f"  bench offset {1000 * offset:+.3f} mV: no result, {error}"], True
    return lines + [f"  bench offset {1000 * offset:+.3f} mV before calibration, {figures['offset_after_mv']:.3f} mV "
                    f"after (code {round(figures['final_code'])}, {figures['cal_cycles_pgood']:.0f} cycles "
                    f"from pgood)"], False


def main():
    parser = argparse.ArgumentParser(description="offsets before and after calibration from the make sim runs")
    parser.add_argument("folder", type=Path, help="output folder of the system run")
    parser.add_argument("--offset-folder", type=Path, required=True, help="output folder of the calibrate_offset run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--offset", type=float, required=True, help="bench offset in volts")
    options = parser.parse_args()

    draws, draws_failed = draw_lines(options.folder, options.corner, options.seed, options.samples)
    offset, offset_failed = offset_lines(options.offset_folder, options.corner, options.offset)
    print("\n".join(draws + offset))
    return 1 if draws_failed or offset_failed else 0


if __name__ == "__main__":
    sys.exit(main())
