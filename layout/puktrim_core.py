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
METAL1_PIN = (8, 2)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
VIA3 = (49, 0)
METAL4 = (50, 0)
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

RAIL = {"nmos": "vss", "pmos": "vdd", "rppd": "vss"}
CELLS = ["puktrim_ota", "puktrim_cmfb_amp", "puktrim_trim_dac", "puktrim_trim_ref"]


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
    "puktrim_trim_dac": [("c7", "cb1+cb0"), ("c7", "vbdac"), ("c14", "c0")],
    "puktrim_trim_ref": [("XMR1", "XMR2"), ("XML1", "XML2"), ("XMDD", "XMDO")],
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


def read_cards(path):
    lines = []
    for raw in path.read_text().splitlines():
        raw = raw.split(";")[0].split("$ ")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())

    circuits, current = {}, None
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            current = tokens[1]
            circuits[current] = (tokens[2:], [])
        elif keyword == ".ends":
            current = None
        elif current:
            circuits[current][1].append(tokens)
    return circuits


def read_netlist(path, cell):
    circuits = read_cards(path)
    if cell not in circuits:
        raise LayoutError(f"{path}: no .subckt {cell}")
    ports = circuits[cell][0]
    devices = {}

    # Subcircuit instances are flattened, their devices named INSTANCE/DEVICE.
    def walk(name, prefix, nets):
        for tokens in circuits[name][1]:
            if tokens[0][0] not in "xX":
                continue
            nodes = [nets.get(token, prefix + token) for token in tokens[1:] if "=" not in token]
            params = dict(token.lower().split("=", 1) for token in tokens[1:] if "=" in token)
            model = [token for token in tokens[1:] if "=" not in token][-1]
            instance = prefix + tokens[0].upper()
            if model in circuits:
                walk(model, instance + "/", dict(zip(circuits[model][0], nodes[:-1])))
            elif model == "rppd":
                # A width left out takes the kit model's default, as it does in simulation
                first, second, bulk = nodes[:3]
                devices[instance] = {
                    "name": instance, "kind": "rppd", "model": model, "a": first, "b": bulk, "c": second,
                    "w": number(params.get("w", "0.5u")), "l": number(params["l"]), "m": int(number(params.get("m", "1"))),
                }
            elif "mos" in model:
                drain, gate, source, bulk = nodes[:4]
                kind = "pmos" if "pmos" in model else "nmos"
                devices[instance] = {
                    "name": instance, "kind": kind, "model": model,
                    "d": drain, "g": gate, "s": source, "b": bulk,
                    "w": number(params["w"]), "l": number(params["l"]),
                    "m": int(number(params.get("m", "1"))), "ng": int(number(params.get("ng", "1"))),
                }
            else:
                raise LayoutError(f"{path}: {tokens[0]} uses {model}, which the layout cannot draw")

    walk(cell, "", {})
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

    resistors = [devices[name] for name in names if devices[name]["kind"] == "rppd"]
    names = [name for name in names if devices[name]["kind"] != "rppd"]
    counts = {name: devices[name]["m"] for name in names}
    if style == "interdigitated":
        sequence = mirrored_sequence(names, counts)
    elif style == "simple":
        sequence = [name for name in names for _ in range(counts[name])]
    else:
        raise LayoutError(f"unknown row style {style}")
    lines = [[unit_of(devices[name], nm(devices[name]["w"]), device_nets(devices[name])) for name in line]
             for line in split(sequence, option)]
    if resistors:
        lines[-1].append(stack_of(resistors))
    return lines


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

    def via3(self, x, y):
        self.box(VIA3, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)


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
            cell, active, columns, gates = (resistor_stack if unit["kind"] == "rppd" else transistor)(drawing, unit)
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
        source_nets = sorted({net for unit in line for net in below_nets(unit)})
        gate_nets = sorted({net for unit in line for net in above_nets(unit)})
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
            (wire_stack if unit["kind"] == "rppd" else wire_unit)(
                drawing, unit, x, base - unit["active"].bottom, sd_track, gate_track)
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
    for group in (first, second):
        points = [point for name in group.split("+") for point in centres[name]]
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


# RESISTOR STACK
# The resistors lie as rotated rppd strips, one above the other, between a
# dummy strip at each side. Strips share their pSD, SalBlock and EXTBlock,
# and their heads sit Gat.b apart. The first resistor's outer end leaves
# downwards and the second's upwards, on Metal1 outside the dummies' heads,
# and their shared end leaves downwards at the right.
HEAD_GAP = 180              # Gat.b between the heads of neighbouring strips
STACK_REACH = 900           # head to the outer Metal1 riser


def stack_of(resistors):
    if len(resistors) != 2:
        raise LayoutError("a resistor stack holds two resistors")
    first, second = resistors
    shared = ({first["a"], first["c"]} & {second["a"], second["c"]}) - {"vss"}
    if len(shared) != 1 or any((device["w"], device["l"]) != (first["w"], first["l"]) for device in resistors):
        raise LayoutError(f"{first['name']} and {second['name']} must be equal and share one end")
    shared = shared.pop()
    low = first["c"] if first["a"] == shared else first["a"]
    high = second["c"] if second["a"] == shared else second["a"]
    return {"kind": "rppd", "name": "resistors", "w": nm(first["w"]), "l": nm(first["l"]),
            "bulk": first["b"], "nets": {"low": low, "high": high, "shared": shared}}


def below_nets(unit):
    if unit["kind"] == "rppd":
        return [unit["nets"]["low"], unit["nets"]["shared"], unit["bulk"]]
    return [unit["nets"]["s"], unit["nets"]["d"]]


def above_nets(unit):
    if unit["kind"] == "rppd":
        return [unit["nets"]["high"], unit["bulk"]]
    return [unit["nets"]["g"]]


