import math
import re
import statistics

import numpy as np

from corners_doc import CORNERS_DOC, ERROR, Failure

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_run(folder, names):
    """Figures of one signoff run folder, or None and the reason it gave none."""
    run_log = folder / "run.log"
    if not run_log.is_file():
        return None, f"no run.log in {folder}"
    text = run_log.read_text(errors="replace")

    # A deck that stopped still prints its figures from stale measures, so any error voids the run.
    if error := ERROR.search(text):
        line = text[error.start():].splitlines()[0].strip()
        return None, f"ngspice: {line}"

    post_log = folder / "post.log"
    if (folder / "post.log.cmd").is_file() or post_log.is_file():
        if not post_log.is_file():
            return None, "post did not run"
        text += "\n" + post_log.read_text(errors="replace")

    figures, garbled = {}, []
    for line in text.splitlines():
        if match := VALUE.match(line):
            try:
                value = float(match[2])
            except ValueError:
                value = math.nan
            if math.isfinite(value):
                figures[match[1]] = value
            else:
                garbled.append(match[1])
    missing = [name for name in names if name not in figures]
    if missing:
        unread = [name for name in missing if name in garbled]
        reason = "unreadable: " + ", ".join(unread) if unread else "not printed: " + ", ".join(missing)
        return None, reason
    return {name: figures[name] for name in names}, None


def mismatch_draws(folder, corner, samples, seed, summary):
    """Offsets before and after calibration of the draws that ran, and the samples that stopped."""
    draws, stopped = [], []
    for index in range(1, samples + 1):
        sample = seed * 10000 + index
        figures, error = read_run(folder / "spec" / "system" / f"{corner}_sample_{sample}",
                                  ["offset_before_mv", "offset_after_mv"])
        if error and error.startswith("no run.log"):
            raise Failure(f"{error}, run make mismatch to draw this plot")
        if error:
            stopped.append(sample)
        else:
            draws.append((figures["offset_before_mv"], figures["offset_after_mv"]))

    # The table leaves a stopped run out, so the draws that ran must give back its least, mean and greatest.
    for column, name in enumerate(("offset_before_mv", "offset_after_mv")):
        if not draws:
            if (corner, name) in summary:
                raise Failure(f"{folder} has no finished draw at {corner}, but the table in {CORNERS_DOC} has figures")
            continue
        if (corner, name) not in summary:
            raise Failure(f"{CORNERS_DOC}: the mismatch table has no {name} at {corner}")
        values = [draw[column] for draw in draws]
        found = [min(values), statistics.fmean(values), max(values)]
        if not np.allclose(found, summary[corner, name], rtol=1e-3, atol=0):
            raise Failure(f"{folder} does not match the table in {CORNERS_DOC} for {name} at {corner}, "
                          "run make mismatch")
    return np.array(draws).reshape(-1, 2), stopped
