import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from puktrim.deck import ERROR, inline

CORNERS_DOC = ROOT / "doc/corners.rst"


class Failure(Exception):
    pass


def write_section(begin, end, text):
    document = CORNERS_DOC.read_text()
    if document.count(begin) != 1 or document.count(end) != 1:
        raise Failure(f"{CORNERS_DOC} needs one '{begin}' and one '{end}'")
    head, _, rest = document.partition(begin)
    _, _, tail = rest.partition(end)
    CORNERS_DOC.write_text(head + text + tail)
