import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db


class RuleError(Exception):
    pass


# KIT LAYERS
# Numbers from sg13g2.lyp. N+ and tie follow the DRC deck's derivations:
# N+ is Activ outside pSD and nSD.block, p+ is Activ inside pSD, and the
# p-well is everything outside NWell and PWell.block.
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
REQUIRED_METALS = ("Metal1",)


# RULES
TIE_REACH_UM = 20.0  # LU.b
CIRCLE_VERTICES = 256


@dataclass(frozen=True)
class WideRule:
    name: str
    width_um: float  # applies beside lines wider than this
    run_um: float  # and over parallel runs longer than this
    space_um: float


WIDE_RULES = {
    "Metal1": (WideRule("M1.e", 0.3, 1.0, 0.22), WideRule("M1.f", 10.0, 10.0, 0.6)),
    **{
        f"Metal{n}": (WideRule(f"M{n}.e", 0.39, 1.0, 0.24), WideRule(f"M{n}.f", 10.0, 10.0, 0.6))
        for n in range(2, 6)
    },
    "TopMetal2": (WideRule("TM2.bR", 5.0, 50.0, 5.0),),
}


# RESULTS
@dataclass
class TieResult:
    worst_um: float
    violations: int
    shapes: int
    farthest: tuple  # (x, y) in um, near the point farthest from a tie
    far_shapes: list  # boxes in um of the N+ shapes beyond reach


@dataclass
class SpaceResult:
    layer: str
    rule: WideRule
    wide_lines: bool
    space_um: float | None  # smallest space beside a wide line, None with no neighbour
    markers: list  # (box in um, space in um) of each violation


@dataclass
class CellResult:
    path: Path
    cell: str
    tie: TieResult | None
    spaces: list = field(default_factory=list)
    unused: list = field(default_factory=list)

    @property
    def space_violations(self):
        return sum(len(result.markers) for result in self.spaces)


# LAYOUT ACCESS
def load(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: can't be read ({error})") from None
    tops = layout.top_cells()
    if len(tops) > 1:
        tops = [cell for cell in tops if cell.name == path.stem]
    if len(tops) != 1:
        raise RuleError(f"{path}: expected one top cell, or one named {path.stem}")
    return layout, tops[0]


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, um):
    return round(um / layout.dbu)


def box_um(layout, box):
    return tuple(round(value * layout.dbu, 3) for value in (box.left, box.bottom, box.right, box.top))


# LU.B
def grown(region, radius):
    # Vertices sit on the circle or inside it (truncated toward the centre), so
    # the reach is never overstated and a measured distance errs high, by
    # under 2 nm at 20 um.
    if radius <= 0:
        return region.dup()
    points = []
    for k in range(CIRCLE_VERTICES):
        angle = 2 * math.pi * k / CIRCLE_VERTICES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    circle = db.Polygon(points)

    # Sweep the circle along each edge, which is far faster than a Minkowski
    # sum of a whole region that has holes (a guard ring).
    result = region.dup()
    for edge in region.edges().each():
        result.insert(circle.minkowski_sum(edge, False))
    result.merge()
    return result


def measure_ties(layout, cell):
    activ = flat(layout, cell, ACTIV)
    if activ.is_empty():
        return None

    # p-well and its active areas
    digisub = flat(layout, cell, DIGISUB)
    digisub_edge = digisub - digisub.sized(-1)
    pwell = db.Region(cell.bbox()) - flat(layout, cell, PWELL_BLOCK) - flat(layout, cell, NWELL) - digisub_edge
    psd = flat(layout, cell, PSD)
    nplus = (activ - psd - flat(layout, cell, NSD_BLOCK)) & pwell
    ties = (activ & psd) & pwell
    if nplus.is_empty():
        return None
    if ties.is_empty():
        raise RuleError(f"{cell.name}: N+ active outside an n-well but no substrate tie (p+ active outside an n-well)")

    # shapes beyond reach
    reach = to_dbu(layout, TIE_REACH_UM)
    beyond = nplus - grown(ties, reach)
    far_shapes = nplus.interacting(beyond)

    # worst distance by bisection on the grown ties
    if beyond.is_empty():
        low, high = 0, reach
    else:
        extent = (nplus + ties).bbox()
        low, high = reach, reach + math.ceil(math.hypot(extent.width(), extent.height()))
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    farthest = (nplus - grown(ties, low)).bbox().center()

    return TieResult(
        worst_um=round(high * layout.dbu, 3),
        violations=far_shapes.count(),
        shapes=nplus.count(),
        farthest=(round(farthest.x * layout.dbu, 3), round(farthest.y * layout.dbu, 3)),
        far_shapes=[box_um(layout, polygon.bbox()) for polygon in far_shapes.each()],
    )


# WIDE-METAL SPACE
def separations(metal, wide, distance, run):
    return metal.separation_check(wide, distance, False, db.Region.Euclidian, None, run, None)


