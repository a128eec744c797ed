import re
from pathlib import Path

import klayout.db as db

ROOT = Path.cwd()
GDS_DIR = ROOT / "build" / "gds"

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
NWELL = (31, 0)

# RULES AND PITCHES (nm)
CONTACT = 160
VIA = 190
STUB = 260                  # Metal1 down to a track or up from a gate
TRACK = 300                 # Metal2 tracks, Metal3 straps
PITCH = 600
UNIT_GAP = 400              # active to active between units
SD_FIRST = 600              # first source/drain track centre below the active
GATE_CONTACT = 300          # poly contact bottom above the active
GATE_FIRST = 1000           # first gate track centre above the active
TIE = 1000                  # tap active width
TIE_METAL = (80, 920)       # Metal1 across a tap, as the PCell draws it
TIE_GAP = 400               # tap Metal1 to the nearest band
WELL_GAP = 1200             # substrate tap to well tap, across the well edge
WELL_MARGIN = 600           # NWell beyond the PMOS lines
SIDE_MARGIN = 1500          # ring to the widest line
CHANNEL_GAP = 800           # widest line to the first strap
GRID = 5
FINGER_MAX = 10000          # the PCell's widest finger

RAIL = {"nmos": "vss", "pmos": "vdd"}


# PLACEMENT PLAN
# Rows run bottom to top. A pair or centroid row is one line of its pattern
# with a dummy at each end; the other rows are split into the given number of
# lines. In a centroid pattern the letters A, B, C name the instances in order.
PLANS = {
    "puktrim_ota": [
        ("centroid", ["XM9", "XM10", "XM0"], "CCCABCCC"),
        ("simple", ["XM7", "XM0C", "XM8"], 2),
        ("pair", ["XM1", "XM2"], "ABBAABBA"),
        ("interdigitated", ["XM3", "XM4"], 2),
        ("simple", ["XM5", "XM6"], 1),
    ],
    "puktrim_cmfb_amp": [
        ("simple", ["XMET", "XMQF"], 2),
        ("simple", ["XMQFC"], 1),
        ("pair", ["XME1", "XME2"], "ABBAABBA"),
        ("centroid", ["XMQ3", "XMQ4", "XMQ5"], "CCCBAACBBACCC"),
        ("simple", ["XMQ5C"], 1),
    ],
}

# Pairs whose centroid offset is printed
MATCHED = {
    "puktrim_ota": [("XM1", "XM2"), ("XM9", "XM10")],
    "puktrim_cmfb_amp": [("XME1", "XME2"), ("XMQ3", "XMQ4")],
}


class LayoutError(Exception):
    pass


# NETLIST
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise LayoutError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def read_netlist(path, cell):
    lines = []
    for raw in path.read_text().splitlines():
        raw = raw.split(";")[0].split("$ ")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())

    ports, devices, inside = None, {}, False
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and tokens[1] == cell:
            ports, inside = tokens[2:], True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("xm"):
            nodes = [token for token in tokens[1:] if "=" not in token]
            params = dict(token.lower().split("=", 1) for token in tokens[1:] if "=" in token)
            drain, gate, source, bulk, model = nodes[:5]
            kind = "pmos" if "pmos" in model else "nmos"
            devices[tokens[0].upper()] = {
                "name": tokens[0], "kind": kind, "model": model,
                "d": drain, "g": gate, "s": source, "b": bulk,
                "w": number(params["w"]), "l": number(params["l"]),
                "m": int(number(params.get("m", "1"))), "ng": int(number(params.get("ng", "1"))),
            }
    if ports is None:
        raise LayoutError(f"{path}: no .subckt {cell}")
    return ports, devices


# UNITS
def nm(metres):
    return int(round(metres * 1e9))


def on_grid(value):
    return int(round(value / GRID)) * GRID


