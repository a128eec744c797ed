import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS_DOC = ROOT / "doc/corners.rst"

# An ngspice log line that voids a run, whatever the deck printed after it.
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|Unable to open input file|Message: .*(failed to|cannot open|mismatched)",
                   re.M)


class Failure(Exception):
    pass


def write_section(begin, end, text):
    document = CORNERS_DOC.read_text()
    if document.count(begin) != 1 or document.count(end) != 1:
        raise Failure(f"{CORNERS_DOC} needs one '{begin}' and one '{end}'")
    head, _, rest = document.partition(begin)
    _, _, tail = rest.partition(end)
    CORNERS_DOC.write_text(head + text + tail)
