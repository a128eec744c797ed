import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from corners_doc import ROOT, Failure, write_section

CONFIG = ROOT / "signoff/puktrim.toml"
SCHEMATIC_CONFIG = ROOT / "build/puktrim_trim_schematic.toml"
TRIM_CELLS = ("puktrim_trim_dac", "puktrim_trim_ref")
BEGIN, END = ".. runtime begin", ".. runtime end"


def without_layouts(text, cells=TRIM_CELLS):
    """The configuration with the [[cell]] layout entries of the given cells removed."""
    for cell in cells:
        pattern = re.compile(r'\[\[cell\]\]\nname = "' + re.escape(cell) + r'"\n(?:(?!\[)[^\n]*\n)*')
        text, count = pattern.subn("", text)
        if count != 1:
            raise Failure(f"{CONFIG}: expected one [[cell]] entry for {cell}, found {count}")
    return text


def start(config, folder, options):
    command = ["signoff", "sim", str(config), "system", "--corner", options.corner, "--samples", str(options.samples),
               "--seed", str(options.seed), "--out", str(folder), "-j", str(options.jobs)]
    return subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def finish(process, began):
    """Wall and CPU seconds of a run, with its waited-for descendants."""
    output = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - began
    if process.returncode != 0 or "offset_after_mv" not in output:
        raise Failure(f"{' '.join(process.args)} failed:\n{output[-2000:]}")
    return wall, usage.ru_utime + usage.ru_stime


def ratio_text(options, extracted, schematic):
    runs = options.samples + 1
    return f"""{BEGIN}

Run time of ``system``
----------------------

``make runtime`` ran ``system`` at {options.corner} (nominal and {options.samples} draws of seed
{options.seed}, {options.jobs} at a time) twice, started together: once as every bench runs it, with
the trim DAC and its reference extracted, and once with those two cells from their schematics.
The other drawn cells are extracted in both.

============================  ================  =================
Trim cells                    CPU seconds       Wall seconds
============================  ================  =================
extracted                     {extracted[1]:.0f}               {extracted[0]:.0f}
schematic                     {schematic[1]:.0f}               {schematic[0]:.0f}
extracted / schematic         {extracted[1] / schematic[1]:.2f}              {extracted[0] / schematic[0]:.2f}
============================  ================  =================

The CPU ratio is the one to compare, because both sets of {runs} runs shared the machine.

{END}"""


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=2)
    parser.add_argument("--seed", type=int, default=4)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    options = parser.parse_args(argv)
    try:
        SCHEMATIC_CONFIG.parent.mkdir(parents=True, exist_ok=True)
        SCHEMATIC_CONFIG.write_text(without_layouts(CONFIG.read_text()))
        began = time.monotonic()
        extracted = start(CONFIG, ROOT / "build/signoff/runtime_extracted", options)
        schematic = start(SCHEMATIC_CONFIG, ROOT / "build/signoff/runtime_schematic", options)
        extracted, schematic = finish(extracted, began), finish(schematic, began)
        text = ratio_text(options, extracted, schematic)
        write_section(BEGIN, END, text)
    except (Failure, OSError) as error:
        print(f"runtime: {error}", file=sys.stderr)
        return 1
    print(f"system at {options.corner}: trim extracted {extracted[1]:.0f} CPU-s, schematic {schematic[1]:.0f} CPU-s, "
          f"ratio {extracted[1] / schematic[1]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