def unit_of(device, width_nm, nets):
    fingers = max(device["ng"], -(-width_nm // FINGER_MAX))
    finger = width_nm / fingers
    if finger < 150 or finger > FINGER_MAX:
        raise LayoutError(f"{device['name']}: finger width {finger / 1000:g} um is out of the kit's range")
    if finger < 300 and finger % 10:
        raise LayoutError(f"{device['name']}: a finger of {finger / 1000:g} um off the 10 nm grid draws no contacts")
    return {"kind": device["kind"], "w": width_nm, "l": nm(device["l"]), "ng": fingers, "nets": nets,
            "name": device["name"]}


def device_nets(device):
    return {"s": device["s"], "d": device["d"], "g": device["g"]}


def dummy_nets(kind):
    rail = RAIL[kind]
    return {"s": rail, "d": rail, "g": rail}


def spread(names, counts):
    keyed = []
    for order, name in enumerate(names):
        for index in range(counts[name]):
            keyed.append(((index + 0.5) / counts[name], order, name))
    return [name for _, _, name in sorted(keyed)]


def mirrored_sequence(names, counts):
    half = {name: counts[name] // 2 for name in names}
    middle = [name for name in names if counts[name] % 2]
    first = spread(names, half) if sum(half.values()) else []
    return first + middle + first[::-1]


def split(sequence, lines):
    size, extra = divmod(len(sequence), lines)
    result, start = [], 0
    for index in range(lines):
        stop = start + size + (1 if index < extra else 0)
        result.append(sequence[start:stop])
        start = stop
    return [line for line in result if line]


def row_lines(style, names, option, devices):
    for name in names:
        if name not in devices:
            raise LayoutError(f"instance {name} of the placement plan is missing from the netlist")

    if style == "pair":
        first, second = (devices[name] for name in names)
        if any(first[key] != second[key] for key in ("kind", "w", "l", "m", "ng")):
            raise LayoutError(f"{names[0]} and {names[1]} differ in size, so they cannot share one pattern")
        units = option.count("A")
        if units != option.count("B") or set(option) != {"A", "B"}:
            raise LayoutError(f"pattern {option} is not a balanced A/B pattern")
        total = nm(first["w"] * first["m"])
        width = on_grid(total / units)
        if abs(width * units - total) > 0.005 * total:
            raise LayoutError(f"{names[0]}: W*m={total / 1000:g} um does not split into {units} equal units")
        line = [unit_of(first, width, dummy_nets(first["kind"]))]
        line += [unit_of(first if letter == "A" else second, width,
                         device_nets(first if letter == "A" else second)) for letter in option]
        line.append(unit_of(first, width, dummy_nets(first["kind"])))
        line[0]["name"] = line[-1]["name"] = "dummy"
        return [line]

    if style == "centroid":
        letters = {chr(ord("A") + order): devices[name] for order, name in enumerate(names)}
        if set(option) != set(letters):
            raise LayoutError(f"pattern {option} does not use exactly the letters {''.join(letters)}")
        sizes = {tuple(device[key] for key in ("kind", "w", "l", "ng")) for device in letters.values()}
        fits = all(option.count(letter) == device["m"] for letter, device in letters.items())

        # A netlist that no longer fits the drawn pattern is still drawn, each unit size in a
        # mirrored line of its own, so that a changed size reaches the extracted figures.
        if len(sizes) > 1 or not fits:
            groups = {}
            for name in names:
                groups.setdefault(tuple(devices[name][key] for key in ("kind", "w", "l", "ng")), []).append(name)
            patterns = [[devices[name] for name in mirrored_sequence(group, {name: devices[name]["m"] for name in group})]
                        for group in groups.values()]
        else:
            patterns = [[letters[letter] for letter in option]]

        lines = []
        for pattern in patterns:
            first = pattern[0]
            width = nm(first["w"])
            line = [unit_of(first, width, dummy_nets(first["kind"]))]
            line += [unit_of(device, width, device_nets(device)) for device in pattern]
            line.append(unit_of(first, width, dummy_nets(first["kind"])))
            line[0]["name"] = line[-1]["name"] = "dummy"
            lines.append(line)
        return lines

    counts = {name: devices[name]["m"] for name in names}
    if style == "interdigitated":
        sequence = mirrored_sequence(names, counts)
    elif style == "simple":
        sequence = [name for name in names for _ in range(counts[name])]
    else:
        raise LayoutError(f"unknown row style {style}")
    return [[unit_of(devices[name], nm(devices[name]["w"]), device_nets(devices[name])) for name in line]
            for line in split(sequence, option)]


# DRAWING
class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.pcells = {}
        self.layers = {}

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, spec, x0, y0, x1, y1):
        self.top.shapes(self.layer(spec)).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise LayoutError(f"SG13_dev has no PCell {name}; run under klayout with KLAYOUT_PATH set to the kit")
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, x, y, rotation=0):
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, False, x, y)))

    def shapes_of(self, cell, spec):
        region = db.Region(cell.begin_shapes_rec(self.layer(spec)))
        return sorted((box for box in region.merged().each()), key=lambda polygon: polygon.bbox().left)

    def via1(self, x, y):
        self.box(VIA1, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)

    def via2(self, x, y):
        self.box(VIA2, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)


