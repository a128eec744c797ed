import argparse
import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")


class FigureError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: report missing")
    return path.read_text()


def read_metrics(path, keys):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FigureError(f"{path}: {error}") from None
    if not isinstance(metrics, dict):
        raise FigureError(f"{path}: not a table of metrics")
    values = {}
    for key in keys:
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise FigureError(f"{path}: no number under {key}")
        values[key] = value
    return values


def route_violations(drc_report, route_metrics):
    # The DRC report must agree with the router's own count
    text = read_text(drc_report)
    listed = sum(1 for line in text.splitlines() if line.startswith("violation type:"))
    counted = read_metrics(route_metrics, ["detailedroute__route__drc_errors"])
    counted = counted["detailedroute__route__drc_errors"]
    if counted != listed:
        raise FigureError(f"{drc_report}: {listed} violations listed, the router counted {counted}")
    return listed


def corner_slacks(path, corners=CORNERS):
    # Lines such as "slow setup 698.6935", in ns
    slacks = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"(\S+) (setup|hold) (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)", line.strip())
        if not match:
            raise FigureError(f"{path}:{number}: unreadable line: {line.strip()}")
        corner, check, value = match.groups()
        if (corner, check) in slacks:
            raise FigureError(f"{path}:{number}: {corner} {check} given twice")
        # An unconstrained corner reads as a huge slack
        if abs(float(value)) >= 1e9:
            raise FigureError(f"{path}:{number}: no constrained path: {line.strip()}")
        slacks[corner, check] = float(value)
    for corner in corners:
        for check in ("setup", "hold"):
            if (corner, check) not in slacks:
                raise FigureError(f"{path}: no {check} slack at the {corner} corner")
    return slacks


def worst(slacks, check):
    return min(value for (corner, kind), value in slacks.items() if kind == check)


def corner_power(path, corners=CORNERS):
    # Path reports above the power tables name corners too
    lines = read_text(path).splitlines()
    starts = [number for number, line in enumerate(lines) if line.endswith(" report_power")]
    if not starts:
        raise FigureError(f"{path}: no report_power section")
    power = {}
    corner = None
    for line in lines[starts[-1]:]:
        heading = re.match(r"Corner: (\S+)", line)
        if heading:
            corner = heading.group(1)
        elif corner and line.startswith("Total"):
            fields = line.split()
            try:
                power[corner] = float(fields[4])
            except (IndexError, ValueError):
                raise FigureError(f"{path}: unreadable power total at the {corner} corner: {line}") from None
            corner = None
    for name in corners:
        if name not in power:
            raise FigureError(f"{path}: no power total at the {name} corner")
    return power


def collect(work, design="puktrim_cal", platform="ihp-sg13g2", variant="base"):
    reports = Path(work) / "reports" / platform / design / variant
    logs = Path(work) / "logs" / platform / design / variant
    slacks = corner_slacks(reports / "6_corner_slack.rpt")
    power = corner_power(reports / "6_finish.rpt")
    power_corner = max(power, key=power.get)
    final = read_metrics(logs / "6_report.json", [
        "finish__design__instance__area__stdcell",
        "finish__design__instance__count__stdcell",
    ])
    return {
        "route_violations": route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json"),
        "setup_slack_ns": worst(slacks, "setup"),
        "hold_slack_ns": worst(slacks, "hold"),
        "area_um2": final["finish__design__instance__area__stdcell"],
        "power_uw": power[power_corner] * 1e6,
        "cells": int(final["finish__design__instance__count__stdcell"]),
    }, power_corner


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("work", help="the flow's WORK_HOME")
    args = parser.parse_args(argv)
    try:
        figures, power_corner = collect(args.work)
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {figures['route_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"area_um2 = {figures['area_um2']:.2f}")
    print(f"power_uw = {figures['power_uw']:.3f}")
    print(f"cells = {figures['cells']}")
    print(f"power is the {power_corner} corner's, the higher of the two")
    return 0


if __name__ == "__main__":
    sys.exit(main())
