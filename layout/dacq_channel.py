#!/usr/bin/env python3
import argparse
import collections
import dataclasses
import math
import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICKOX = (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}  # 6 is TopMetal1
CUT = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}  # 5 is TopVia1
TEXT = 25

# RULES
GRID = 0.005
CUT_SIZE = {1: 0.19, 2: 0.19, 3: 0.19, 4: 0.19, 5: 0.42}
CUT_SPACE = {1: 0.22, 2: 0.22, 3: 0.22, 4: 0.22, 5: 0.42}
PAD = 0.4  # a single cut's pad, above the minimum area of Metal2 to Metal5
WIRE = 0.4
SPACE = 0.6  # between straight tracks
TIMING_SPACE = 1.2  # between a lane that holds a timing net and the next, where coupling would load the net
WIDE = {"VQ", "VDD", "VSS", "CATH"}
DEVICE_GAP = 2.6
WELL = 0.62  # NWell around thick-oxide P+ and ties (NW.c1, NW.e1)
HV_GAP = 10.0  # from a VQ well to a row at another potential
GAP = 4.0  # between wells and rows of the 3.3 V domain
RISER_SPACE = 1.4  # between risers, wider than the tracks' because risers run long and side by side
RAIL = 12  # a net on more devices than this is a rail, and does not steer the placement
TIMING = {"ramp", "qn", "det", "det_hi", "keep", "rch_b", "qp", "rch", "pre", "sense", "cath"}
TIMING_WEIGHT = 12.0  # their pull on the placement against that of other nets
LINE_GAP = 0.8  # between the strips of a resistor ladder
STUB_PITCH = 1.0
LADDER_LINE = 100.0  # longest rppd line of a ladder

# FLOORPLAN
# Two bands of columns, left to right, face one corridor of Metal3 tracks. The blocks of a column
# are drawn bottom up as one stack of rows, and every net that leaves a column drops to the corridor
# on Metal4. A block marked "~" has its rows upside down, and a column that holds a block in
# MIRRORED is turned over about its vertical axis. The midrail sends its nets upwards, so it lies
# at the foot of a lower column.
BELOW = [["dacq_holdoff"], ["dacq_midrail", "dacq_shift_up", "dacq_stack~"]]
ABOVE = [["dacq_shift_dn"], ["dacq_comparator"]]
MIRRORED = {"dacq_holdoff", "dacq_shift_dn"}
COLUMN_GAP = HV_GAP


def timing(net):
    return net.split(".")[-1].lower() in TIMING


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    return f"{value:g}u"


class Sheet:
    """Draws into one cell, offset by (x, y) um."""

    def __init__(self, cell, x=0.0, y=0.0):
        self.cell = cell
        self.layout = cell.layout()
        self.x = x
        self.y = y

    def rect(self, layer, left, bottom, right, top):
        left, right = sorted((left, right))
        bottom, top = sorted((bottom, top))
        box = db.DBox(snap(left + self.x), snap(bottom + self.y), snap(right + self.x), snap(top + self.y))
        self.cell.shapes(self.layout.layer(*layer)).insert(box)

    def label(self, level, text, x, y):
        layer = self.layout.layer(METAL[level][0], TEXT)
        self.cell.shapes(layer).insert(db.DText(text, snap(x + self.x), snap(y + self.y)))

    def place(self, name, params, x, y, rotation=0):
        device = self.layout.create_cell(name, "SG13_dev", params)
        if device is None:
            raise SystemExit(f"SG13_dev has no PCell {name}")
        moved = db.DCplxTrans(1, 90 * rotation, False, snap(x + self.x), snap(y + self.y))
        self.cell.insert(db.DCellInstArray(device.cell_index(), moved))
        return Placed(self, device, db.DCplxTrans(-self.x, -self.y) * moved)

    def cuts(self, level, x, y, columns=1, rows=1):
        size, pitch = CUT_SIZE[level], CUT_SIZE[level] + CUT_SPACE[level]
        width, height = columns * pitch - CUT_SPACE[level], rows * pitch - CUT_SPACE[level]
        for column in range(columns):
            for row in range(rows):
                left, bottom = x - width / 2 + column * pitch, y - height / 2 + row * pitch
                self.rect(CUT[level], left, bottom, left + size, bottom + size)
        return width, height

    def via(self, lower, upper, x, y, columns=1, rows=1):
        """Cuts from metal lower up to metal upper, with a pad on every metal between."""
        for level in range(lower, upper):
            if level == 5:
                self.cuts(5, x, y)
                self.rect(METAL[5], x - 0.31, y - 0.31, x + 0.31, y + 0.31)
                self.rect(METAL[6], x - 0.82, y - 0.82, x + 0.82, y + 0.82)
                continue
            width, height = self.cuts(level, x, y, columns, rows)
            half_x, half_y = max(PAD, width + 0.1) / 2, max(PAD, height + 0.1) / 2
            for metal in (level, level + 1):
                self.rect(METAL[metal], x - half_x, y - half_y, x + half_x, y + half_y)


class Placed:
    """A PCell instance, read back in the sheet's coordinates."""

    def __init__(self, sheet, device, moved):
        self.layout = sheet.layout
        self.device = device
        self.moved = moved

    def boxes(self, layer):
        region = db.Region(self.device.begin_shapes_rec(self.layout.layer(*layer))).merged()
        boxes = [self.moved * polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()]
        return sorted(boxes, key=lambda box: (box.left, box.bottom))

    def extent(self, layer):
        extent = db.DBox()
        for box in self.boxes(layer):
            extent += box
        return extent


@dataclasses.dataclass
class Terminal:
    net: str
    x: float
    y: float
    up: bool  # its track lies above it
    on_metal2: bool = False