def transistor(drawing, unit):
    params = {"w": f"{unit['w'] / 1000:g}u", "l": f"{unit['l'] / 1000:g}u", "ng": str(unit["ng"])}
    cell = drawing.pcell(unit["kind"], params)
    active = db.Region(cell.begin_shapes_rec(drawing.layer(ACTIV))).merged().bbox()
    columns = [polygon.bbox() for polygon in drawing.shapes_of(cell, METAL1)]
    gates = [polygon.bbox() for polygon in drawing.shapes_of(cell, GATPOLY)]
    if len(columns) != unit["ng"] + 1 or len(gates) != unit["ng"]:
        raise LayoutError(f"{unit['name']}: the PCell drew {len(columns)} contact columns for {unit['ng']} gates")
    return cell, active, columns, gates


def tie(drawing, kind, x0, x1, y, metal=None):
    """A horizontal tap strip from x0 to x1 with its active bottom at y."""
    name = "ptap1" if kind == "nmos" else "ntap1"
    length = on_grid(x1 - x0)
    cell = drawing.pcell(name, {"w": f"{TIE / 1000:g}u", "l": f"{length / 1000:g}u"})
    drawing.place(cell, x0 + length, y, rotation=1)
    metal_left, metal_right = metal or (x0, x0 + length)
    drawing.box(METAL1, metal_left, y + TIE_METAL[0], metal_right, y + TIE_METAL[1])