def resistor_stack(drawing, unit):
    pitch = unit["w"] + HEAD_GAP
    params = {"w": f"{unit['w'] / 1000:g}u", "l": f"{unit['l'] / 1000:g}u", "b": "0", "ps": "0.18u"}
    strip = drawing.pcell("rppd", params)
    layout = drawing.layout
    cell = layout.create_cell(f"resistors_{unit['nets']['low']}_{unit['nets']['high']}")
    heads = db.Region(strip.begin_shapes_rec(drawing.layer(METAL1))).merged()
    heads = sorted((polygon.bbox() for polygon in heads.each()), key=lambda box: box.bottom)
    outline = strip.bbox()
    if len(heads) != 2:
        raise LayoutError(f"the rppd PCell drew {len(heads)} Metal1 heads")

    # strips, rotated so that the body runs along x
    shift = outline.top
    rotated = [db.Trans(1, False, shift, index * pitch) for index in range(4)]
    for trans in rotated:
        cell.insert(db.CellInstArray(strip.cell_index(), trans))
    right_head = rotated[0] * heads[0]
    left_head = rotated[0] * heads[1]
    length = left_head.left - STACK_REACH, right_head.right + STACK_REACH
    bottom = (rotated[0] * outline).bottom
    top = (rotated[3] * outline).top
    metal = cell.shapes(drawing.layer(METAL1))

    def box(x0, y0, x1, y1):
        metal.insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    # dummies to the bulk, at both ends, down from the first strip and up from the last
    for head in (left_head, right_head):
        box(head.left, bottom, head.right, head.top)
        box(head.left, head.bottom + 3 * pitch, head.right, top)

    # the resistors' ends
    middle = (left_head.bottom + left_head.top) // 2
    riser = STUB // 2
    low_y = middle + pitch
    high_y = middle + 2 * pitch
    box(length[0], low_y - 280, left_head.right, low_y + 280)
    box(length[0], bottom, length[0] + 2 * riser, low_y + 280)
    box(length[0], high_y - 280, left_head.right, high_y + 280)
    box(length[0], high_y - 280, length[0] + 2 * riser, top)
    box(right_head.left, right_head.bottom + pitch, right_head.right, right_head.top + 2 * pitch)
    box(right_head.left, low_y - 280, length[1], low_y + 280)
    box(length[1] - 2 * riser, bottom, length[1], low_y + 280)

    unit["ports"] = {
        "below": [(unit["nets"]["low"], length[0] + riser), (unit["bulk"], left_head.center().x),
                  (unit["bulk"], right_head.center().x), (unit["nets"]["shared"], length[1] - riser)],
        "above": [(unit["nets"]["high"], length[0] + riser), (unit["bulk"], left_head.center().x),
                  (unit["bulk"], right_head.center().x)],
    }
    active = db.Box(length[0], bottom, length[1], top)
    return cell, active, [], []


