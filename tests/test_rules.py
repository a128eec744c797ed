import math
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import pytest

from layout import rules

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
M1_DOT = (-20.0, -20.0, -19.8, -19.8)  # a narrow Metal1 shape, so every layout has Metal1


def draw(shapes, name="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    if rules.METALS["Metal1"] not in shapes:
        shapes = {rules.METALS["Metal1"]: [M1_DOT], **shapes}
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    return layout, cell


def measure(shapes):
    return rules.measure_cell(*draw(shapes))


def figure_lines(results):
    lines = rules.figures(results)
    return dict(line.split(" = ") for line in lines if " = " in line)


@pytest.fixture
def gds_folder():
    build = ROOT / "build"
    build.mkdir(exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="test-rules-", dir=build) as folder:
        yield Path(folder)


def write_gds(folder, shapes, name):
    layout, _ = draw(shapes, name)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def run_script(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                          capture_output=True, text=True, cwd=ROOT)


# LU.B
TIE = (0.0, 0.0, 1.0, 1.0)


def tie_shapes(nplus, ties=(TIE,), **extra):
    shapes = {rules.ACTIV: [*nplus, *ties], rules.PSD: list(ties)}
    for key, boxes in extra.items():
        shapes[getattr(rules, key.upper())] = boxes
    return shapes


@pytest.mark.parametrize("gap, violations", [(19.9, 0), (20.1, 1)])
def test_tie_distance_along_an_axis(gap, violations):
    tie = measure(tie_shapes([(gap, 0.0, gap + 1.0, 1.0)])).tie
    assert tie.worst_um == pytest.approx(gap, abs=0.002)
    assert tie.violations == violations


@pytest.mark.parametrize("distance, violations", [(19.9, 0), (20.1, 1)])
def test_tie_distance_on_a_diagonal(distance, violations):
    offset = 1.0 + distance / math.sqrt(2)
    tie = measure(tie_shapes([(offset - 1.0, offset - 1.0, offset, offset)])).tie
    assert tie.worst_um == pytest.approx(distance, abs=0.003)
    assert tie.violations == violations


def test_every_part_of_a_strip_is_judged():
    tie = measure(tie_shapes([(2.0, 0.0, 25.0, 1.0)])).tie
    assert tie.worst_um == pytest.approx(24.0, abs=0.002)
    assert tie.violations == 1


@pytest.mark.parametrize("left, right", [(5.0, 15.0), (15.0, 5.0)])
def test_worst_tie_distance_of_two_shapes(left, right):
    nplus = [(-left, 0.0, -left + 1.0, 1.0), (right, 0.0, right + 1.0, 1.0)]
    tie = measure(tie_shapes(nplus)).tie
    assert tie.worst_um == pytest.approx(15.0, abs=0.002)
    assert tie.violations == 0
    assert tie.shapes == 2


def test_ring_tie_reaches_its_centre():
    ring = [(0.0, 0.0, 40.0, 2.0), (0.0, 38.0, 40.0, 40.0), (0.0, 2.0, 2.0, 38.0), (38.0, 2.0, 40.0, 38.0)]
    tie = measure(tie_shapes([(19.0, 19.0, 21.0, 21.0)], ties=ring)).tie
    assert tie.worst_um == pytest.approx(18.0, abs=0.002)
    assert tie.violations == 0


def test_nwell_shapes_are_neither_judged_nor_ties():
    well_pplus = (30.0, 0.0, 31.0, 1.0)
    shapes = tie_shapes([(10.0, 0.0, 11.0, 1.0), (60.0, 0.0, 61.0, 1.0)], ties=[TIE, well_pplus],
                        nwell=[(28.0, -2.0, 70.0, 3.0)])
    tie = measure(shapes).tie
    assert tie.worst_um == pytest.approx(10.0, abs=0.002)
    assert tie.shapes == 1


def test_pplus_under_pwell_block_is_no_tie():
    shapes = tie_shapes([(10.0, 0.0, 11.0, 1.0)], ties=[TIE, (9.0, 5.0, 10.0, 6.0)],
                        pwell_block=[(8.0, 4.0, 11.0, 7.0)])
    assert measure(shapes).tie.worst_um == pytest.approx(10.0, abs=0.002)


def test_nsd_block_active_is_not_nplus():
    shapes = tie_shapes([(30.0, 0.0, 31.0, 1.0)], nsd_block=[(29.0, -1.0, 32.0, 2.0)])
    assert measure(shapes).tie is None


def test_no_pplus_at_all_fails():
    with pytest.raises(rules.RuleError, match="no substrate tie"):
        measure({rules.ACTIV: [(5.0, 0.0, 6.0, 1.0)]})


def test_pplus_only_in_nwell_fails():
    shapes = tie_shapes([(5.0, 0.0, 6.0, 1.0)], nwell=[(-1.0, -1.0, 2.0, 2.0)])
    with pytest.raises(rules.RuleError, match="no substrate tie"):
        measure(shapes)


def test_no_active_leaves_lu_b_unjudged():
    result = measure({})
    assert result.tie is None
    lines = rules.figures([result])
    assert not any(line.startswith("lu_b_") for line in lines)
    assert any("LU.b" in line and " = " not in line for line in lines)


@pytest.mark.parametrize("first, second", [(12.0, 5.0), (5.0, 12.0)])
def test_worst_tie_distance_over_cells(first, second):
    results = [measure(tie_shapes([(gap, 0.0, gap + 1.0, 1.0)])) for gap in (first, second)]
    figures = figure_lines(results)
    assert float(figures["lu_b_worst_um"]) == pytest.approx(12.0, abs=0.002)
    assert figures["lu_b_violations"] == "0"


# WIDE-METAL SPACE
NEIGHBOUR_WIDTH = {"TopMetal2": 2.0}


def space_shapes(layer, width, run, space, length=None):
    length = length or 2 * run + 5.0
    neighbour = NEIGHBOUR_WIDTH.get(layer, 0.2)
    bottom = width + space
    return {rules.METALS[layer]: [(0.0, 0.0, length, width), (2.0, bottom, 2.0 + run, bottom + neighbour)]}


M1_CASES = [
    (0.31, 1.01, 0.21, 1),
    (0.31, 1.01, 0.23, 0),
    (0.30, 1.01, 0.21, 0),
    (0.29, 1.01, 0.21, 0),
    (0.31, 0.99, 0.21, 0),
    (10.1, 10.1, 0.59, 1),
    (10.1, 10.1, 0.61, 0),
    (9.9, 10.1, 0.59, 0),
    (10.1, 9.9, 0.59, 0),
]
MN_CASES = [
    (0.40, 1.01, 0.23, 1),
    (0.40, 1.01, 0.25, 0),
    (0.39, 1.01, 0.23, 0),
    (0.38, 1.01, 0.23, 0),
    (0.40, 0.99, 0.23, 0),
    (10.1, 10.1, 0.59, 1),
    (10.1, 10.1, 0.61, 0),
    (9.9, 10.1, 0.59, 0),
    (10.1, 9.9, 0.59, 0),
]
TM2_CASES = [
    (5.1, 50.1, 4.9, 1),
    (5.1, 50.1, 5.1, 0),
    (4.9, 50.1, 4.9, 0),
    (5.1, 49.9, 4.9, 0),
]
SPACE_CASES = (
    [("Metal1", *case) for case in M1_CASES]
    + [(f"Metal{n}", *case) for n in range(2, 6) for case in MN_CASES]
    + [("TopMetal2", *case) for case in TM2_CASES]
)


@pytest.mark.parametrize("layer, width, run, space, violations", SPACE_CASES)
def test_wide_space_thresholds(layer, width, run, space, violations):
    result = measure(space_shapes(layer, width, run, space))
    assert result.space_violations == violations
    if violations:
        figures = figure_lines([result])
        assert float(figures["wide_space_worst_um"]) == pytest.approx(space, abs=0.001)
        assert float(figures["wide_space_worst_margin_um"]) < 0


def test_space_equal_to_the_rule_passes():
    result = measure(space_shapes("Metal2", 0.40, 1.01, 0.24))
    assert result.space_violations == 0
    assert float(figure_lines([result])["wide_space_worst_margin_um"]) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("above, below", [(0.30, 0.26), (0.26, 0.30)])
def test_worst_space_of_two_neighbours(above, below):
    metal = [(0.0, 0.0, 10.0, 1.0), (1.0, 1.0 + above, 4.0, 1.2 + above), (1.0, -below - 0.2, 4.0, -below)]
    figures = figure_lines([measure({rules.METALS["Metal2"]: metal})])
    assert float(figures["wide_space_worst_um"]) == pytest.approx(0.26, abs=0.001)
    assert float(figures["wide_space_needed_um"]) == pytest.approx(0.24)
    assert float(figures["wide_space_worst_margin_um"]) == pytest.approx(0.02, abs=0.001)
    assert figures["wide_space_violations"] == "0"


@pytest.mark.parametrize("m1_space, m3_space, worst", [(0.25, 0.26, 0.26), (0.23, 0.26, 0.23)])
def test_worst_margin_across_layers(m1_space, m3_space, worst):
    shapes = space_shapes("Metal1", 1.0, 2.0, m1_space)
    shapes.update(space_shapes("Metal3", 1.0, 2.0, m3_space))
    figures = figure_lines([measure(shapes)])
    assert float(figures["wide_space_worst_um"]) == pytest.approx(worst, abs=0.001)
    assert float(figures["wide_space_worst_margin_um"]) == pytest.approx(0.01 if worst == 0.23 else 0.02, abs=0.001)


def test_very_wide_line_needs_its_own_space():
    result = measure(space_shapes("Metal4", 12.0, 12.0, 0.5))
    figures = figure_lines([result])
    assert result.space_violations == 1
    assert float(figures["wide_space_needed_um"]) == pytest.approx(0.6)
    assert float(figures["wide_space_worst_margin_um"]) == pytest.approx(-0.1, abs=0.001)


def test_notch_beside_a_wide_line_counts():
    arm = [(0.0, 0.0, 6.0, 1.0), (5.8, 1.0, 6.0, 1.41), (2.0, 1.21, 5.8, 1.41)]
    assert measure({rules.METALS["Metal1"]: arm}).space_violations == 1


def test_topmetal2_under_inductor_is_not_wide():
    shapes = space_shapes("TopMetal2", 5.1, 50.1, 4.9)
    shapes[rules.IND] = [(-1.0, -1.0, 200.0, 20.0)]
    assert measure(shapes).space_violations == 0


def test_missing_metal1_fails():
    with pytest.raises(rules.RuleError, match="no Metal1"):
        measure({rules.METALS["Metal1"]: [], rules.METALS["Metal2"]: [(0.0, 0.0, 1.0, 1.0)]})


def test_unused_layers_are_reported_not_judged():
    result = measure(space_shapes("Metal1", 0.31, 1.01, 0.23))
    assert result.unused == ["Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]
    lines = rules.describe(result)
    assert "top: TopMetal2 not used" in lines
    assert not any(" = " in line for line in lines)


def test_isolated_wide_line_has_no_worst_space():
    figures = rules.figures([measure({rules.METALS["Metal1"]: [(0.0, 0.0, 5.0, 1.0)]})])
    assert "wide_space_violations = 0" in figures
    assert not any(line.startswith("wide_space_worst") for line in figures)


# COMMAND LINE
def test_script_prints_figures(gds_folder):
    ota = write_gds(gds_folder, tie_shapes([(12.0, 0.0, 13.0, 1.0)]), "first")
    amp = write_gds(gds_folder, {**tie_shapes([(5.0, 0.0, 6.0, 1.0)]), **space_shapes("Metal2", 0.4, 2.0, 0.3)}, "second")
    run = run_script(ota, amp)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line)
    assert float(figures["lu_b_worst_um"]) == pytest.approx(12.0, abs=0.002)
    assert figures["lu_b_violations"] == "0"
    assert figures["wide_space_violations"] == "0"
    assert float(figures["wide_space_worst_margin_um"]) == pytest.approx(0.06, abs=0.001)


def test_script_fails_on_a_missing_file(gds_folder):
    present = write_gds(gds_folder, tie_shapes([(5.0, 0.0, 6.0, 1.0)]), "present")
    run = run_script(present, gds_folder / "absent.gds")
    assert run.returncode != 0
    assert "no such file" in run.stderr
    assert " = " not in run.stdout


def test_script_fails_on_an_unreadable_file(gds_folder):
    text = gds_folder / "text.gds"
    text.write_text("not a stream file\n")
    run = run_script(text)
    assert run.returncode != 0
    assert "can't be read" in run.stderr


def test_script_fails_without_a_tie(gds_folder):
    path = write_gds(gds_folder, {rules.ACTIV: [(5.0, 0.0, 6.0, 1.0)]}, "untied")
    run = run_script(path)
    assert run.returncode != 0
    assert "no substrate tie" in run.stderr


@pytest.mark.parametrize("gap, code", [(19.9, 0), (20.1, 3)])
def test_check_fails_on_a_broken_rule(gds_folder, gap, code):
    path = write_gds(gds_folder, tie_shapes([(gap, 0.0, gap + 1.0, 1.0)]), "checked")
    run = subprocess.run([sys.executable, str(SCRIPT), "--check", str(path)],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == code
    assert "lu_b_violations" in run.stdout