# CELL
def draw_cell(name):
    ports, devices = read_netlist(ROOT / "cells" / f"{name}.spice", name)
    plan = PLANS[name]
    planned = {instance for _, names, _ in plan for instance in names}
    unplanned = sorted(set(devices) - planned)
    if unplanned:
        raise LayoutError(f"{name}: instances {', '.join(unplanned)} have no place in the plan")
    for device in devices.values():
        if device["b"] != RAIL[device["kind"]]:
            raise LayoutError(f"{device['name']}: bulk {device['b']} is not {RAIL[device['kind']]}")

    drawing = Drawing(name)

    # lines, bottom to top
    lines = []
    for style, names, option in plan:
        for line in row_lines(style, names, option, devices):
            lines.append(line)

    # unit geometry and line widths
    for line in lines:
        x = 0
        for unit in line:
            cell, active, columns, gates = transistor(drawing, unit)
            unit.update(cell=cell, active=active, columns=columns, gates=gates, x=x)
            x += active.width() + UNIT_GAP
        line_width = x - UNIT_GAP
        for unit in line:
            unit["line_width"] = line_width
    widest = max(line[0]["line_width"] for line in lines)
    left = 0
    centre = left + widest // 2

    # vertical stacking
    if lines[0][0]["kind"] != "nmos":
        raise LayoutError(f"{name}: the bottom row must be NMOS, beside the substrate ring")
    y = 0
    centres = {}
    tracks = []
    ties = []
    wells = []
    previous = None
    for line in lines:
        kind = line[0]["kind"]
        height = max(unit["active"].height() for unit in line)
        source_nets = sorted({unit["nets"][key] for unit in line for key in ("s", "d")})
        gate_nets = sorted({unit["nets"]["g"] for unit in line})
        if previous is not None:
            ties.append((previous, y))
            y += TIE
            if previous != kind:
                y += WELL_GAP
                ties.append((kind, y))
                y += TIE
            y += TIE_GAP - (TIE - TIE_METAL[1])
        bottom = y
        base = bottom + len(source_nets) * PITCH + TRACK // 2
        line_left = on_grid(centre - line[0]["line_width"] // 2)
        line_right = line_left + line[0]["line_width"]

        sd_track = {net: base - SD_FIRST - PITCH * order for order, net in enumerate(source_nets)}
        gate_track = {net: base + height + GATE_FIRST + PITCH * order for order, net in enumerate(gate_nets)}
        for net, track_y in list(sd_track.items()) + list(gate_track.items()):
            tracks.append({"net": net, "y": track_y, "x0": line_left - TRACK, "x1": line_right + TRACK})

        if kind == "pmos":
            drawing.box(PSD, line_left - 180, base - 300, line_right + 180, base + height + 300)
        for unit in line:
            x = line_left + unit["x"] - unit["active"].left
            drawing.place(unit["cell"], x, base - unit["active"].bottom)
            wire_unit(drawing, unit, x, base - unit["active"].bottom, sd_track, gate_track)
            middle = unit["active"].center()
            centres.setdefault(unit["name"], []).append((x + middle.x, base - unit["active"].bottom + middle.y))

        y = gate_track[gate_nets[-1]] + TRACK // 2 + TIE_GAP - TIE_METAL[0]
        if kind == "pmos":
            wells.append((line_left, line_right))
        previous = kind
    if previous == "pmos":
        ties.append(("pmos", y))
        y += TIE + WELL_GAP
    top = y

    # straps in the channel at the right
    straps = {}
    track_count = {}
    for track in tracks:
        track_count[track["net"]] = track_count.get(track["net"], 0) + 1
    strap_nets = [net for net in ports if net in ("vdd", "vss")]
    strap_nets += [net for net in ports if net not in strap_nets]
    strap_nets += sorted(net for net, count in track_count.items() if count > 1 and net not in strap_nets)
    channel = left + widest + CHANNEL_GAP
    for order, net in enumerate(strap_nets):
        straps[net] = {"x": channel + TRACK // 2 + PITCH * order, "points": []}
    for track in tracks:
        strap = straps.get(track["net"])
        if strap:
            track["x1"] = max(track["x1"], strap["x"] + TRACK // 2 + 100)
            drawing.via2(strap["x"], track["y"])
            strap["points"].append(track["y"])
        drawing.box(METAL2, track["x0"], track["y"] - TRACK // 2, track["x1"], track["y"] + TRACK // 2)
    inner_right = channel + PITCH * len(strap_nets) + SIDE_MARGIN

    # wells and taps
    inner_left = left - SIDE_MARGIN
    if wells:
        well_left = min(well[0] for well in wells) - WELL_MARGIN
        well_right = max(well[1] for well in wells) + WELL_MARGIN
        well_ties = [tie_y for kind, tie_y in ties if kind == "pmos"]
        drawing.box(NWELL, well_left, min(well_ties) - WELL_MARGIN + 300, well_right,
                    max(well_ties) + TIE + WELL_MARGIN - 300)
    for kind, tie_y in ties:
        if kind == "nmos":
            # The strip's contacts would sit too close to the ring's, so its
            # active stops short of the ring, and Metal1 and pSD bridge the gap.
            tie(drawing, "nmos", inner_left + TRACK, inner_right - TRACK, tie_y,
                metal=(inner_left - TIE + TIE_METAL[0], inner_right + TIE - TIE_METAL[0]))
            drawing.box(PSD, inner_left, tie_y - 30, inner_right, tie_y + TIE + 30)
            rail_x = straps["vss"]["x"]
        else:
            tie(drawing, "pmos", well_left + 300, well_right - 300, tie_y)
            rail_x = straps["vdd"]["x"]
            drawing.box(METAL1, well_right - 300, tie_y + TIE_METAL[0], rail_x + STUB // 2 + 100, tie_y + TIE_METAL[1])
        centre_y = tie_y + TIE // 2
        drawing.via1(rail_x, centre_y)
        drawing.box(METAL2, rail_x - TRACK // 2, centre_y - 250, rail_x + TRACK // 2, centre_y + 250)
        drawing.via2(rail_x, centre_y)
        straps["vss" if kind == "nmos" else "vdd"]["points"].append(centre_y)

    # substrate ring
    ring_bottom = -TIE_GAP - TIE_METAL[1]
    ring_top = top
    ring_left = inner_left - TIE
    ring_right = inner_right + TIE
    tie(drawing, "nmos", ring_left, ring_right, ring_bottom)
    tie(drawing, "nmos", ring_left, ring_right, ring_top)
    side = drawing.pcell("ptap1", {"w": f"{TIE / 1000:g}u", "l": f"{(ring_top - ring_bottom - TIE) / 1000:g}u"})
    drawing.place(side, ring_left, ring_bottom + TIE)
    drawing.place(side, inner_right, ring_bottom + TIE)
    drawing.box(METAL1, ring_left + TIE_METAL[0], ring_bottom + TIE_METAL[0],
                ring_left + TIE_METAL[1], ring_top + TIE_METAL[1])
    drawing.box(METAL1, inner_right + TIE_METAL[0], ring_bottom + TIE_METAL[0],
                inner_right + TIE_METAL[1], ring_top + TIE_METAL[1])

    # straps and port labels
    for net, strap in straps.items():
        if not strap["points"]:
            raise LayoutError(f"{name}: port {net} reaches no device")
        low, high = min(strap["points"]) - TRACK // 2, max(strap["points"]) + TRACK // 2
        if high - low < 2 * TRACK:
            high = low + 2 * TRACK
        drawing.box(METAL3, strap["x"] - TRACK // 2, low, strap["x"] + TRACK // 2, high)
        if net in ports:
            drawing.box(METAL3_PIN, strap["x"] - TRACK // 2, low, strap["x"] + TRACK // 2, high)
            drawing.top.shapes(drawing.layer(METAL3_PIN)).insert(db.Text(net, db.Trans(strap["x"], (low + high) // 2)))

    drawing.centres = centres
    return drawing


def centroid_offset(centres, first, second):
    means = []
    for name in (first, second):
        points = centres[name]
        means.append((sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)))
    return (means[1][0] - means[0][0]) / 1000, (means[1][1] - means[0][1]) / 1000


def wire_unit(drawing, unit, x, base, sd_track, gate_track):
    nets = unit["nets"]
    height = unit["active"].height()

    # source and drain columns alternate from the left
    for index, column in enumerate(unit["columns"]):
        net = nets["s"] if index % 2 == 0 else nets["d"]
        column_x = x + column.center().x
        track_y = sd_track[net]
        drawing.box(METAL1, column_x - STUB // 2, track_y - TRACK // 2, column_x + STUB // 2,
                    base + column.bottom + min(300, column.height()))
        drawing.via1(column_x, track_y)

    # poly contact on every gate, up to its track
    for gate in unit["gates"]:
        gate_x = x + gate.center().x
        contact_bottom = base + height + GATE_CONTACT
        head_left = min(x + gate.left, gate_x - CONTACT // 2 - 70)
        head_right = max(x + gate.right, gate_x + CONTACT // 2 + 70)
        drawing.box(GATPOLY, x + gate.left, base + height, x + gate.right, contact_bottom)
        drawing.box(GATPOLY, head_left, contact_bottom - 70, head_right, contact_bottom + CONTACT + 70)
        drawing.box(CONT, gate_x - CONTACT // 2, contact_bottom, gate_x + CONTACT // 2, contact_bottom + CONTACT)
        track_y = gate_track[nets["g"]]
        drawing.box(METAL1, gate_x - STUB // 2, contact_bottom - 50, gate_x + STUB // 2, track_y + TRACK // 2)
        drawing.via1(gate_x, track_y)


def main():
    GDS_DIR.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    for name in PLANS:
        drawing = draw_cell(name)
        path = GDS_DIR / f"{name}.gds"
        drawing.layout.write(str(path), options)
        box = drawing.top.dbbox()
        print(f"{name}: {box.width():.2f} x {box.height():.2f} um, {path.relative_to(ROOT)}")
        for first, second in MATCHED[name]:
            dx, dy = centroid_offset(drawing.centres, first, second)
            print(f"  {first}/{second} centroid offset {dx:+.2f}, {dy:+.2f} um")


main()