# DEVICES
def mos(sheet, kind, x, y, w, l, ng, gate, drain, source):
    """One MOS PCell with its gate bar, source bus and drain bar; returns its active and terminals."""
    device = sheet.place("nmosHV" if kind == "n" else "pmosHV", {"w": um(w), "l": um(l), "ng": ng}, x, y)
    active = device.extent(ACTIV)
    strips = device.boxes(METAL[1])
    fingers = device.boxes(GATPOLY)
    bottom, top = active.bottom, active.top
    tab = active.left - 0.9

    # GATE BAR
    # The PCell leaves its fingers uncontacted. A poly bar above the active joins them, and
    # keeps its contacts 0.31 um from the active (Cnt.e) and its Metal1 0.24 um from the strips.
    sheet.rect(GATPOLY, tab, top + 0.10, fingers[-1].right, top + 0.62)
    sheet.rect(METAL[1], tab, top + 0.24, fingers[-1].right, top + 0.54)
    position = tab + 0.1
    while position + 0.16 <= fingers[-1].right - 0.07:
        sheet.rect(CONT, position, top + 0.31, position + 0.16, top + 0.47)
        position += 0.4

    # SOURCE BUS
    sources, drains = strips[0::2], strips[1::2]
    for strip in sources:
        sheet.rect(METAL[1], strip.left, bottom - 0.5, strip.right, bottom)
    sheet.rect(METAL[1], tab, bottom - 0.8, sources[-1].right, bottom - 0.5)
    middle = (bottom + top) / 2

    if gate == drain == source:
        # DUMMY
        # Gate and drain are shorted to the source in place, so LVS drops the device.
        sheet.via(1, 2, tab + 0.2, top + 0.39)
        sheet.via(1, 2, tab + 0.2, bottom - 0.65)
        sheet.rect(METAL[2], tab, bottom - 0.65, tab + 0.4, top + 0.39)
        sheet.rect(METAL[1], tab, bottom - 0.8, active.right + 0.9, bottom - 0.5)
        sheet.via(1, 2, active.right + 0.7, bottom - 0.65)
        sheet.rect(METAL[2], active.right + 0.5, bottom - 0.65, active.right + 0.9, middle)
        for strip in drains:
            centre = (strip.left + strip.right) / 2
            sheet.rect(METAL[1], centre - 0.145, middle - 0.2, centre + 0.145, middle + 0.2)
            sheet.cuts(1, centre, middle)
        first_drain = (drains[0].left + drains[0].right) / 2
        sheet.rect(METAL[2], first_drain - 0.2, middle - 0.2, active.right + 0.9, middle + 0.2)
        return active, [Terminal(source, tab + 0.2, bottom - 0.65, False, on_metal2=True)]

    # DRAIN BAR
    # The strips are as narrow as a contact, so each Via1 gets its own Metal1 pad.
    height = max(0.4, min(top - bottom - 0.6, 4.0))
    rows = max(1, int((height + 0.06) // 0.45))
    first = middle - (rows - 1) * 0.45 / 2
    reach = 0.145 if rows > 1 else 0.2  # a lone pad on a short strip needs 0.09 um2 of Metal1 (M1.d)
    for strip in drains:
        centre = (strip.left + strip.right) / 2
        sheet.rect(METAL[1], centre - 0.145, first - reach, centre + 0.145, first + (rows - 1) * 0.45 + reach)
        for row in range(rows):
            sheet.cuts(1, centre, first + row * 0.45)
    left = (drains[0].left + drains[0].right) / 2 - 0.2
    sheet.rect(METAL[2], left, middle - height / 2, active.right + 1.1, middle + height / 2)

    return active, [Terminal(gate, tab + 0.2, top + 0.39, True),
                    Terminal(drain, active.right + 0.7, middle, True, on_metal2=True),
                    Terminal(source, tab + 0.2, bottom - 0.65, False)]


def tie(sheet, kind, left, bottom, length, net):
    """The tie of a row of kind, contacted at its right end."""
    if kind == "p":
        placed = sheet.place("ntap1", {"w": f"{length}u", "l": "1u"}, left, bottom)
    else:
        placed = sheet.place("ptap1", {"w": f"{length}u", "l": "0.78u"}, left, bottom)
    active = placed.extent(ACTIV)
    return active, Terminal(net, active.right - 0.4, (active.bottom + active.top) / 2, False)


def tie_height(kind):
    return 1.0 if kind == "p" else 0.78


def resistor(sheet, x, base, device):
    """An rppd turned a quarter, running along x from its left end."""
    end_a, end_b = device.nodes[:2]
    placed = sheet.place("rppd", {"w": um(device.w), "l": um(device.l), "b": 0}, x + 0.61, base + 1.2, rotation=3)
    pads = placed.boxes(METAL[1])
    first, last = pads[0].center(), pads[-1].center()
    return placed.extent(PSD), [Terminal(end_a, first.x, first.y, False), Terminal(end_b, last.x, last.y, True)]


def capacitor(sheet, x, base, device):
    """A cmim with its top plate taken off to the left and its bottom plate to the right."""
    top_net, bottom_net = device.nodes[:2]
    left = x + 2.6
    placed = sheet.place("cmim", {"w": um(device.w), "l": um(device.l)}, left, base + 0.6)
    plate = placed.extent(METAL[5])
    centre = (plate.bottom + plate.top) / 2

    # TOP PLATE
    top_x = plate.left - 1.8
    sheet.via(2, 6, top_x, centre)
    sheet.rect(METAL[6], top_x - 0.82, centre - 0.82, plate.left + 2.0, centre + 0.82)

    # BOTTOM PLATE
    bottom_x = plate.right + 1.0
    sheet.rect(METAL[5], plate.right - 0.5, centre - 0.3, bottom_x + 0.3, centre + 0.3)
    sheet.via(2, 5, bottom_x, centre)

    extent = db.DBox(top_x - 0.82, plate.bottom, bottom_x + 0.3, plate.top)
    return extent, [Terminal(top_net, top_x, centre, True, on_metal2=True),
                    Terminal(bottom_net, bottom_x, centre, True, on_metal2=True)]


def ladder(sheet, x, base, device):
    """A string of rppd segments folded into lines of the longest segment's length, with a dummy line
    above and below. Series joins are Metal1 straps, and only the nets in device.exported leave it.
    A segment longer than LADDER_LINE is drawn as equal pieces in series, which LVS merges back."""
    segments = []
    for (entry, exit), segment in chain(device.devices):
        pieces = math.ceil(segment.l / LADDER_LINE - 1e-6)
        nets = [entry] + [f"{segment.name}.{index}" for index in range(1, pieces)] + [exit]
        for index in range(pieces):
            segments.append(((nets[index], nets[index + 1]), dataclasses.replace(segment, l=snap(segment.l / pieces))))
    full = max(segment.l for _, segment in segments)
    lines = [[]]
    for entry in segments:
        if lines[-1] and sum(segment.l for _, segment in lines[-1]) + entry[1].l > full * 1.001:
            lines.append([])
        lines[-1].append(entry)
    width = {segment.w for _, segment in segments}
    if len(width) != 1:
        raise SystemExit(f"{device.devices[0].name}: the ladder's segments differ in width")
    (width,) = width
    dummy = Device("dummy", "rppd", [device.dummy, device.dummy, device.dummy], width, full, 1, 1)
    left = x + 0.61 + 0.6 + (len(device.exported) + 2) * STUB_PITCH
    right = left + full

    # STRIPS
    # The string's first line runs left to right from the left edge, the next right to left from
    # the right edge and so on, so every turn lies at one end.
    pitch = 0.9 + LINE_GAP
    heads = 1.22  # both contact heads of an rppd PCell
    pads = []  # (net, pad) at each end of each segment, in chain order
    dummies = []
    for index, line in enumerate([[(None, dummy)]] + lines + [[(None, dummy)]]):
        y = base + 0.7 + index * pitch
        span = sum(segment.l + heads for _, segment in line) + LINE_GAP * (len(line) - 1) - heads
        forward = index % 2 == 1 or index in (0, len(lines) + 1)
        cursor = left if forward else right - span
        placed = []
        for entry, segment in (line if forward else line[::-1]):
            strip = sheet.place("rppd", {"w": um(segment.w), "l": um(segment.l), "b": 0}, cursor, y, rotation=3)
            first, last = strip.boxes(METAL[1])[0], strip.boxes(METAL[1])[-1]
            placed.append((entry, segment, first, last))
            cursor += segment.l + heads + LINE_GAP
        if not forward:
            placed = [(entry, segment, last, first) for entry, segment, first, last in placed[::-1]]
        if line[0][0] is None:
            dummies += placed[0][2:]
            continue
        for entry, _, first, last in placed:
            pads += [(entry[0], first), (entry[1], last)]

    # STRAPS
    # Neighbouring ends of one net are joined, in line or across a turn. Across a turn the strap
    # runs along the outer pad's column, so it passes no other line.
    joined = {}
    for net, pad in pads:
        joined.setdefault(net, []).append(pad)
    for net, boxes in joined.items():
        for one, other in zip(boxes, boxes[1:]):
            if abs(one.center().y - other.center().y) < 0.1:
                sheet.rect(METAL[1], min(one.left, other.left), one.bottom, max(one.right, other.right), one.top)
                continue
            outer = one if abs(one.center().x - (left + right) / 2) > abs(other.center().x - (left + right) / 2) else other
            inner = other if outer is one else one
            sheet.rect(METAL[1], outer.left, min(one.bottom, other.bottom), outer.right, max(one.top, other.top))
            sheet.rect(METAL[1], min(inner.left, outer.left), inner.bottom, max(inner.right, outer.right), inner.top)

    # EXPORTS
    # A net leaves on a Metal1 stub to a column of its own beyond the ladder's end, or straight from
    # a join inside a line. Its Metal2 drop then crosses only Metal1 and the strips.
    extent = db.DBox()
    for pad in [pad for _, pad in pads] + dummies:
        extent += pad
    middle = (extent.bottom + extent.top) / 2
    terminals, stubs = [], {"left": 0, "right": 0}
    leaving = [(net, boxes[0]) for net, boxes in joined.items() if net in device.exported]
    for net, pad in leaving + [(device.dummy, pad) for pad in dummies]:
        centre = pad.center()
        side = "left" if centre.x < left + 1.0 else "right" if centre.x > right - 1.0 else ""
        column = centre.x
        if side:
            step = 0.6 + stubs[side] * STUB_PITCH
            stubs[side] += 1
            column = extent.left - step if side == "left" else extent.right + step
            sheet.rect(METAL[1], min(column, centre.x), pad.bottom, max(column, centre.x), pad.top)
        terminals.append(Terminal(net, column, centre.y, centre.y > middle))
    reach = 0.6 + max(stubs.values()) * STUB_PITCH
    box = db.DBox(extent.left - reach, extent.bottom - 0.3, extent.right + reach, extent.top + 0.3)
    return box, terminals


def chain(devices):
    """Resistors in series order from one end of their string, each with its (entry, exit) nets."""
    counts = collections.Counter(net for device in devices for net in device.nodes[:2])
    ends = [net for net in counts if counts[net] == 1]
    if len(ends) != 2:
        raise SystemExit(f"{devices[0].name}: the ladder's resistors are not one string")
    start = [node for node in devices[0].nodes[:2] if node in ends]
    net = start[0] if start else ends[0]
    left, found = list(devices), []
    while left:
        segment = next(device for device in left if net in device.nodes[:2])
        left.remove(segment)
        following = segment.nodes[1] if segment.nodes[0] == net else segment.nodes[0]
        found.append(((net, following), segment))
        net = following
    return found


PASSIVES = {"rppd": resistor, "cap_cmim": capacitor, "ladder": ladder}
BLOCKING = {"cap_cmim"}  # passives whose via stacks hold Metal4


def row(sheet, kind, base, devices, passives=()):
    """MOS of one kind side by side, active bottoms at base, then any resistors and capacitors."""
    x = 0.0
    actives, terminals = [], []
    for _, w, l, ng, gate, drain, source in devices:
        active, found = mos(sheet, kind, x + 0.9, base, w, l, ng, gate, drain, source)
        actives.append(active)
        terminals += found
        x = active.right + DEVICE_GAP

    # PASSIVES
    # They lie on the substrate, clear of the row's well and thick oxide.
    extents = []
    x = actives[-1].right + 1.6 + WELL + 4.0 if actives else 0.0
    for device in passives:
        extent, found = PASSIVES[device.model](sheet, x, base, device)
        extents.append((extent, device.model in BLOCKING))
        terminals += found
        x = extent.right + 4.0
    return actives, extents, terminals


# NETLISTS
@dataclasses.dataclass
class Device:
    name: str
    model: str
    nodes: list
    w: float
    l: float
    ng: int
    m: int


@dataclasses.dataclass
class Ladder:
    devices: list
    exported: set
    dummy: str
    model: str = "ladder"


SCALE = {"u": 1.0, "n": 1e-3, "m": 1e3}


def size(text):
    text = text.lower()
    return float(text[:-1]) * SCALE[text[-1]] if text[-1] in SCALE else float(text) * 1e6


def library():
    """Every .subckt under cells/, by name: its ports and the words of its lines."""
    folder = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "cells")
    found = {}
    for name in sorted(os.listdir(folder)):
        if not name.endswith(".sp"):
            continue
        lines = []
        for line in open(os.path.join(folder, name)):
            line = line.split("$")[0].strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                current = words[1]
                found[current] = ([word for word in words[2:] if "=" not in word], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current:
                found[current][1].append(words)
    return found


def instances(cell, cells):
    """The subcircuit calls of a cell: (name, model, nodes)."""
    found = []
    for words in cells[cell][1]:
        nodes = [word for word in words[1:] if "=" not in word]
        if words[0].lower().startswith("x") and nodes[-1] in cells:
            found.append((words[0], nodes[-1], nodes[:-1]))
    return found


def flatten(cell, cells, prefix="", nets=None):
    """The devices of a cell with every subcircuit under it opened, named x1.x2.name, on nets x1.x2.net.
    Ideal elements are left out, since a drawing has none."""
    ports, lines = cells[cell]
    nets = nets if nets is not None else {port: port for port in ports}

    def net(name):
        return nets.get(name, prefix + name)

    devices = []
    for words in lines:
        if not words[0].lower().startswith("x"):
            continue
        values = dict(word.split("=") for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes.pop()
        if model in cells:
            inner = dict(zip(cells[model][0], map(net, nodes)))
            devices += flatten(model, cells, f"{prefix}{words[0]}.", inner)
            continue
        devices.append(Device(prefix + words[0], model, [net(node) for node in nodes], size(values.get("w", "0u")),
                              size(values.get("l", "0u")), int(values.get("ng", 1)), int(values.get("m", 1))))
    return devices


def kind_of(device):
    return {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}.get(device.model)


def matched(order, units, devices, dummy):
    """A matched set drawn as one single-finger MOS per unit, in order, with a shorted dummy at each end.
    A device's width is shared evenly among its units."""
    found = {letter: devices[name] for letter, name in units.items()}
    counts = {letter: order.count(letter) for letter in units}
    for letter, device in found.items():
        if counts[letter] % (device.ng * device.m):
            raise SystemExit(f"{order} has {counts[letter]} units of {device.name}, not a multiple of {device.ng * device.m}")
    sizes = {(round(device.w * device.m / counts[letter], 4), device.l) for letter, device in found.items()}
    if len(sizes) != 1:
        raise SystemExit(f"{', '.join(units.values())} differ in unit size")
    (w, l), = sizes
    placed = []
    for index, letter in enumerate(order):
        drain, gate, source = found[letter].nodes[:3]
        placed.append((f"{found[letter].name}_{index}", w, l, 1, gate, drain, source))
    end = ("dummy", w, l, 1, dummy, dummy, dummy)
    return [end] + placed + [end]


@dataclasses.dataclass
class Row:
    kind: str
    tie: str
    devices: list = dataclasses.field(default_factory=list)  # (name, w, l, ng, gate, drain, source)
    passives: list = dataclasses.field(default_factory=list)
    draw: object = None  # a row of its own kind: draw(sheet, bottom) gives terminals, top, right, extents
    fixed: int = 0  # leading devices, the matched sets, that keep their places
    nets: set = dataclasses.field(default_factory=set)  # those that a row of its own kind reaches


def rows_of(devices, plan, rename, outside):
    """Rows from a block's devices, which are named and connected as rename makes its schematic's names.
    A plan row takes matched sets, then what its list names: the MOS of its kind and bulk ("mos") or
    those whose names begin so ("x..."), the resistors and capacitors by model ("cap_cmim", or
    "cap_cmim:xstart" for those whose names begin so), or the rppd ladder. Rows that name their
    devices choose first, so a row that takes "mos" or a whole model takes what the others leave.
    outside holds the nets that leave the block."""
    rows, taken = {}, set()
    by_name = {device.name: device for device in devices}

    def greedy(index):
        return not callable(plan[index]) and any(item == "mos" or not item.startswith("x") and ":" not in item
                                                 for item in plan[index][3])

    # Matched sets are claimed before any row takes free devices.
    for index in range(len(plan)):
        for _, units in [] if callable(plan[index]) else plan[index][2]:
            taken |= {id(by_name[rename(name)]) for name in units.values()}

    for index in sorted(range(len(plan)), key=greedy):
        if callable(plan[index]):
            rows[index] = plan[index](devices, rename)
            taken |= {id(device) for device in devices}
            continue
        kind, tie_net, sets, rest = plan[index]
        tie_net = rename(tie_net)
        found = rows[index] = Row(kind, tie_net)
        for order, units in sets:
            units = {letter: rename(name) for letter, name in units.items()}
            found.devices += matched(order, units, by_name, tie_net)
            taken |= {id(by_name[name]) for name in units.values()}
        found.fixed = len(found.devices)
        for device in devices:
            if id(device) in taken:
                continue
            wanted = "mos" in rest or any(device.name.startswith(rename(item)) for item in rest if item.startswith("x"))
            if wanted and kind_of(device) == kind and device.nodes[3] == tie_net:
                drain, gate, source = device.nodes[:3]
                found.devices.append((device.name, device.w * device.m, device.l, device.ng * device.m, gate, drain, source))
                taken.add(id(device))
            elif any(device.model == model and device.name.startswith(rename(prefix) if prefix else "")
                     for model, _, prefix in (item.partition(":") for item in rest)):
                found.passives.append(device)
                taken.add(id(device))
        if "ladder" in rest:
            strings = [device for device in devices if device.model == "rppd" and id(device) not in taken]
            inner = {net for device in strings for net in device.nodes[:2]}
            ladder_ids = {id(device) for device in strings}
            used = {net for device in devices if id(device) not in ladder_ids for net in device.nodes}
            found.passives.append(Ladder(strings, {net for net in inner if net in used or net in outside}, rename("VSS")))
            taken |= ladder_ids
    if missing := [device.name for device in devices if id(device) not in taken]:
        raise SystemExit(f"no row for {', '.join(missing)}")
    return [rows[index] for index in range(len(plan))]


# TRACKS
def width(net):
    return 1.0 if net in WIDE else WIRE


def lane_gap(lower, upper):
    return TIMING_SPACE if any(timing(net) for _, tracks in (lower, upper) for net, _, _ in tracks) else SPACE


def lane_centres(lanes, base):
    """The y of each lane's centre from base upwards, and the top edge of the last."""
    centres, edge = [], base
    for index, (lane_width, _) in enumerate(lanes):
        edge += lane_gap(lanes[index - 1], lanes[index]) if index else 0.0
        centres.append(edge + lane_width / 2)
        edge += lane_width
    return centres, edge


def height(lanes):
    return lane_centres(lanes, 0.0)[1]


def drop(sheet, terminal, track_y):
    """Metal2 from a terminal straight to its Metal3 track."""
    half = (0.8 if terminal.net in WIDE else WIRE) / 2
    if not terminal.on_metal2:
        sheet.via(1, 2, terminal.x, terminal.y)
    end = track_y + (-0.2 if terminal.up else 0.2)
    sheet.rect(METAL[2], terminal.x - half, terminal.y, terminal.x + half, end)
    sheet.via(2, 3, terminal.x, track_y, 2 if terminal.net in WIDE else 1)


def lanes_of(terminals, risers):
    """Tracks packed into lanes, left edge first; returns [(width, [(net, left, right)])]."""
    spans = {}
    for terminal in terminals:
        low, high = spans.get(terminal.net, (terminal.x, terminal.x))
        spans[terminal.net] = (min(low, terminal.x), max(high, terminal.x))
    for net in spans:
        if net in risers:
            spans[net] = (min(spans[net][0], risers[net]), max(spans[net][1], risers[net]))
    lanes = []
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
        track = (net, low - 0.6, high + 0.6)
        for index, (lane_width, tracks) in enumerate(lanes):
            if tracks[-1][2] + SPACE <= track[1]:
                lanes[index] = (max(lane_width, width(net)), tracks + [track])
                break
        else:
            lanes.append((width(net), [track]))
    return lanes


def channel(sheet, terminals, lanes, base, risers):
    """The lanes of Metal3 tracks, from base upwards; returns {net: (left end, y)}."""
    tracks = {}
    for y, (lane_width, lane) in zip(lane_centres(lanes, base)[0], lanes):
        for net, left, right in lane:
            if net in risers:
                sheet.via(3, 4, risers[net], y, *((2, 2) if net in WIDE else (1, 1)))
            sheet.rect(METAL[3], left, y - width(net) / 2, right, y + width(net) / 2)
            tracks[net] = (left, y)
    for terminal in terminals:
        drop(sheet, terminal, tracks[terminal.net][1])
    return tracks


def ordered(names):
    return list(dict.fromkeys(names))


def lay_row(sheet, plan, tie_bottom):
    """The tie, the MOS and the passives of one row, under one thick oxide and, for PMOS, one well.
    Returns its terminals, top, right end and the extents that risers must avoid."""
    if plan.draw:
        part = Sheet(sheet.cell, sheet.x, sheet.y + tie_bottom)
        terminals, top, right, extents = plan.draw(part)
        moved = [dataclasses.replace(terminal, y=terminal.y + tie_bottom) for terminal in terminals]
        return moved, top + tie_bottom, right, [box.moved(db.DVector(0, tie_bottom)) for box in extents]
    kind = plan.kind
    if not plan.devices:
        _, extents, terminals = row(sheet, kind, tie_bottom, [], plan.passives)
        top = max(extent.top for extent, _ in extents)
        right = max(extent.right for extent, _ in extents)
        return terminals, top, right, [extent for extent, blocks in extents if blocks]
    base = tie_bottom + tie_height(kind) + 1.3
    actives, extents, terminals = row(sheet, kind, base, plan.devices, plan.passives)
    tie_active, tie_terminal = tie(sheet, kind, 0.0, tie_bottom, snap(actives[-1].right + 1.6), plan.tie)
    top = max(box.top for box in actives + [extent for extent, _ in extents])
    right = max([extent.right for extent, _ in extents] + [tie_active.right + 0.6])
    sheet.rect(THICKOX, -0.6, tie_bottom - 0.5, tie_active.right + 0.6, top + 0.9)
    if kind == "p":
        sheet.rect(NWELL, -WELL, tie_bottom - WELL, tie_active.right + WELL, top + WELL)
    return terminals + [tie_terminal], top, right, [extent for extent, blocks in extents if blocks]


def draw_rows(sheet, rows, ports, pins=(), downwards=False):
    """Rows stacked upwards, each between a channel of tracks below and one above. The nets in pins
    leave on Metal4 at the top edge, or at the bottom edge when downwards. Returns the labels of the
    ports, the x of every pin and the y of the edge that the pins reach."""

    # SKETCH
    # The rows are first drawn on a scratch sheet to learn where their terminals lie along x.
    scratch = db.Layout()
    scratch.technology_name = sheet.layout.technology_name
    scratch.dbu = sheet.layout.dbu
    probe = Sheet(scratch.create_cell("probe"))
    sketches = [lay_row(probe, plan, 0.0) for plan in rows]
    groups = [[terminal for terminal in terminals if terminal.up is up] for terminals, _, _, _ in sketches
              for up in (False, True)]
    everywhere = [net for group in groups for net in ordered(terminal.net for terminal in group)]
    shared = [net for net in ordered(everywhere) if everywhere.count(net) > 1 or net in pins]
    edge_group = -1 if downwards else len(groups)

    # RISERS
    # A net met in more than one channel climbs on Metal4 from its lowest channel to its highest,
    # where its tracks overlap if they do. Risers keep clear of each other where their reaches overlap,
    # and of the passives with via stacks in the rows that they cross.
    limit = max(right for _, _, right, _ in sketches)
    risers, reaches = {}, {}
    for net in sorted(shared, key=lambda net: -sum(any(t.net == net for t in group) for group in groups)):
        spans = [[terminal.x for terminal in group if terminal.net == net] for group in groups]
        present = [index for index, xs in enumerate(spans) if xs]
        reach = (min(present + [edge_group] * (net in pins)), max(present + [edge_group] * (net in pins)))
        lows = [min(xs) for xs in spans if xs]
        highs = [max(xs) for xs in spans if xs]
        blocked = [(box.left - 1.0, box.right + 1.0) for index, (_, _, _, extents) in enumerate(sketches)
                   if reach[0] <= 2 * index and reach[1] >= 2 * index + 1 for box in extents]
        aim = min((max(lows) + min(highs)) / 2, limit)
        for step in range(4000):
            x = snap(aim + (step + 1) // 2 * (1 if step % 2 else -1) * 0.2)
            clear = all(abs(x - other) >= (width(net) + width(taken)) / 2 + RISER_SPACE for taken, other in risers.items()
                        if reaches[taken][0] <= reach[1] and reach[0] <= reaches[taken][1])
            clear = clear and not any(low <= x <= high for low, high in blocked)
            if clear and -5.0 <= x <= limit:
                risers[net], reaches[net] = x, reach
                break
        else:
            raise SystemExit(f"no room for a riser of {net}")

    # ROWS
    # Bottom up: the lower tracks, the tie, the MOS and the upper tracks of each row.
    # A well keeps HV_GAP from the next row when that row is at another potential, far beyond NW.b1,
    # because VQ stands 6.6 V over the substrate and 3.3 V over a VDD well.
    y = 0.0
    tracks_of = {}
    previous = None
    for plan, (sketched, _, _, _) in zip(rows, sketches):
        below = lanes_of([terminal for terminal in sketched if not terminal.up], risers)
        above = lanes_of([terminal for terminal in sketched if terminal.up], risers)
        kind, tie_net = plan.kind, plan.tie
        lift = height(below) + 1.0 if below else 0.0
        if previous and "p" in (kind, previous[0]) and (kind, tie_net) != previous[:2]:
            edge = y + lift - (WELL if kind == "p" else 0.0)
            gap = HV_GAP if "VQ" in (tie_net, previous[1]) else GAP
            y += max(0.0, previous[2] + gap - edge)
        terminals, top, _, _ = lay_row(sheet, plan, y + lift)
        previous = (kind, tie_net, top + (WELL if kind == "p" else 0.0))
        for group, lanes, base in (([terminal for terminal in terminals if not terminal.up], below, y),
                                   ([terminal for terminal in terminals if terminal.up], above, top + 1.4)):
            for net, track in channel(sheet, group, lanes, base, risers).items():
                tracks_of.setdefault(net, []).append(track)
        y = top + 1.4 + height(above) + 1.5

    pin_y = -1.0 if downwards else y
    for net, x in risers.items():
        ys = [y for _, y in tracks_of[net]] + [pin_y] * (net in pins)
        reach = width(net) / 2 + 0.05
        sheet.rect(METAL[4], x - width(net) / 2, min(ys) - reach, x + width(net) / 2, max(ys) + reach)

    labels = {}
    for net in ports:
        if net not in tracks_of:
            raise SystemExit(f"the port {net} reaches no device")
        left, y = tracks_of[net][0]
        labels[net] = (3, left + 0.3, y)
    return labels, {net: risers[net] for net in pins}, pin_y


# MIDRAIL
def midrail(devices, rename):
    """The divider and its decoupling as one row, with VQ, VMID and VSS leaving upwards on Metal2."""
    top, middle, bottom = rename("VQ"), rename("VMID"), rename("VSS")
    strings = {tuple(device.nodes[:2]): device for device in devices if device.model == "rhigh"}
    plates = {tuple(device.nodes[:2]): device for device in devices if device.model == "cap_cmim"}
    if set(strings) != {(top, middle), (middle, bottom)} or set(plates) != {(top, middle), (middle, bottom)}:
        raise SystemExit("dacq_midrail: the drawing holds two rhigh strings and two cap_cmim, VQ to VMID to VSS")
    if len({(device.w, device.l) for device in strings.values()}) > 1 or len({(d.w, d.l) for d in plates.values()}) > 1:
        raise SystemExit("dacq_midrail: the drawing holds equal strings and equal plates")
    string, plate = strings[top, middle], plates[top, middle]

    def draw(sheet):
        return draw_midrail(sheet, string.w, string.l, plate.w, plate.l, top, middle, bottom)

    return Row("n", bottom, draw=draw, nets={top, middle, bottom})


def draw_midrail(sheet, string_width, length, cap_width, cap_length, vq, vmid, vss):
    pitch = 2.0
    cap_gap = 3.0
    cap_bottom = 17.0
    bus_bottom, bus_top = 13.0, 15.0
    ties = (0.0, 10.5)

    # DIVIDER
    # Turned a quarter, each string runs along x from 0 to its length. The outer two are dummies on VSS.
    ends = []
    for index in range(4):
        placed = sheet.place("rhigh", {"w": um(string_width), "l": um(length), "b": 0}, 0.0, 3.0 + index * pitch,
                             rotation=3)
        pads = placed.boxes(METAL[1])
        ends.append((pads[0], pads[-1]))
    dummy_low, bottom_string, top_string, dummy_high = ends
    for bottom in ties:
        sheet.place("ptap1", {"w": um(length + 15), "l": "0.78u"}, -2.0, bottom)

    # STRAPS
    left_x = ends[0][0].center().x
    right_x = ends[0][1].center().x
    tie_low, tie_high = ties[0] + 0.5, ties[1] + 0.3
    sheet.rect(METAL[1], -1.5, tie_low, -1.0, tie_high)  # the ties must meet in metal, not only in the substrate
    sheet.rect(METAL[1], left_x - 0.15, tie_low, left_x + 0.15, bottom_string[0].top)
    sheet.rect(METAL[1], left_x - 0.15, dummy_high[0].bottom, left_x + 0.15, tie_high)
    sheet.rect(METAL[1], right_x - 0.15, tie_low, right_x + 0.15, dummy_low[1].top)
    sheet.rect(METAL[1], right_x - 0.15, bottom_string[1].bottom, right_x + 0.15, top_string[1].top)
    sheet.rect(METAL[1], right_x - 0.15, dummy_high[1].bottom, right_x + 0.15, tie_high)

    # CAPACITORS
    # The upper one (VQ over VMID) on the left, the lower one (VMID over VSS) on the right
    right_cap = cap_width + cap_gap
    for left in (0.0, right_cap):
        sheet.place("cmim", {"w": um(cap_width), "l": um(cap_length)}, left, cap_bottom)

    # VMID
    # A Metal5 bus below both plates joins the bottom plate of the upper capacitor to the top plate
    # of the lower one.
    riser = length + 3.0
    sheet.rect(METAL[5], 4.0, bus_bottom, riser + 1.0, bus_top)
    sheet.rect(METAL[5], 4.0, bus_bottom, cap_width - 4.0, cap_bottom - 0.6)
    sheet.rect(METAL[6], right_cap + 4.0, bus_bottom - 0.4, riser + 2.0, cap_bottom + 1.0)
    for x in range(int(right_cap) + 6, int(riser), 2):
        sheet.via(5, 6, x, (bus_bottom + bus_top) / 2)
    vmid_y = top_string[1].center().y
    sheet.via(1, 2, right_x, vmid_y)
    sheet.rect(METAL[2], right_x - 0.2, vmid_y - 0.2, riser + 0.3, vmid_y + 0.2)
    sheet.rect(METAL[2], riser - 0.3, vmid_y - 0.2, riser + 0.3, bus_bottom + 1.0)
    sheet.via(2, 5, riser, bus_bottom + 1.0, 2, 2)

    # VQ
    vq_x, vq_y = -4.0, top_string[0].center().y
    sheet.via(1, 2, left_x, vq_y)
    sheet.rect(METAL[2], vq_x - 0.3, vq_y - 0.2, left_x + 0.2, vq_y + 0.2)
    sheet.rect(METAL[2], vq_x - 0.3, vq_y - 0.2, vq_x + 0.3, bus_bottom + 1.0)
    sheet.via(2, 6, vq_x, bus_bottom + 1.0, 2, 2)
    sheet.rect(METAL[6], vq_x - 0.82, bus_bottom + 0.18, 3.0, cap_bottom + 1.0)

    # VSS
    vss_x = right_cap + cap_width + 3.0
    sheet.rect(METAL[1], vss_x - 0.3, tie_high - 0.2, vss_x + 0.3, cap_bottom + 0.5)
    sheet.via(1, 5, vss_x, cap_bottom + 0.5, 2, 2)
    sheet.rect(METAL[5], right_cap + cap_width, cap_bottom - 0.6, vss_x + 1.0, cap_bottom + 1.5)

    top = cap_bottom + cap_length + 0.6
    terminals = [Terminal(vq, vq_x, bus_bottom + 1.0, True, on_metal2=True),
                 Terminal(vmid, riser, bus_bottom + 1.0, True, on_metal2=True),
                 Terminal(vss, vss_x, cap_bottom + 0.5, True, on_metal2=True)]
    return terminals, top, vss_x + 1.0, [db.DBox(vq_x - 1.0, 0.0, vss_x + 1.0, top)]


# PLANS
SEQUENCER = ["xt3", "xa", "xf", "xar", "xr1", "xr2", "xhr", "xrun"] + [f"xq{index}" for index in range(1, 7)] \
    + [f"xl{index}" for index in range(1, 9)]
TRIP_BIAS = [f"xtrip{index}.{name}" for index in (1, 3) for name in ("xtail", "xwarm", "xenable", "xsource")] + ["xtref"]

# Rows from the bottom up: (kind, tie net, matched sets, what else the row takes).
PLANS = {
    "dacq_midrail": [midrail],

    # The VSS row holds the quench switch and the NMOS keepers, the VDD well the pre-charge and the
    # M5 delay, the VQ well the active resistor and the recharge switch.
    "dacq_stack": [
        ("n", "VSS", [], ["mos"]),
        ("p", "VDD", [], ["mos"]),
        ("p", "VQ", [], ["mos", "cap_cmim"]),
    ],

    # The tail, hysteresis and reference mirrors share one row of 6u/10u units around the reference unit.
    "dacq_comparator": [
        ("p", "VQ", [], ["mos"]),
        ("n", "VSS", [], ["mos"]),
        ("n", "VSS", [("ABBAABBA", {"A": "xmin1", "B": "xmin2"})], ["xmtail1", "xmref", "xmhys1", "xmdiode", "xmsink",
                                                                  "rppd:xrref", "cap_cmim:xcref"]),
        ("n", "VSS", [("TTHTRHTT", {"T": "xmtail0", "H": "xmhys0", "R": "xmref0"})], []),
    ],

    # The VDD well sits below the substrate row and the VQ well above it.
    "dacq_shift_dn": [
        ("p", "VDD", [], ["mos"]),
        ("n", "VSS", [], ["mos", "cap_cmim"]),
        ("p", "VQ", [], ["mos"]),
    ],
    "dacq_shift_up": [
        ("n", "VSS", [], ["xrch.", "cap_cmim:xrch."]),
        ("n", "VSS", [], ["mos", "cap_cmim"]),
        ("p", "VDD", [], ["mos"]),
        ("p", "VQ", [], ["mos"]),
    ],

    # Not part of the channel. The channel bench feeds IB through it, as dacq_top does.
    "dacq_bias": [
        ("n", "VSS", [("AB", {"A": "xmin", "B": "xmfold"})], []),
        ("p", "VDD", [("abDcd", {"a": "xmp0", "b": "xmp1", "D": "xmpd", "c": "xmp2", "d": "xmp3"})], []),
    ],

    # The ladder lies alone at the bottom, outside, and the bias units above it sit around xbias
    # with the ramp legs and the trip legs alternating. The trip comparators' tails and sources
    # follow. The ramp's devices fill the next three rows, the VDD well with the ramp sources and
    # the second comparator's pair, a second VDD well with the first pair and the ramp capacitor, and
    # the NMOS clear switch, each pair interdigitated. The sequencer and the output drivers lie at
    # the top, next to the corridor.
    "dacq_holdoff": [
        ("n", "VSS", [], ["ladder"]),
        ("n", "VSS", [], ["cap_cmim:xlevel", "cap_cmim:xhold", "cap_cmim:xthold"]),
        ("n", "VSS", [("aAbBXcCdD", {"a": "xleg1", "A": "xtleg1", "b": "xleg2", "B": "xtleg2", "X": "xbias",
                                     "c": "xleg3", "C": "xtleg3", "d": "xtleg5", "D": "xtleg4"})], []),
        ("p", "VDD", [("ABBA", {"A": "xtrip3.xin1", "B": "xtrip3.xin2"})], TRIP_BIAS),
        ("p", "VDD", [("ABRBA", {"A": "xsource1", "R": "xref", "B": "xsource2"})], ["xempty", "xtrip1.", "xtrip3."]),
        ("p", "VDD", [("ABBA", {"A": "xtrip1.xin1", "B": "xtrip1.xin2"})], ["cap_cmim:xcap"]),
        ("n", "VSS", [], ["xclear", "xempty", "xtrip1.", "xtrip3."]),
        ("n", "VSS", [], SEQUENCER + ["cap_cmim:xstart", "cap_cmim:xset5", "cap_cmim:xms7"]),
        ("p", "VDD", [], SEQUENCER),
        ("n", "VSS", [], ["mos"]),
        ("p", "VDD", [], ["mos"]),
        ("p", "VDDD", [], ["mos"]),
    ],
}


def block_rows(cell, cells, devices, entry, outside):
    """The rows of one block of cell, named and connected as in cell."""
    model = entry.rstrip("~")
    found = {block: (name, nodes) for name, block, nodes in instances(cell, cells)}
    name, nodes = found[model]
    nets = dict(zip(cells[model][0], nodes))

    def rename(text):
        return nets.get(text, f"{name}.{text}")

    inside = [device for device in devices if device.name.startswith(name + ".")]
    used = {net for device in devices if not device.name.startswith(name + ".") for net in device.nodes}
    plan = PLANS[model][::-1] if entry.endswith("~") else PLANS[model]
    return rows_of(inside, plan, rename, outside | used), {net for device in inside for net in device.nodes}


def terminal_nets(rows):
    nets = set()
    for plan in rows:
        nets.add(plan.tie)
        nets |= {net for entry in plan.devices for net in entry[4:]}
        for device in plan.passives:
            nets |= set(getattr(device, "nodes", [])[:2]) | set(getattr(device, "exported", ()))
        nets |= plan.nets
    return nets


def assemble(top, cell, cells):
    """The channel: its columns drawn as cells of their own, placed around the corridor, and flattened."""
    layout = top.layout()
    ports = cells[cell][0]
    blocks = [entry.rstrip("~") for column in BELOW + ABOVE for entry in column]
    models = [model for _, model, _ in instances(cell, cells)]
    if sorted(blocks) != sorted(models):
        raise SystemExit(f"{cell}: the floorplan holds {', '.join(sorted(blocks))}, the schematic {', '.join(sorted(models))}")
    devices = flatten(cell, cells)

    # COLUMNS
    columns, mirrored = [], []
    for band, entries in [(0, column) for column in BELOW] + [(1, column) for column in ABOVE]:
        mirrored.append(any(entry.rstrip("~") in MIRRORED for entry in entries))
        rows, nets = [], set()
        for entry in entries:
            found, inside = block_rows(cell, cells, devices, entry, set(ports))
            rows += found
            nets |= inside
        columns.append((band, rows, nets))
    pins_of = []
    for index, (band, rows, nets) in enumerate(columns):
        others = {net for other, (_, _, found) in enumerate(columns) if other != index for net in found}
        pins_of.append(sorted(nets & others & terminal_nets(rows)))

    pin_column = []

    def place(targets):
        """The columns drawn and placed side by side, with the upper band slid into place."""
        tiles = []
        for index, ((band, rows, nets), pins) in enumerate(zip(columns, pins_of)):
            tile = layout.create_cell(f"{cell}_column{index}")
            labels, xs, pin_y = draw_rows(Sheet(tile), arrange(rows, targets[index]), [net for net in ports if net in nets],
                                          pins, downwards=band == 1)
            tiles.append((band, tile, labels, xs, pin_y))

        # PLACEMENT
        # The lower columns hang from the corridor's floor at y = 0 and the upper ones stand on its roof.
        # A mirrored column is turned over about its vertical axis, to bring its pins to its right side.
        offsets, cursors = [], [0.0, 0.0]
        for (band, tile, _, _, _), flip in zip(tiles, mirrored):
            box = tile.dbbox().transformed(db.DTrans(db.DTrans.M90 if flip else db.DTrans.R0))
            offsets.append(db.DVector(snap(cursors[band] - box.left), snap(-box.top if band == 0 else -box.bottom)))
            cursors[band] += box.width() + COLUMN_GAP
        pins = [(net, offset.x + (-xs[net] if flip else xs[net]), pin_y + offset.y, band)
                for (band, _, _, xs, pin_y), offset, flip in zip(tiles, offsets, mirrored) for net in xs]
        pin_column[:] = [index for index, (_, _, _, xs, _) in enumerate(tiles) for _ in xs]

        # The upper band slides along the lower one to the place where the corridor's timing nets are shortest.
        def cost(shift):
            spans = {}
            for net, x, _, band in pins:
                x += shift if band == 1 else 0.0
                low, high = spans.get(net, (x, x))
                spans[net] = (min(low, x), max(high, x))
            return sum((high - low) * (TIMING_WEIGHT if timing(net) else 1.0) for net, (low, high) in spans.items())

        slack = cursors[0] - cursors[1]
        shift = min((snap(step * 0.5) for step in range(round(2 * min(0.0, slack)), round(2 * max(0.0, slack)) + 1)),
                    key=cost)
        offsets = [offset + db.DVector(shift if band == 1 else 0.0, 0) for offset, (band, *_) in zip(offsets, tiles)]
        pins = [(net, x + (shift if band == 1 else 0.0), y, band) for net, x, y, band in pins]
        return tiles, offsets, pins

    # A first placement shows where each net's other pins lie. The columns are then drawn again with
    # their devices on such nets drawn towards those pins, and placed again.
    tiles, offsets, pins = place([{} for _ in columns])
    targets = []
    for index, ((band, tile, _, xs, _), offset, flip) in enumerate(zip(tiles, offsets, mirrored)):
        found = {}
        for net in xs:
            others = [x for other, (name, x, _, _) in enumerate(pins) if name == net and pin_column[other] != index]
            if others:
                middle = sum(others) / len(others) - offset.x
                found[net] = -middle if flip else middle
        targets.append(found)
        layout.prune_cell(tile.cell_index(), -1)
    tiles, offsets, pins = place(targets)
    lanes = corridor_lanes(pins)
    floor = 1.0
    roof = max(floor + height(lanes) + 1.0, HV_GAP)
    for (band, tile, _, _, _), offset, flip in zip(tiles, offsets, mirrored):
        lift = db.DVector(0, roof if band == 1 else 0.0)
        top.insert(db.DCellInstArray(tile.cell_index(), db.DTrans(db.DTrans.M90 if flip else db.DTrans.R0, offset + lift)))

    # CORRIDOR
    sheet = Sheet(top)
    track_y = {}
    for y, (lane_width, lane) in zip(lane_centres(lanes, floor)[0], lanes):
        for net, left, right in lane:
            sheet.rect(METAL[3], left, y - width(net) / 2, right, y + width(net) / 2)
            track_y[net] = (left, y)
    # A lower and an upper pin of one net that nearly meet share one via and a bar at their track.
    vias = {}
    for net, x, y, band in sorted(pins, key=lambda pin: pin[1]):
        y += roof if band == 1 else 0.0
        reach = width(net) / 2 + 0.05
        track = track_y[net][1]
        sheet.rect(METAL[4], x - width(net) / 2, min(y, track) - reach, x + width(net) / 2, max(y, track) + reach)
        if net in vias and x - vias[net] < width(net) + 0.7:
            sheet.rect(METAL[4], vias[net] - width(net) / 2, track - reach, x + width(net) / 2, track + reach)
            continue
        sheet.via(3, 4, x, track, *((2, 2) if net in WIDE else (1, 1)))
        vias[net] = x

    labels = {}
    for (band, _, found, _, _), offset, flip in zip(tiles, offsets, mirrored):
        for net, (level, x, y) in found.items():
            labels.setdefault(net, (level, offset.x + (-x if flip else x), y + offset.y + (roof if band == 1 else 0.0)))
    for net in ports:
        if net in track_y:
            labels[net] = (3, track_y[net][0] + 0.3, track_y[net][1])
    top.flatten(1, True)
    return labels


def corridor_lanes(pins):
    """Corridor tracks in lanes, bottom up. Where a lower and an upper column's pins of two nets would
    meet on Metal4, the lower one's track lies below the upper one's."""
    spans = {}
    for net, x, _, _ in pins:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    below = collections.defaultdict(set)
    for net, x, _, band in pins:
        for other, other_x, _, other_band in pins:
            if band == 0 and other_band == 1 and net != other \
                    and abs(x - other_x) < (width(net) + width(other)) / 2 + RISER_SPACE:
                below[other].add(net)
    order, waiting = [], sorted(spans, key=lambda net: spans[net])
    while waiting:
        ready = [net for net in waiting if not below[net] - set(order)]
        if not ready:
            raise SystemExit(f"the corridor cannot order {', '.join(waiting)}")
        order.append(ready[0])
        waiting.remove(ready[0])
    lanes, lane_of = [], {}
    for net in order:
        low, high = spans[net][0] - 0.6, spans[net][1] + 0.6
        first = max([lane_of[other] + 1 for other in below[net]], default=0)
        for index in range(first, len(lanes)):
            lane_width, tracks = lanes[index]
            if all(high + SPACE <= left or right + SPACE <= low for _, left, right in tracks):
                lanes[index] = (max(lane_width, width(net)), sorted(tracks + [(net, low, high)], key=lambda t: t[1]))
                lane_of[net] = index
                break
        else:
            lane_of[net] = len(lanes)
            lanes.append((width(net), [(net, low, high)]))
    return lanes


def arrange(rows, targets=None, rounds=12):
    """Order the free MOS of every row so that each lies near the mean place of the devices that share
    its nets, which shortens the tracks. Passives count as lying at their row's end. A net in targets
    leaves the column, and its pin's place there pulls as hard as its devices."""

    def pitch(entry):
        _, _, l, ng, *_ = entry
        return 0.9 + ng * l + (ng + 1) * 0.35 + DEVICE_GAP

    counts = collections.Counter(net for plan in rows for entry in plan.devices for net in set(entry[4:]))
    for _ in range(rounds):
        places = collections.defaultdict(list)
        for plan in rows:
            x = 0.0
            for entry in plan.devices:
                for net in set(entry[4:]):
                    places[net].append(x + pitch(entry) / 2)
                x += pitch(entry)
            for device in plan.passives:
                for net in getattr(device, "nodes", [])[:2]:
                    places[net].append(x + 10.0)
        for net, x in (targets or {}).items():
            places[net] += [x] * len(places[net])
        for plan in rows:
            free, x, keys = plan.devices[plan.fixed:], sum(map(pitch, plan.devices[:plan.fixed])), []
            for entry in free:
                nets = [net for net in set(entry[4:]) if 1 < counts[net] <= RAIL]
                weights = [TIMING_WEIGHT if timing(net) else 1.0 for net in nets]
                keys.append(sum(weight * sum(places[net]) / len(places[net]) for net, weight in zip(nets, weights))
                            / sum(weights) if nets else x)
                x += pitch(entry)
            plan.devices[plan.fixed:] = [entry for _, entry in sorted(zip(keys, free), key=lambda pair: pair[0])]
    return rows


def draw(sheet, cell):
    cells = library()
    ports = cells[cell][0]
    if cell in PLANS:
        return draw_rows(sheet, arrange(rows_of(flatten(cell, cells), PLANS[cell], str, set(ports))), ports)[0]
    return assemble(sheet.cell, cell, cells)


def picture(layout_path, png_path, box):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(layout_path, True)
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    scale = 800 / max(box.width(), box.height())
    view.save_image(png_path, max(320, round(box.width() * scale)), max(320, round(box.height() * scale)))


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--block", choices=sorted(PLANS))
    parser.add_argument("--png")
    parser.add_argument("gds")
    given = sys.argv[1:]
    if not given:
        # klayout -zz -r passes its settings as -rd name=value
        given = [f"--{name}={globals()[name]}" for name in ("block", "png") if name in globals()]
        given.append(globals().get("gds", ""))
    return parser.parse_args(given)


def main():
    options = arguments()
    name = options.block or "dacq_channel"

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell(name)
    sheet = Sheet(top)
    for net, (level, x, y) in draw(sheet, name).items():
        sheet.label(level, net, x, y)

    os.makedirs(os.path.dirname(os.path.abspath(options.gds)), exist_ok=True)
    layout.write(options.gds)
    box = top.dbbox()
    print(f"{name}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    if options.png:
        picture(options.gds, options.png, box)


if __name__ == "__main__":
    main()