def measure_wide_space(layout, cell, layer, rule, metal):
    base = metal - flat(layout, cell, IND) if layer == "TopMetal2" else metal
    half = to_dbu(layout, rule.width_um / 2)
    wide = base.sized(-half).sized(half) & base
    if wide.is_empty():
        return SpaceResult(layer, rule, False, None, [])

    need = to_dbu(layout, rule.space_um)
    run = to_dbu(layout, rule.run_um) + 1
    markers = []
    for pair in separations(metal, wide, need, run).each():
        markers.append((box_um(layout, pair.bbox()), round(pair.distance() * layout.dbu, 3)))

    # smallest space, searched outward from the rule
    extent = cell.bbox()
    limit = math.hypot(extent.width(), extent.height())
    search = need + to_dbu(layout, 1.0)
    space = None
    while space is None and search <= 2 * limit:
        pairs = separations(metal, wide, search, run)
        if not pairs.is_empty():
            space = round(min(pair.distance() for pair in pairs.each()) * layout.dbu, 3)
        search *= 2
    return SpaceResult(layer, rule, True, space, markers)


# CELL
def measure_cell(layout, cell, path=Path("")):
    result = CellResult(Path(path), cell.name, measure_ties(layout, cell))
    for layer, number in METALS.items():
        metal = flat(layout, cell, number)
        if metal.is_empty():
            if layer in REQUIRED_METALS:
                raise RuleError(f"{cell.name}: no {layer} ({number[0]}/{number[1]}) at all")
            result.unused.append(layer)
            continue
        for rule in WIDE_RULES[layer]:
            result.spaces.append(measure_wide_space(layout, cell, layer, rule, metal))
    return result


def measure_file(path):
    layout, cell = load(path)
    return measure_cell(layout, cell, path)


# REPORT
def describe(result):
    lines = []
    name = result.cell
    tie = result.tie
    if tie is None:
        lines.append(f"{name}: no N+ active outside an n-well, LU.b has nothing to judge")
    else:
        lines.append(
            f"{name}: LU.b worst tie distance {tie.worst_um:.3f} um over {tie.shapes} N+ shapes, "
            f"farthest near ({tie.farthest[0]}, {tie.farthest[1]})")
        for box in tie.far_shapes:
            lines.append(f"{name}: LU.b N+ shape at {box} has parts beyond {TIE_REACH_UM:g} um of a tie")
    for space in result.spaces:
        rule = space.rule
        scope = f"{space.layer} wider than {rule.width_um:g} um, run above {rule.run_um:g} um"
        if not space.wide_lines:
            lines.append(f"{name}: {rule.name} no {space.layer} line wider than {rule.width_um:g} um")
        elif space.space_um is None:
            lines.append(f"{name}: {rule.name} nothing beside {scope}")
        else:
            lines.append(
                f"{name}: {rule.name} smallest space {space.space_um:.3f} um beside {scope}, "
                f"needs {rule.space_um:g} um, {len(space.markers)} below it")
        for box, distance in space.markers:
            lines.append(f"{name}: {rule.name} space {distance:.3f} um at {box}")
    for layer in result.unused:
        lines.append(f"{name}: {layer} not used")
    return lines


def figures(results):
    lines = []
    ties = [result.tie for result in results if result.tie is not None]
    if ties:
        lines.append(f"lu_b_worst_um = {max(tie.worst_um for tie in ties):.3f}")
        lines.append(f"lu_b_violations = {sum(tie.violations for tie in ties)}")
    else:
        lines.append("LU.b: no N+ active outside an n-well in any cell")

    lines.append(f"wide_space_violations = {sum(result.space_violations for result in results)}")
    measured = [space for result in results for space in result.spaces if space.space_um is not None]
    if measured:
        worst = min(measured, key=lambda space: space.space_um - space.rule.space_um)
        margin = worst.space_um - worst.rule.space_um
        lines.append(f"wide_space_worst_um = {worst.space_um:.3f}")
        lines.append(f"wide_space_needed_um = {worst.rule.space_um:.3f}")
        lines.append(f"wide_space_worst_margin_um = {margin:.3f}")
    else:
        lines.append("wide space: no line beside a wide line in any cell")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal space rules of IHP SG13G2 on GDS files.")
    parser.add_argument("gds", nargs="+", help="GDS files, each flattened from its top cell")
    parser.add_argument("--check", action="store_true", help="exit 3 when any shape breaks LU.b or a wide-space rule")
    options = parser.parse_args(argv)
    try:
        results = [measure_file(path) for path in options.gds]
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    for result in results:
        for line in describe(result):
            print(line)
    for line in figures(results):
        print(line)
    broken = sum(result.tie.violations for result in results if result.tie is not None)
    broken += sum(result.space_violations for result in results)
    if options.check and broken:
        print(f"rules: {broken} shapes break LU.b or a wide-space rule", file=sys.stderr)
        return 3
    return 0


if __name__ == "__main__":
    sys.exit(main())