def wire_stack(drawing, unit, x, base, sd_track, gate_track):
    for net, port_x in unit["ports"]["below"]:
        column_x = x + port_x
        track_y = sd_track[net]
        drawing.box(METAL1, column_x - STUB // 2, track_y - TRACK // 2, column_x + STUB // 2,
                    base + unit["active"].bottom + 200)
        drawing.via1(column_x, track_y)
    for net, port_x in unit["ports"]["above"]:
        column_x = x + port_x
        track_y = gate_track[net]
        drawing.box(METAL1, column_x - STUB // 2, base + unit["active"].top - 200, column_x + STUB // 2,
                    track_y + TRACK // 2)
        drawing.via1(column_x, track_y)


# TRIM DAC
# The long units lie in two columns, stacked across their width, with their
# drains facing each other in the middle and their sources under the vss
# Metal1 at the outer edges. A column's gate poly merges into one vbdac sheet,
# contacted in a band at each end of the stack, and a dummy line closes each
# end. A column's drain tracks run on Metal2 over its own units' inner ends,
# and Metal3 levels over the array join each net's tracks to the Metal4 drops
# from the switch rows above. The ring alone keeps every channel within 20 um
# of a tie (LU.b), as long as the cell stays under about 40 um tall.
LINE_GAP = 210              # Act.b, the gate poly merges across it
MIDDLE_GAP = 210            # drain active to drain active across the middle
BAND_GAP = 820              # unit line to dummy line across the vbdac contact band
TIE_TO_DUMMY = 460          # tie active to dummy active, over the dummy's poly contacts
EDGE_GAP = 300              # ring active to unit active
WIRE = 220                  # Metal2 tracks, Metal3 levels and Metal4 drops
WIRE_PITCH = 440
BUNDLE_EDGE = 480           # drain column to the nearest track
POLY_CONTACT_STEP = 2000
PAD = 190                   # half a via pad that meets the minimum metal area
VIA_ROW_GAP = 450           # dummy line's Metal1 to the first via row
ROW_GAP = 900               # gate bars of a switch row to the via row of the next

# Slots about the array's middle, from the middle outwards, as (left, right)
# drain nets of the lower half; the upper half holds the point mirror. Segment
# c7 and the binary cells share the middle, so the 31 to 32 step compares
# units that sit together, and b0's mirror is the half cell's unit.
DAC_CENTRE = [("cb0", "c7"), ("c7", "cb1")]
DAC_MIRROR = {"cb0": "hm", "hm": "cb0"}
DAC_SPREAD = ["vbdac", "c0", "c1", "c2", "c3", "c4", "c5", "c6", "c8", "c9", "c10", "c11", "c12", "c13", "c14"]
DAC_TRACKS = ["cb0", "hm", "cb1", "c7", "c6", "c8", "c5", "c9", "c4", "c10", "c3", "c11", "c2", "c12", "c1", "c13",
              "c0", "c14", "vbdac"]      # from the drain outwards

# Switch rows, each one strip of equal fingers, listed by cell node. The
# series device sits at the right end of the first row.
DAC_STRIPS = [["c14", "c13", "c12", "c11", "c10", "cb1", "cb0", "ch"],
              ["c0", "c1", "c2", "c3", "c4", "c5", "c6", "c7", "c8", "c9"]]


def dac_lines(units):
    counts = {}
    for device in units:
        counts[device["d"]] = counts.get(device["d"], 0) + 1

    # The diode's units spread evenly over the outer slots. The segments pass
    # forwards and then backwards, so each segment's two units in the lower
    # half sit about its middle.
    bias, segments = DAC_SPREAD[0], DAC_SPREAD[1:]
    keyed = [((index + 0.5) / (counts[bias] // 2), bias) for index in range(counts[bias] // 2)]
    for order, net in enumerate(segments):
        if counts.get(net) != 4:
            raise LayoutError(f"segment {net} has {counts.get(net, 0)} units, the plan spreads 4")
        place = (order + 0.5) / (2 * len(segments))
        keyed += [(place, net), (1 - place, net)]
    sequence = [net for _, net in sorted(keyed)]
    outer = len(units) // 4 - len(DAC_CENTRE)
    if len(sequence) != 2 * outer:
        raise LayoutError(f"the spread units fill {len(sequence)} slots of the lower half's {2 * outer}")
    lower = [(sequence[2 * index], sequence[2 * index + 1]) for index in range(outer)]
    lower += DAC_CENTRE[::-1]
    upper = [(DAC_MIRROR.get(right, right), DAC_MIRROR.get(left, left)) for left, right in lower[::-1]]
    lines = lower + upper

    drawn = {}
    for line in lines:
        for net in line:
            drawn[net] = drawn.get(net, 0) + 1
    if drawn != counts:
        raise LayoutError(f"the unit plan draws {drawn}, the netlist has {counts}")
    return lines


def pad_via1(drawing, x, y, metal1=True, metal2=True):
    drawing.via1(x, y)
    if metal1:
        drawing.box(METAL1, x - PAD, y - PAD, x + PAD, y + PAD)
    if metal2:
        drawing.box(METAL2, x - PAD, y - PAD, x + PAD, y + PAD)


def pin(drawing, spec, net, x0, y0, x1, y1):
    drawing.box(spec, x0, y0, x1, y1)
    drawing.top.shapes(drawing.layer(spec)).insert(db.Text(net, db.Trans((x0 + x1) // 2, (y0 + y1) // 2)))


def ring(drawing, left, bottom, right, top):
    """Substrate ring whose tap actives span left..right and bottom..top."""
    tie(drawing, "nmos", left, right, bottom)
    tie(drawing, "nmos", left, right, top - TIE)
    side = drawing.pcell("ptap1", {"w": f"{TIE / 1000:g}u", "l": f"{(top - bottom - 2 * TIE) / 1000:g}u"})
    drawing.place(side, left, bottom + TIE)
    drawing.place(side, right - TIE, bottom + TIE)
    for x in (left, right - TIE):
        drawing.box(METAL1, x + TIE_METAL[0], bottom + TIE_METAL[0], x + TIE_METAL[1], top - TIE + TIE_METAL[1])


def strip_tie(drawing, left, right, y):
    """A tie strip inside the ring from left to right, active bottom at y."""
    tie(drawing, "nmos", left + TRACK, right - TRACK, y, metal=(left - TIE + TIE_METAL[0], right + TIE - TIE_METAL[0]))
    drawing.box(PSD, left, y - 30, right, y + TIE + 30)


def gate_contacts(drawing, x0, x1, y):
    """Poly contacts along a gate from x0 to x1, the row's bottom at y."""
    span = x1 - x0 - 2 * 300 - CONTACT
    count = span // POLY_CONTACT_STEP + 1
    for index in range(count):
        x = on_grid(x0 + 300 + (index * span // (count - 1) if count > 1 else span // 2))
        drawing.box(CONT, x, y, x + CONTACT, y + CONTACT)


def draw_dac(name):
    ports, devices = read_netlist(ROOT / "cells" / f"{name}.spice", name)
    drawing = Drawing(name)
    for device in devices.values():
        if device["kind"] != "nmos" or device["b"] != "vss":
            raise LayoutError(f"{device['name']}: the DAC draws only NMOS on vss")

    # DEVICES
    # The unit is the most common size, and the switches are the devices that
    # drain into a port.
    sizes = {}
    for device in devices.values():
        size = (nm(device["w"]), nm(device["l"]), device["m"])
        sizes[size] = sizes.get(size, 0) + 1
    unit_w, unit_l, unit_m = max(sizes, key=sizes.get)
    if unit_m != 1:
        raise LayoutError(f"{name}: the units are drawn one device each, not m={unit_m}")
    units = [device for device in devices.values()
             if (nm(device["w"]), nm(device["l"]), device["m"]) == (unit_w, unit_l, 1)]
    bias = {device["g"] for device in units}
    if len(bias) != 1 or any(device["s"] != "vss" for device in units):
        raise LayoutError(f"{name}: the units do not share one gate and vss")
    bias = bias.pop()
    switches = [device for device in devices.values() if device["d"] in ports and device["d"] != bias]
    series = [device for device in devices.values() if device not in units and device not in switches]
    if len(series) != 1 or series[0]["g"] != bias:
        raise LayoutError(f"{name}: expected one series device on {bias} besides the units and switches")
    series = series[0]
    lines = dac_lines(units)

    unit = {"kind": "nmos", "w": unit_w, "l": unit_l, "ng": 1, "name": "unit"}
    cell, active, columns, gates = transistor(drawing, unit)
    width = active.width()
    gate = gates[0]

    # COLUMNS AND TRACKS
    # Index 0 is the left column, whose drains are its right-hand contacts.
    left_x = TIE + EDGE_GAP
    right_x = left_x + width + MIDDLE_GAP
    right_end = right_x + width
    ring_right = right_end + EDGE_GAP + TIE
    origins = (left_x, right_x)
    drains = (left_x + columns[1].center().x, right_x + columns[0].center().x)
    tracks = ({}, {})
    for side, sign in ((0, -1), (1, 1)):
        nets = {line[side] for line in lines}
        unknown = sorted(nets - set(DAC_TRACKS))
        if unknown:
            raise LayoutError(f"{name}: no track for {', '.join(unknown)}")
        nets = [net for net in DAC_TRACKS if net in nets]
        for index, net in enumerate(nets):
            tracks[side][net] = drains[side] + sign * (BUNDLE_EDGE + WIRE_PITCH * index)
    track_points = {}
    sheets = [(x + gate.left, x + gate.right) for x in origins]

    # ROWS, BOTTOM TO TOP
    bottom_dummy = TIE + TIE_TO_DUMMY
    line_y = [bottom_dummy + unit_w + BAND_GAP + (unit_w + LINE_GAP) * index for index in range(len(lines))]
    top_dummy = line_y[-1] + unit_w + BAND_GAP
    bands = [(line_y[0], -1), (line_y[-1] + unit_w, 1)]
    array_top = top_dummy + unit_w + 370

    # UNIT LINES
    centres = {}
    for line, base in zip(lines, line_y):
        stub_y = base + unit_w // 2
        for side, sign in ((0, -1), (1, 1)):
            net = line[side]
            drawing.place(cell, origins[side] - active.left, base - active.bottom)
            track = tracks[side][net]
            drawing.box(METAL1, drains[side] - sign * 80, stub_y - 140, track + sign * PAD, stub_y + 140)
            drawing.via1(track, stub_y)
            track_points.setdefault((side, net), []).append(stub_y)
            centres.setdefault(net, []).append((origins[side] + width // 2, base + unit_w // 2))

    # DUMMY LINES
    # Dummies are shorted whole (gate, drain and source on vss), so LVS drops
    # them; their poly stays apart from the vbdac sheet by Gat.b.
    for base, direction in ((bottom_dummy, -1), (top_dummy, 1)):
        for x in origins:
            drawing.place(cell, x - active.left, base - active.bottom)
        if direction < 0:
            poly, contact, metal = (base - 370, base), base - 300, (base - TIE_TO_DUMMY - TIE_METAL[0] - 100, base + unit_w)
        else:
            poly, contact, metal = (base + unit_w, base + unit_w + 370), base + unit_w + 140, (base, array_top)
        for x0, x1 in sheets:
            drawing.box(GATPOLY, x0, poly[0], x1, poly[1])
            gate_contacts(drawing, x0, x1, contact)
        drawing.box(METAL1, left_x + columns[0].left, metal[0], right_x + columns[1].right, metal[1])

    # VBDAC BANDS
    for base, direction in bands:
        if direction > 0:
            poly, metal = (base, base + 455), base + 200
        else:
            poly, metal = (base - 455, base), base - 410
        for x0, x1 in sheets:
            drawing.box(GATPOLY, x0, poly[0], x1, poly[1])
            gate_contacts(drawing, x0, x1, metal + 25)
        drawing.box(METAL1, sheets[0][0] + 100, metal, sheets[1][1] - 100, metal + 210)
        for side in (0, 1):
            drawing.via1(tracks[side][bias], metal + 105)
            track_points.setdefault((side, bias), []).append(metal + 105)

    # VSS AT THE OUTER EDGES
    drawing.box(METAL1, TIE_METAL[0], TIE_METAL[0], left_x + columns[0].right, array_top)
    drawing.box(METAL1, right_x + columns[1].left, TIE_METAL[0], ring_right - TIE_METAL[0], array_top)

    # SWITCHES AND THE SERIES DEVICE
    # Every column of the switch rows and of the series device drops on Metal4
    # to its net's Metal3 level over the array. The second row's columns sit
    # half a pitch off the first row's, so its drops pass between them.
    by_node = {}
    for device in switches:
        by_node.setdefault(device["s"], {})[device["d"]] = device
    folds = sorted({device["d"] for device in switches})
    if len(folds) != 2 or any(set(pair) != set(folds) for pair in by_node.values()):
        raise LayoutError(f"{name}: every cell node must have one switch to each of {', '.join(folds)}")
    plus, minus = "foldp", "foldn"
    strip_nodes = [node for strip in DAC_STRIPS for node in strip]
    if sorted(strip_nodes) != sorted(by_node):
        raise LayoutError(f"{name}: the switch strips hold {sorted(strip_nodes)}, the netlist {sorted(by_node)}")
    lines3 = {}

    def drop(net, x, via_y):
        """From a via1 at via_y down to the net's Metal3 level, on Metal4."""
        level = levels[net]
        for metal in (METAL2, METAL3):
            drawing.box(metal, x - PAD, via_y - PAD, x + PAD, via_y + PAD)
        drawing.via1(x, via_y)
        drawing.via2(x, via_y)
        drawing.via3(x, via_y)
        drawing.via3(x, level)
        drawing.box(METAL4, x - WIRE // 2, level - PAD, x + WIRE // 2, via_y + PAD)
        lines3.setdefault(net, []).append(x)

    def strip_plan(nodes, left):
        finger = min(nm(by_node[node][fold]["w"]) for node in nodes for fold in folds)
        columns_nets, finger_gates = [plus], []
        for node in nodes:
            count = nm(by_node[node][plus]["w"]) * by_node[node][plus]["m"] // finger
            for _ in range(2 * count):
                here = columns_nets[-1]
                if here == node:
                    drain = minus if columns_nets[-2] == plus else plus
                    columns_nets.append(drain)
                else:
                    drain = here
                    columns_nets.append(node)
                finger_gates.append((by_node[node][drain]["g"], drain))
        strip_unit = {"kind": "nmos", "w": finger * len(finger_gates), "l": 500, "ng": len(finger_gates),
                      "name": f"switches {nodes[0]}"}
        cell, active, columns, gates = transistor(drawing, strip_unit)
        origin_x = left - active.left
        return {"cell": cell, "active": active, "gates": gates, "origin_x": origin_x, "finger_gates": finger_gates,
                "columns": [(net, origin_x + column.center().x) for net, column in zip(columns_nets, columns)]}

    def switch_strip(plan, bottom):
        origin_x, active = plan["origin_x"], plan["active"]
        drawing.place(plan["cell"], origin_x, bottom - active.bottom)
        active_top = bottom + active.height()

        via_y = bottom - 300
        for net, x in plan["columns"]:
            drawing.box(METAL1, x - 105, via_y - 145, x + 105, bottom + 100)
            drop(net, x, via_y)

        # gate contacts
        # The gates toward foldp join on a Metal1 bar, those toward foldn on a
        # Metal2 bar above it, because their fingers interleave.
        contact_y = active_top + 300
        metal1_level = contact_y + 630
        metal2_level = metal1_level + 540
        joins = {}
        for (net, drain), poly in zip(plan["finger_gates"], plan["gates"]):
            x = origin_x + poly.center().x
            drawing.box(GATPOLY, origin_x + poly.left, active_top, origin_x + poly.right, contact_y + CONTACT + 70)
            drawing.box(CONT, x - CONTACT // 2, contact_y, x + CONTACT // 2, contact_y + CONTACT)
            if drain == plus:
                drawing.box(METAL1, x - 130, contact_y - 50, x + 130, metal1_level + 150)
            else:
                drawing.box(METAL1, x - 130, contact_y - 70, x + 130, contact_y + 280)
                drawing.via1(x, contact_y + 105)
                drawing.box(METAL2, x - WIRE // 2, contact_y + 105 - 145, x + WIRE // 2, metal2_level)
            joins.setdefault((net, drain), []).append(x)
        for (net, drain), xs in joins.items():
            low, high = min(xs), max(xs)
            if drain == plus:
                drawing.box(METAL1, low - 150, metal1_level - 150, high + 150, metal1_level + 150)
                pad_via1(drawing, xs[0], metal1_level, metal1=False)
                pin(drawing, METAL2_PIN, net, xs[0] - PAD, metal1_level - PAD, xs[0] + PAD, metal1_level + PAD)
            else:
                drawing.box(METAL2, low - PAD, metal2_level - WIRE // 2, high + PAD, metal2_level + WIRE // 2)
                pin(drawing, METAL2_PIN, net, low - PAD, metal2_level - WIRE // 2, high + PAD, metal2_level + WIRE // 2)
        return metal2_level + WIRE // 2

    plans = [strip_plan(DAC_STRIPS[0], left_x), strip_plan(DAC_STRIPS[1], left_x + WIRE_PITCH)]
    series_unit = {"kind": "nmos", "w": nm(series["w"]), "l": nm(series["l"]), "ng": 1, "name": series["name"]}
    series_cell, series_active, series_columns, series_gates = transistor(drawing, series_unit)
    series_x = right_end - series_active.right
    first_end = plans[0]["origin_x"] + plans[0]["active"].right
    if first_end + UNIT_GAP > series_x + series_active.left:
        raise LayoutError(f"{name}: the first switch row runs into the series device")
    if plans[1]["origin_x"] + plans[1]["active"].right > right_end:
        raise LayoutError(f"{name}: the second switch row runs past the array")

    # The series device's drops keep to the first row's column pitch.
    pitch = plans[0]["columns"][1][1] - plans[0]["columns"][0][1]
    grid = plans[0]["columns"][0][1]

    def snap(x):
        return grid + round((x - grid) / pitch) * pitch

    # METAL3 LEVELS
    # The folded nodes, which have the most drops, take the levels nearest the
    # switch rows; the others follow in track order.
    wanted = set(folds) | {net for strip in DAC_STRIPS for net in strip} | {bias, series["s"], series["d"]}
    order = folds + [net for net in DAC_TRACKS if net in wanted]
    order += sorted(wanted - set(order))
    levels = {net: line_y[-1] + unit_w // 2 - WIRE_PITCH * index for index, net in enumerate(order)}
    if min(levels.values()) < line_y[0]:
        raise LayoutError(f"{name}: {len(order)} Metal3 levels do not fit over the array")

    # SWITCH ROWS
    first_bottom = array_top + VIA_ROW_GAP + 300
    first_top = switch_strip(plans[0], first_bottom)
    top = switch_strip(plans[1], first_top + ROW_GAP)

    # series device, source and drain left to right, the gate contact below
    via_y = first_bottom - 300
    drawing.place(series_cell, series_x, first_bottom - series_active.bottom)
    for net, column in zip((series["s"], series["d"]), series_columns):
        x = series_x + column.center().x
        drop_x = snap(x)
        drawing.box(METAL1, x - 80, via_y, x + 80, first_bottom + 100)
        drawing.box(METAL1, min(x, drop_x) - 105, via_y - 145, max(x, drop_x) + 105, via_y + 145)
        drop(net, drop_x, via_y)
    drop_x = snap(series_x + series_active.center().x)
    gate_x = drop_x - 400
    drawing.box(GATPOLY, gate_x - 150, first_bottom - 480, gate_x + 150, first_bottom)
    drawing.box(CONT, gate_x - 80, first_bottom - 410, gate_x + 80, first_bottom - 250)
    drawing.box(METAL1, gate_x - 130, first_bottom - 460, drop_x + 105, first_bottom - 150)
    drop(bias, drop_x, via_y)

    # TRACKS UP TO THEIR LEVELS
    for (side, net), points in track_points.items():
        x = tracks[side][net]
        level = levels[net]
        drawing.via2(x, level)
        lines3.setdefault(net, []).append(x)
        points = points + [level]
        drawing.box(METAL2, x - WIRE // 2, min(points) - PAD, x + WIRE // 2, max(points) + PAD)

    for net, xs in lines3.items():
        level = levels[net]
        x0, x1 = min(xs) - PAD, max(xs) + PAD
        drawing.box(METAL3, x0, level - WIRE // 2, x1, level + WIRE // 2)
        if net in ports:
            pin(drawing, METAL3_PIN, net, x0, level - WIRE // 2, x1, level + WIRE // 2)

    # RING
    ring_top = top + 600 + TIE
    ring(drawing, 0, 0, ring_right, ring_top)
    pin(drawing, METAL1_PIN, "vss", TIE_METAL[0], TIE_METAL[0], ring_right - TIE_METAL[0], TIE_METAL[1])

    drawing.centres = centres
    return drawing


# TRIM REFERENCE
# Every line is a row of groups, each group one PCell whose fingers share their
# source and drain columns. Metal2 tracks run over the actives, one row per
# net, and vertical Metal3 straps join the lines. A gate net joins on a Metal1
# bar over its heads, which rise above the active or drop below it, so two
# gate nets of one line stay apart. The NMOS lines lie within LU.b of the ring,
# so ties are drawn only at the well edges.
#
# The delta-V resistors lie in one group of strips to the right of the first
# PMOS line, in a notch of the n-well. Their series joins alternate between
# the right and the left heads, so every end that leaves the group is a left
# head, and each reaches a strap of its own just left of the group.
REF_LINES = [
    ("nmos", {"A": "XMRTC", "B": "XMRT", "C": "XMDN"}, ["AAAAAA", "BBBBBBC"], "", False),
    ("nmos", {"A": "XMR1", "B": "XMR2"}, ["AABBBBAAAABBBBAA"], "B", True),
    ("pmos", {"A": "XML2C", "B": "XMDDC", "C": "XML1C", "D": "XMDOC", "E": "XMDPC", "F": "XMDP"},
     ["ABBBBBB", "C", "D", "E", "F"], "ABCDEF", False),
    ("pmos", {"A": "XMDD", "B": "XMDO"}, ["AAA", "B", "AAA"], "", True),
    ("pmos", {"A": "XML1", "B": "XML2"}, ["AABBBBAAAABBBBAA"], "", True),
]
REF_RESISTORS = ["XRP1", "XRP2", "XRN1", "XRN2"]   # series order, lowest strip first
GROUP_GAP = 400             # active to active between groups and dummies
HEAD = 530                  # active edge to the far side of a gate head and its bar
ENDCAP = 180                # gate poly past the active
LINE_SPACE = 400            # outermost features of facing lines
TIE_SPACE = 500             # tie active to the nearest line feature
ROW_FIRST = 350             # first track centre inside the active
TRACK_END = 250             # track past its last via, long enough for M2.d
STRAP_SPACE = 700           # strap to strap, centre to centre
NMOS_MARGIN = 300           # ring active to NMOS active
WELL_EDGE = 900             # ring active to the n-well
WELL_MARGIN_REF = 600       # n-well past the PMOS active
RES_EDGE = 500              # resistor outline to the ring active
RES_WELL = 500              # resistor outline to the n-well
PORT_REACH = 300            # left head to the nearest port strap


def finger_columns(fingers, devices, line):
    """Column nets of a row of fingers that share their diffusions."""
    for start in ("s", "d"):
        columns = [devices[fingers[0]][start]]
        for name in fingers:
            device = devices[name]
            if columns[-1] == device["s"]:
                columns.append(device["d"])
            elif columns[-1] == device["d"]:
                columns.append(device["s"])
            else:
                break
        else:
            return columns
    raise LayoutError(f"line {line}: fingers {' '.join(fingers)} cannot share their diffusions")


def ref_plan(devices):
    """Finger widths and line contents, checked against the netlist."""
    fingers = {name: 1 for name in REF_RESISTORS}
    for _, letters, groups, _, _ in REF_LINES:
        for group in groups:
            for letter in group:
                fingers[letters[letter]] = fingers.get(letters[letter], 0) + 1
    missing = sorted(set(devices) - set(fingers))
    unknown = sorted(set(fingers) - set(devices))
    if missing or unknown:
        raise LayoutError(f"the reference plan misses {missing} and names {unknown}")
    width = {}
    for name, count in fingers.items():
        device = devices[name]
        if device["kind"] == "rppd":
            continue
        total = nm(device["w"]) * device["m"]
        width[name] = on_grid(total / count)
        if width[name] * count != total or width[name] > FINGER_MAX:
            raise LayoutError(f"{name}: W*m={total / 1000:g} um does not split into {count} equal fingers")
    return width


def resistor_group(drawing, resistors):
    """Strips in series order between two dummy strips, drawn in a cell of their own."""
    first = resistors[0]
    if len(resistors) % 2 or any((device["w"], device["l"]) != (first["w"], first["l"]) for device in resistors):
        raise LayoutError("the resistor group takes an even number of equal resistors")
    joins = []
    for one, other in zip(resistors, resistors[1:]):
        common = ({one["a"], one["c"]} & {other["a"], other["c"]}) - {one["b"]}
        if len(common) != 1:
            raise LayoutError(f"{one['name']} and {other['name']} do not share one end")
        joins.append(common.pop())
    start = ({first["a"], first["c"]} - {joins[0]}).pop()
    end = ({resistors[-1]["a"], resistors[-1]["c"]} - {joins[-1]}).pop()
    inputs, outputs = [start] + joins, joins + [end]

    w, l = nm(first["w"]), nm(first["l"])
    pitch = w + HEAD_GAP
    strip = drawing.pcell("rppd", {"w": f"{w / 1000:g}u", "l": f"{l / 1000:g}u", "b": "0", "ps": "0.18u"})
    heads = db.Region(strip.begin_shapes_rec(drawing.layer(METAL1))).merged()
    heads = sorted((polygon.bbox() for polygon in heads.each()), key=lambda box: box.bottom)
    if len(heads) != 2:
        raise LayoutError(f"the rppd PCell drew {len(heads)} Metal1 heads")
    outline = strip.bbox()
    cell = drawing.layout.create_cell("resistors")
    count = len(resistors) + 2
    for index in range(count):
        cell.insert(db.CellInstArray(strip.cell_index(), db.Trans(1, False, outline.top, index * pitch)))
    turned = db.Trans(1, False, outline.top, 0)
    left_head, right_head = turned * heads[1], turned * heads[0]
    metal = cell.shapes(drawing.layer(METAL1))

    def middle(index):
        return index * pitch + w // 2

    # dummies shorted head to head along their body
    for index in (0, count - 1):
        metal.insert(db.Box(left_head.left, middle(index) - 150, right_head.right, middle(index) + 150))

    # series joins
    for order in range(len(resistors) - 1):
        head = right_head if order % 2 == 0 else left_head
        metal.insert(db.Box(head.left, (order + 1) * pitch + head.bottom, head.right, (order + 2) * pitch + head.top))

    ports = {}
    for order in range(len(resistors)):
        net = inputs[order] if order % 2 == 0 else outputs[order]
        ports.setdefault(net, []).append(middle(order + 1))
    return {"cell": cell, "box": cell.bbox(), "left": left_head.left, "right": right_head.right,
            "ports": [(net, sum(ys) // len(ys)) for net, ys in ports.items()],
            "dummies": [middle(0), middle(count - 1)]}


def draw_ref(name):
    ports, devices = read_netlist(ROOT / "cells" / f"{name}.spice", name)
    for device in devices.values():
        if device["b"] != RAIL[device["kind"]]:
            raise LayoutError(f"{device['name']}: bulk {device['b']} is not {RAIL[device['kind']]}")
    widths = ref_plan(devices)
    drawing = Drawing(name)
    centres = {}

    # LINE CONTENTS
    # Each line gets its groups, dummies and the x of every column and gate,
    # relative to the line's left end.
    lines = []
    for number, (kind, letters, groups, below, dummies) in enumerate(REF_LINES):
        parts = []
        for group in groups:
            names = [letters[letter] for letter in group]
            first = devices[names[0]]
            for instance in names:
                if (widths[instance], nm(devices[instance]["l"])) != (widths[names[0]], nm(first["l"])):
                    raise LayoutError(f"line {number}: {instance} differs from {names[0]} in its finger")
            columns = finger_columns(names, devices, number)
            gates = [(devices[instance]["g"], -1 if letter in below else 1, instance)
                     for letter, instance in zip(group, names)]
            parts.append({"w": widths[names[0]], "l": nm(first["l"]), "columns": columns, "gates": gates})
        if dummies:
            rail = RAIL[kind]
            dummy = {"w": parts[0]["w"], "l": parts[0]["l"], "columns": [rail, rail], "gates": [(rail, 0, "dummy")]}
            parts = [dummy] + parts + [dict(dummy)]
        x = 0
        for part in parts:
            unit = {"kind": kind, "w": part["w"] * len(part["gates"]), "l": part["l"], "ng": len(part["gates"]),
                    "name": f"line {number}"}
            part["cell"], part["active"], part["column_boxes"], part["gate_boxes"] = transistor(drawing, unit)
            part["x"] = x
            x += part["active"].width() + GROUP_GAP
        lines.append({"kind": kind, "parts": parts, "width": x - GROUP_GAP,
                      "height": max(part["active"].height() for part in parts),
                      "below": any(side < 0 for part in parts for _, side, _ in part["gates"]),
                      "above": any(side >= 0 for part in parts for _, side, _ in part["gates"])})
    kinds = [line["kind"] for line in lines]
    if kinds != sorted(kinds) or kinds[0] != "nmos" or kinds[-1] != "pmos" or kinds.count("pmos") < 2:
        raise LayoutError(f"{name}: the lines must run from NMOS to at least two PMOS lines")
    beside = kinds.index("pmos")
    group = resistor_group(drawing, [devices[instance] for instance in REF_RESISTORS])
    group_width = group["box"].right - group["left"]

    # CELL WIDTH
    nmos_width = max(line["width"] for line in lines if line["kind"] == "nmos")
    pmos_width = max(line["width"] for number, line in enumerate(lines) if line["kind"] == "pmos" and number != beside)
    row_width = (WELL_EDGE + 2 * WELL_MARGIN_REF + lines[beside]["width"] + STRAP_SPACE * len(group["ports"])
                 + PORT_REACH + group_width + RES_EDGE)
    inner = max(nmos_width + 2 * NMOS_MARGIN, pmos_width + 2 * (WELL_EDGE + WELL_MARGIN_REF), row_width)
    ring_right = inner + 2 * TIE
    centre = ring_right // 2
    well_left, well_right = TIE + WELL_EDGE, ring_right - TIE - WELL_EDGE
    group_x = TIE + inner - RES_EDGE - group["box"].right
    port_right = group_x + group["left"] - PORT_REACH
    notch = port_right - STRAP_SPACE * len(group["ports"])

    # VERTICAL PLACEMENT
    # Straps and tracks are collected first and drawn once the straps have their x.
    y = TIE + TIE_SPACE
    ties, ntaps = [(0, 0, ring_right)], []      # active bottom, left and right
    tracks = []            # net, y, x list
    bars = []              # net, y, x0, x1
    for number, line in enumerate(lines):
        kind = line["kind"]
        if number == beside:
            # ties at the well edge, left of the resistors
            group_y = y + LINE_SPACE - group["box"].bottom
            group_top = group_y + group["box"].top
            y += TIE_SPACE
            ties.append((y, 0, notch))
            y += TIE + WELL_GAP
            ntaps.append((y, well_left + 300, notch - 300))
            y += TIE + TIE_SPACE
            left = well_left + WELL_MARGIN_REF
        else:
            if number:
                y += LINE_SPACE
            left = on_grid(centre - line["width"] // 2)

        base = y + (HEAD if line["below"] else ENDCAP)
        if number > beside:
            base = max(base, group_top + RES_WELL + WELL_MARGIN_REF)
        line["base"] = base
        top = base + line["height"]
        if kind == "pmos":
            psd = db.Box(left - 180, base - 300, left + line["width"] + 180, top + 300)
            drawing.box(PSD, psd.left, psd.bottom, psd.right, psd.top)
            # pSD of facing PMOS lines closer than pSD.b is bridged
            below_psd = lines[number - 1].get("psd") if number else None
            if below_psd and psd.bottom - below_psd.top < 310:
                drawing.box(PSD, max(psd.left, below_psd.left), below_psd.top, min(psd.right, below_psd.right), psd.bottom)
            line["psd"] = psd
        columns_at = {}
        for part in line["parts"]:
            origin_x = left + part["x"] - part["active"].left
            origin_y = base - part["active"].bottom
            drawing.place(part["cell"], origin_x, origin_y)
            for net, column in zip(part["columns"], part["column_boxes"]):
                columns_at.setdefault(net, []).append(origin_x + column.center().x)
                if part["active"].height() < line["height"]:
                    if any(side >= 0 for _, side, _ in part["gates"]):
                        raise LayoutError(f"{name}: a short group of line {number} must have its gates below")
                    drawing.box(METAL1, origin_x + column.left, base, origin_x + column.right, top)
            dummy = part["gates"][0][2] == "dummy"
            for (net, side, instance), gate in zip(part["gates"], part["gate_boxes"]):
                gate_left, gate_right = origin_x + gate.left, origin_x + gate.right
                centres.setdefault(instance, []).append(((gate_left + gate_right) // 2, (base + top) // 2))
                side = side or 1
                if side > 0:
                    poly, bar = (top, top + HEAD), (top + GATE_CONTACT - 70, top + HEAD)
                else:
                    poly, bar = (base - HEAD, base), (base - HEAD, base - GATE_CONTACT + 70)
                drawing.box(GATPOLY, gate_left, poly[0], gate_right, poly[1])
                gate_contacts(drawing, gate_left, gate_right, bar[0] + 70)
                if dummy:
                    # gate, source and drain of a dummy on its own rail
                    first, last = part["column_boxes"][0], part["column_boxes"][-1]
                    drawing.box(METAL1, origin_x + first.left, bar[0], origin_x + last.right, bar[1])
                    for column in (first, last):
                        drawing.box(METAL1, origin_x + column.left, min(base, bar[0]), origin_x + column.right,
                                    max(top, bar[1]))
                else:
                    bars.append({"net": net, "side": side, "line": number, "y": (bar[0] + bar[1]) // 2,
                                 "x0": gate_left + 100, "x1": gate_right - 100})

        # track rows over the active
        rows_y = list(range(base + ROW_FIRST, top - ROW_FIRST + 1, PITCH))
        for net in sorted(columns_at, key=lambda net: min(columns_at[net])):
            xs = columns_at[net]
            tracks.append({"net": net, "line": number, "xs": xs, "x0": min(xs), "x1": max(xs), "rows": rows_y})
        y = top + (HEAD if line["above"] else ENDCAP)
    y += TIE_SPACE
    ntaps.append((y, well_left + 300, well_right - 300))
    y += TIE + WELL_GAP
    ring_top = y + TIE
    drawing.place(group["cell"], group_x, group_y)

    # MERGED BARS
    # Heads of one net on one side of a line join on one bar.
    joined = {}
    for bar in bars:
        key = (bar["net"], bar["line"], bar["side"])
        if key in joined:
            joined[key]["x0"] = min(joined[key]["x0"], bar["x0"])
            joined[key]["x1"] = max(joined[key]["x1"], bar["x1"])
        else:
            joined[key] = dict(bar)
    bars = list(joined.values())

    # STRAPS
    # A net that leaves its line, or is a port, gets a vertical Metal3 strap at
    # one of its own columns, as near the middle of its columns as a free x allows.
    # The resistor ends take the straps beside the group, the one that the line
    # beside reaches leftmost. The straps of that line's nets and of vdd stay over
    # the ties left of the notch, so that its tracks never cross a resistor port.
    lines_of = {}
    for track in tracks:
        lines_of.setdefault(track["net"], set()).add(("track", track["line"]))
    for bar in bars:
        lines_of.setdefault(bar["net"], set()).add(("bar", bar["line"]))
    for net, _ in group["ports"]:
        lines_of.setdefault(net, set()).add(("resistors", -1))
    lines_of.setdefault("vss", set()).add(("tie", -2))
    lines_of.setdefault("vdd", set()).add(("tie", -3))
    strapped = [net for net, places in lines_of.items() if len(places) > 1 or net in ports]
    beside_nets = {track["net"] for track in tracks if track["line"] == beside}
    beside_nets |= {bar["net"] for bar in bars if bar["line"] == beside}
    straps = {}
    resistor_ports = sorted(group["ports"], key=lambda port: (port[0] not in beside_nets, port[1]))
    for order, (net, _) in enumerate(resistor_ports):
        straps[net] = port_right - STRAP_SPACE * (len(resistor_ports) - 1 - order)
    limit = {net: notch - 300 - PAD for net in beside_nets | {"vdd"}}

    candidates = {net: [] for net in strapped}
    for track in tracks:
        if track["net"] in candidates:
            candidates[track["net"]] += track["xs"]
    for bar in bars:
        if bar["net"] in candidates:
            candidates[bar["net"]] += list(range(on_grid(bar["x0"]), bar["x1"], 500))
    crowding = {}
    for track in tracks:
        crowding[track["line"]] = crowding.get(track["line"], 0) + 1 / len(track["rows"])
    home = {}
    for track in tracks:
        if track["net"] in candidates and crowding[track["line"]] > home.get(track["net"], (0, []))[0]:
            home[track["net"]] = (crowding[track["line"]], track["xs"])
    for net in sorted(strapped, key=lambda net: (-home.get(net, (0, []))[0], len(set(candidates[net])), net)):
        if net in straps:
            continue
        points = sorted(set(home.get(net, (0, []))[1])) or sorted(set(candidates[net])) or [centre]
        middle = sum(points) / len(points)
        nearby = [on_grid(middle) + step * sign for step in range(0, inner, 100) for sign in (1, -1)]
        nearby = [x for x in nearby if TIE + NMOS_MARGIN < x < TIE + inner - NMOS_MARGIN]
        for x in sorted(points, key=lambda point: abs(point - middle)) + sorted(set(candidates[net])) + nearby:
            if x <= limit.get(net, x) and all(abs(x - other) >= STRAP_SPACE for other in straps.values()):
                straps[net] = x
                break
        else:
            raise LayoutError(f"{name}: no free x for the strap of {net}")
    strap_points = {net: [] for net in straps}

    # TRACKS
    # Rows are given out per line, a track taking the lowest row free over its span.
    by_line = {}
    for track in tracks:
        if track["net"] in straps:
            track["x0"] = min(track["x0"], straps[track["net"]])
            track["x1"] = max(track["x1"], straps[track["net"]])
        by_line.setdefault(track["line"], []).append(track)
    for number, line_tracks in by_line.items():
        taken = {}
        for track in sorted(line_tracks, key=lambda track: track["x0"]):
            for row in track["rows"]:
                if all(track["x0"] - TRACK - 2 * TRACK_END > x1 or track["x1"] + TRACK + 2 * TRACK_END < x0
                       for x0, x1 in taken.get(row, [])):
                    taken.setdefault(row, []).append((track["x0"], track["x1"]))
                    track["y"] = row
                    break
            else:
                raise LayoutError(f"{name}: line {number} has no free track row for {track['net']}")
        for track in line_tracks:
            y = track["y"]
            drawing.box(METAL2, track["x0"] - TRACK_END, y - TRACK // 2, track["x1"] + TRACK_END, y + TRACK // 2)
            for x in track["xs"]:
                drawing.box(METAL1, x - 105, y - 145, x + 105, y + 145)
                drawing.via1(x, y)
            if track["net"] in straps:
                drawing.via2(straps[track["net"]], y)
                strap_points[track["net"]].append(y)

    # GATE BARS
    # A bar stays over its own heads, because a dummy's shorted head may sit
    # beside it, and reaches a strap outside its span on Metal2.
    for bar in bars:
        net = bar["net"]
        for other in bars:
            if other is not bar and (other["line"], other["side"]) == (bar["line"], bar["side"]) \
                    and other["x0"] < bar["x1"] + 300 and bar["x0"] < other["x1"] + 300:
                raise LayoutError(f"{name}: gate bars {net} and {other['net']} of line {bar['line']} overlap")
        drawing.box(METAL1, bar["x0"], bar["y"] - 150, bar["x1"], bar["y"] + 150)
        if net not in straps:
            continue
        x = straps[net]
        if bar["x0"] + PAD <= x <= bar["x1"] - PAD:
            pad_via1(drawing, x, bar["y"], metal1=False)
        else:
            end = bar["x0"] + PAD if x < bar["x0"] else bar["x1"] - PAD
            drawing.via1(end, bar["y"])
            drawing.box(METAL2, min(end, x) - PAD, bar["y"] - PAD, max(end, x) + PAD, bar["y"] + PAD)
        drawing.via2(x, bar["y"])
        strap_points[net].append(bar["y"])

    # RESISTOR ENDS
    # The ports leave the left heads on Metal1, and the dummies join the ring's right side.
    for net, port_y in group["ports"]:
        x, y = straps[net], group_y + port_y
        drawing.box(METAL1, x - PAD, y - 150, group_x + group["left"] + 150, y + 150)
        pad_via1(drawing, x, y, metal1=False)
        drawing.via2(x, y)
        strap_points[net].append(y)
    for dummy_y in group["dummies"]:
        y = group_y + dummy_y
        drawing.box(METAL1, group_x + group["right"] - 150, y - 150, ring_right - TIE + TIE_METAL[1], y + 150)

    # TIES AND WELL
    # The tie strip at the well edge stops at the notch, and its Metal1 joins the ring's left side.
    for tie_y, _, tie_right in ties[1:]:
        tie(drawing, "nmos", TIE + TRACK, tie_right, tie_y, metal=(TIE_METAL[0], tie_right))
        drawing.box(PSD, TIE, tie_y - 30, tie_right + 30, tie_y + TIE + 30)
    for tie_y, tie_left, tie_right in ties:
        x = straps["vss"]
        if tie_left + PAD <= x <= tie_right - PAD:
            pad_via1(drawing, x, tie_y + TIE // 2, metal1=False)
            drawing.via2(x, tie_y + TIE // 2)
            strap_points["vss"].append(tie_y + TIE // 2)
    split = lines[beside + 1]["base"] - WELL_MARGIN_REF
    drawing.box(NWELL, well_left, ntaps[0][0] - 300, notch, split)
    drawing.box(NWELL, well_left, split, well_right, ntaps[-1][0] + TIE + 300)
    for tie_y, tie_left, tie_right in ntaps:
        tie(drawing, "pmos", tie_left, tie_right, tie_y)
        x = straps["vdd"]
        if not tie_left + PAD <= x <= tie_right - PAD:
            raise LayoutError(f"{name}: the vdd strap misses the well tie at {tie_y / 1000:g} um")
        pad_via1(drawing, x, tie_y + TIE // 2, metal1=False)
        drawing.via2(x, tie_y + TIE // 2)
        strap_points["vdd"].append(tie_y + TIE // 2)
    ring(drawing, 0, 0, ring_right, ring_top)

    # STRAPS AND PINS
    for net, x in straps.items():
        points = strap_points[net]
        if not points:
            raise LayoutError(f"{name}: the strap of {net} reaches nothing")
        low, high = min(points) - PAD, max(points) + PAD
        if high - low < 2 * TRACK + 2 * PAD:
            high = low + 2 * TRACK + 2 * PAD
        if net in ports:
            pin(drawing, METAL3_PIN, net, x - TRACK // 2, low, x + TRACK // 2, high)
        drawing.box(METAL3, x - TRACK // 2, low, x + TRACK // 2, high)

    drawing.centres = centres
    return drawing


def main():
    GDS_DIR.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    for name in CELLS:
        drawers = {"puktrim_trim_dac": draw_dac, "puktrim_trim_ref": draw_ref}
        drawing = drawers.get(name, draw_cell)(name)
        path = GDS_DIR / f"{name}.gds"
        drawing.layout.write(str(path), options)
        box = drawing.top.dbbox()
        print(f"{name}: {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.0f} um^2, "
              f"{path.relative_to(ROOT)}")
        for first, second in MATCHED[name]:
            dx, dy = centroid_offset(drawing.centres, first, second)
            print(f"  {first}/{second} centroid offset {dx:+.2f}, {dy:+.2f} um")


main()
