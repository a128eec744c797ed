import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from corners_doc import Failure
from runtime import without_layouts

CONFIG = """[[cell]]
name = "puktrim_ota"
layout = "build/gds/puktrim_ota.gds"
parasitics = "c"

[[cell]]
name = "puktrim_trim_dac"
layout = "build/gds/puktrim_trim_dac.gds"
parasitics = "c"

[[cell]]
name = "puktrim_trim_ref"
layout = "build/gds/puktrim_trim_ref.gds"
parasitics = "c"

[spice]
options = "method=gear"
"""


def test_trim_layouts_leave_and_others_stay():
    text = without_layouts(CONFIG)
    assert "puktrim_trim_dac" not in text and "puktrim_trim_ref" not in text
    assert 'name = "puktrim_ota"' in text and "build/gds/puktrim_ota.gds" in text
    assert '[spice]\noptions = "method=gear"' in text


def test_one_cell_only():
    text = without_layouts(CONFIG, cells=("puktrim_trim_ref",))
    assert "puktrim_trim_dac.gds" in text and "puktrim_trim_ref" not in text


def test_missing_entry_fails():
    with pytest.raises(Failure):
        without_layouts(CONFIG.replace('name = "puktrim_trim_ref"', 'name = "puktrim_other"'))
