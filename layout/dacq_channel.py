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
FINGER = 4.0  # widest finger of a free MOS
STACK_FINGER = 10.0  # in the stack, whose switches would otherwise run three times as long
DEVICE_GAP = 1.5  # leaves 0.4 um of Metal2 between a drain bar and the next gate's pad
RAIL_SPACE = 0.8
STUB_CLEAR = 1.0  # between Metal2 stubs of two nets that meet one channel from both sides
CHANNEL_MARGIN = 0.4  # between a row's outline and the nearest track
JOIN = 1.2  # stubs of one net closer than this share a via
WELL = 0.62  # NWell around thick-oxide P+ and ties (NW.c1, NW.e1)
HV_GAP = 10.0  # from a VQ well to a row at another potential
GAP = 4.0  # between wells and rows of the 3.3 V domain
RISER_SPACE = 1.4  # between risers, wider than the tracks' because risers run long and side by side
TIMING = {"ramp", "qn", "det", "det_hi", "keep", "rch_b", "qp", "rch", "pre", "sense", "cath"}
LINE_GAP = 0.8  # between the strips of a resistor ladder
STUB_PITCH = 1.0
PASSIVE_GAP = 1.5  # after a capacitor, whose via stacks stand 2.6 um apart from the next one's
LADDER_LINE = 100.0  # longest rppd line of a ladder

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
    tie: bool = False  # a row's tie, which reaches its rail's riser on Metal1


# DEVICES
def mos(sheet, kind, x, y, w, l, ng, gate, drain, source, tie_net=None):
    """One MOS PCell with its gate bar, source bus and drain bar; returns its active and terminals.
    A source on tie_net is strapped to the row's tie on Metal1 and gets no terminal."""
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
    strapped = source == tie_net
    if strapped:
        sheet.rect(METAL[1], tab, bottom - 1.6, tab + 0.4, bottom - 0.5)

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
        return active, [] if strapped else [Terminal(source, tab + 0.2, bottom - 0.65, False, on_metal2=True)]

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

    terminals = [Terminal(gate, tab + 0.2, top + 0.39, True), Terminal(drain, active.right + 0.7, middle, True, on_metal2=True)]
    return active, terminals if strapped else terminals + [Terminal(source, tab + 0.2, bottom - 0.65, False)]


def tie(sheet, kind, left, bottom, length, net):
    """The tie of a row of kind, which leaves at its left end."""
    if kind == "p":
        placed = sheet.place("ntap1", {"w": f"{length}u", "l": "1u"}, left, bottom)
    else:
        placed = sheet.place("ptap1", {"w": f"{length}u", "l": "0.78u"}, left, bottom)
    active = placed.extent(ACTIV)
    return active, Terminal(net, active.left + 0.4, (active.bottom + active.top) / 2, False, tie=True)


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


def row(sheet, kind, base, devices, passives=(), tie_net=None):
    """MOS of one kind side by side, active bottoms at base, then any resistors and capacitors."""
    x = 0.0
    actives, terminals = [], []
    for _, w, l, ng, gate, drain, source in devices:
        active, found = mos(sheet, kind, x + 0.9, base, w, l, ng, gate, drain, source, tie_net)
        actives.append(active)
        terminals += found
        x = active.right + DEVICE_GAP

    # PASSIVES
    # Resistors lie on the substrate, clear of the row's well and thick oxide. Capacitors are metal
    # only, and keep clear of the row's last stubs.
    extents = []
    x = 0.0
    if actives:
        x = actives[-1].right + (2.0 if all(device.model in BLOCKING for device in passives) else 1.6 + WELL + 4.0)
    for device in passives:
        extent, found = PASSIVES[device.model](sheet, x, base, device)
        extents.append((extent, device.model in BLOCKING))
        terminals += found
        x = extent.right + (PASSIVE_GAP if device.model in BLOCKING else 4.0)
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


def fingers(w, ng, finger):
    """The fingers that a free MOS is drawn with: its own, or more where its fingers are wider than
    finger, so that one wide device does not set the height of its row. LVS merges them back."""
    for split in range(math.ceil(w / ng / finger - 1e-6), 9):
        if split >= 1 and abs(w / ng / split * 100 - round(w / ng / split * 100)) < 1e-6:
            return ng * split
    return ng


def matched(order, units, devices, dummy, totals):
    """A matched set drawn as one single-finger MOS per unit, in order, with a shorted dummy at each end.
    A device's width is shared evenly among its units, which totals counts over every row."""
    found = {letter: devices[name] for letter, name in units.items()}
    counts = {letter: totals[name] for letter, name in units.items()}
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
    flip: bool = False
    devices: list = dataclasses.field(default_factory=list)  # (name, w, l, ng, gate, drain, source)
    passives: list = dataclasses.field(default_factory=list)


def rows_of(devices, plan, rename, outside, finger=None):
    """Rows from a block's devices, which are named and connected as rename makes its schematic's names.
    A plan row takes matched sets, then what its list names: the MOS of its kind and bulk ("mos") or
    those whose names begin so ("x..."), the resistors and capacitors by model ("cap_cmim", or
    "cap_cmim:xstart" for those whose names begin so), or the rppd ladder. Rows that name their
    devices choose first, so a row that takes "mos" or a whole model takes what the others leave.
    outside holds the nets that leave the block."""
    rows, taken = {}, set()
    by_name = {device.name: device for device in devices}

    def greedy(index):
        return any(item == "mos" or not item.startswith("x") and ":" not in item for item in plan[index][3])

    # Matched sets are claimed before any row takes free devices. A set may go on in another row.
    totals = collections.Counter()
    for index in range(len(plan)):
        for order, units in plan[index][2]:
            if missing := [rename(name) for name in units.values() if rename(name) not in by_name]:
                raise SystemExit(f"the matched set {order} names {', '.join(missing)}, which the schematic does not hold")
            taken |= {id(by_name[rename(name)]) for name in units.values()}
            for letter, name in units.items():
                totals[rename(name)] += order.count(letter)

    for index in sorted(range(len(plan)), key=greedy):
        kind, tie_net, sets, rest = plan[index]
        tie_net = rename(tie_net)
        found = rows[index] = Row(kind.lstrip("~"), tie_net, kind.startswith("~"))
        kind = found.kind
        for order, units in sets:
            units = {letter: rename(name) for letter, name in units.items()}
            found.devices += matched(order, units, by_name, tie_net, totals)
            taken |= {id(by_name[name]) for name in units.values()}
        for item in rest:
            for device in devices:
                if id(device) in taken:
                    continue
                model, _, prefix = item.partition(":")
                if item == "mos" or item.startswith("x") and device.name.startswith(rename(item)):
                    if kind_of(device) == kind and device.nodes[3] == tie_net:
                        drain, gate, source = device.nodes[:3]
                        found.devices.append((device.name, device.w * device.m, device.l,
                                              fingers(device.w * device.m, device.ng * device.m, finger or FINGER), gate, drain, source))
                        taken.add(id(device))
                elif device.model == model and device.name.startswith(rename(prefix) if prefix else ""):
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


def drop(sheet, terminal, track_y, joined=None, metal=2):
    """A stub from a terminal straight to its Metal3 track, on Metal2, or on Metal4 where it would
    meet another net's Metal2. A stub that lands next to a via of its own net at joined meets that
    via on the stub's metal instead of taking one of its own."""
    half = (0.6 if terminal.net in WIDE else WIRE) / 2
    start = 2 if terminal.on_metal2 else 1
    if start < metal:
        sheet.via(start, metal, terminal.x, terminal.y)
    end = track_y + (-0.2 if terminal.up else 0.2)
    sheet.rect(METAL[metal], terminal.x - half, terminal.y, terminal.x + half, end)
    if joined is not None:
        sheet.rect(METAL[metal], min(joined, terminal.x) - half, track_y - 0.2, max(joined, terminal.x) + half, track_y + 0.2)
        return
    sheet.via(min(metal, 3), max(metal, 3), terminal.x, track_y, 2 if terminal.net in WIDE else 1)


def lanes_of(lower, upper, risers, ordered=True):
    """Tracks packed into lanes, left edge first, and if ordered the lanes sorted so that nets met
    mostly from below lie low; returns [(width, [(net, left, right)])]."""
    terminals = lower + upper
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

    # LANE ORDER
    # Every stub crosses the lanes between its terminal and its track, so short stubs lighten the nets
    # of both.
    side = collections.Counter()
    for terminal in lower:
        side[terminal.net] -= 1
    for terminal in upper:
        side[terminal.net] += 1
    count = collections.Counter(terminal.net for terminal in terminals)

    def leaning(lane):
        return sum(side[net] / count[net] for net, _, _ in lane[1] if count[net]) / len(lane[1])

    return sorted(lanes, key=leaning) if ordered else lanes


def channel(sheet, terminals, lanes, base, risers, over=()):
    """The lanes of Metal3 tracks, from base upwards; returns {net: (left end, y)}. The terminals in
    over reach their tracks on Metal4."""
    tracks = {}
    for y, (lane_width, lane) in zip(lane_centres(lanes, base)[0], lanes):
        for net, left, right in lane:
            if net in risers:
                sheet.via(3, 4, risers[net], y, *((2, 2) if net in WIDE else (1, 1)))
            sheet.rect(METAL[3], left, y - width(net) / 2, right, y + width(net) / 2)
            tracks[net] = (left, y)
    # Stubs of one net on one layer that land less than JOIN apart share the first one's via.
    last = {}
    for terminal in sorted(terminals, key=lambda terminal: terminal.x):
        layer = 4 if id(terminal) in over else 2
        first, previous = last.get((terminal.net, layer), (None, None))
        joined = first if previous is not None and terminal.x - previous < JOIN else None
        drop(sheet, terminal, tracks[terminal.net][1], joined, metal=layer)
        last[terminal.net, layer] = (terminal.x if joined is None else first, terminal.x)
    return tracks


def ordered(names):
    return list(dict.fromkeys(names))


def lay_row(sheet, plan, tie_bottom):
    """The tie, the MOS and the passives of one row, under one thick oxide and, for PMOS, one well.
    Returns its terminals, top, right end and the extents that risers must avoid."""
    kind = plan.kind
    if not plan.devices:
        _, extents, terminals = row(sheet, kind, tie_bottom, [], plan.passives)
        top = max(extent.top for extent, _ in extents)
        right = max(extent.right for extent, _ in extents)
        return terminals, top, right, [extent for extent, blocks in extents if blocks]
    base = tie_bottom + tie_height(kind) + 1.3
    actives, extents, terminals = row(sheet, kind, base, plan.devices, plan.passives, plan.tie)
    tie_active, tie_terminal = tie(sheet, kind, 0.0, tie_bottom, snap(actives[-1].right + 1.6), plan.tie)
    top = max(box.top for box in actives + [extent for extent, _ in extents])
    right = max([extent.right for extent, _ in extents] + [tie_active.right + 0.6])
    sheet.rect(THICKOX, -0.6, tie_bottom - 0.5, tie_active.right + 0.6, top + 0.9)
    if kind == "p":
        sheet.rect(NWELL, -WELL, tie_bottom - WELL, tie_active.right + WELL, top + WELL)
    return terminals + [tie_terminal], top, right, [extent for extent, blocks in extents if blocks]


def draw_rows(sheet, rows, ports, pins=(), downwards=False, flush=False, ordered_lanes=True):
    """Rows stacked upwards, with one channel of tracks between each two, one below the first and one
    above the last. A flipped row is turned over, so that its tie lies on top. The nets in pins leave
    on Metal4 at the top edge, or at the bottom edge when downwards. Returns the labels of the ports,
    the x of every pin and the y of the edge that the pins reach."""
    layout = sheet.layout

    # ROWS
    # Each row is drawn at the origin in a cell of its own, to learn where its terminals lie.
    drawn = []
    for index, plan in enumerate(rows):
        part = layout.create_cell(f"{sheet.cell.name}_row{index}")
        terminals, top, right, extents = lay_row(Sheet(part), plan, 0.0)
        box = part.dbbox()
        drawn.append((part, terminals, top, right, extents, box.bottom, box.top))

    # Rows flush right end at the widest one's end, so that a short row's nets leave at that side.
    shifts = [0.0] * len(rows)
    if flush:
        widest = max(right for _, _, _, right, *_ in drawn)
        for index, (part, terminals, top, right, extents, low, high) in enumerate(drawn):
            shifts[index] = snap(widest - right)
            for terminal in terminals:
                terminal.x += shifts[index]
            extents = [box.moved(db.DVector(shifts[index], 0)) for box in extents]
            drawn[index] = (part, terminals, top, widest, extents, low, high)

    def facing(index, terminal):
        """The channel that a terminal of row index meets: index below the row, index + 1 above."""
        return index + 1 if terminal.up != rows[index].flip else index

    sides = [([], []) for _ in range(len(rows) + 1)]  # per channel: terminals from below, from above
    for index, (_, terminals, *_) in enumerate(drawn):
        for terminal in terminals:
            if not terminal.tie:
                number = facing(index, terminal)
                sides[number][0 if number == index + 1 else 1].append(terminal)

    # A stub from above that would pass within STUB_CLEAR of another net's stub from below takes Metal4.
    over = set()
    for lower, upper in sides:
        for terminal in upper:
            if any(other.net != terminal.net and abs(other.x - terminal.x) < STUB_CLEAR for other in lower):
                over.add(id(terminal))
    present = collections.defaultdict(set)
    for number, (lower, upper) in enumerate(sides):
        for terminal in lower + upper:
            present[terminal.net].add(number)
    rails = ordered(plan.tie for plan in rows)
    edge = -1 if downwards else len(rows) + 1
    shared = rails + [net for net in present if net not in rails and (len(present[net]) > 1 or net in pins)]

    # RISERS
    # Each rail, a net that ties a row, climbs on Metal4 left of the rows, and the ties reach it on
    # Metal1. Any other net met in more than one channel climbs from its lowest channel to its highest.
    # Risers keep clear of each other where their reaches overlap, of the Metal4 stubs in the channels
    # they reach, and of the passives with via stacks in the rows that they cross.
    limit = max(right for _, _, _, right, *_ in drawn)
    risers, reaches, rail_x = {}, {}, {}
    left = -1.2
    for net in rails:
        rail_x[net] = snap(left - width(net) / 2)
        left -= width(net) + RAIL_SPACE
    stubs = [[terminal.x for terminal in upper if id(terminal) in over] for _, upper in sides]
    for net in sorted(shared, key=lambda net: (net not in rail_x, -len(present[net]))):
        found = sorted(present[net] | ({edge} if net in pins else set()))
        reach = (found[0], found[-1]) if found else (0, 0)
        if net in rail_x:
            risers[net], reaches[net] = rail_x[net], reach
            continue
        spans = [[terminal.x for terminal in lower + upper if terminal.net == net] for lower, upper in sides]
        lows = [min(xs) for xs in spans if xs]
        highs = [max(xs) for xs in spans if xs]
        blocked = [(box.left - 1.0, box.right + 1.0) for index, (_, _, _, _, extents, *_) in enumerate(drawn)
                   if reach[0] <= index < reach[1] for box in extents]
        blocked += [(x - 1.0, x + 1.0) for number in range(max(0, reach[0]), min(len(sides), reach[1] + 1))
                    for x in stubs[number]]
        aim = min((max(lows) + min(highs)) / 2, limit)
        for step in range(4000):
            x = snap(aim + (step + 1) // 2 * (1 if step % 2 else -1) * 0.2)
            clear = all(abs(x - other) >= (width(net) + width(taken)) / 2 + RISER_SPACE for taken, other in risers.items()
                        if reaches[taken][0] <= reach[1] and reach[0] <= reaches[taken][1])
            clear = clear and not any(low <= x <= high for low, high in blocked)
            if clear and 0.0 <= x <= limit + 20.0:
                risers[net], reaches[net] = x, reach
                break
        else:
            raise SystemExit(f"no room for a riser of {net}")

    # PLACEMENT
    # Bottom up: a channel, then a row. A well keeps HV_GAP from the next row when that row is at another
    # potential, far beyond NW.b1, because VQ stands 6.6 V over the substrate and 3.3 V over a VDD well.
    lanes = [lanes_of(lower, upper, risers, ordered_lanes) for lower, upper in sides]
    y = 0.0
    tracks_of = {}
    previous = None
    bases = []
    for index, (plan, (part, terminals, top, _, _, low, high)) in enumerate(zip(rows, drawn)):
        bases.append(y + (CHANNEL_MARGIN if lanes[index] else 0.0))
        bottom = bases[-1] + height(lanes[index]) + (CHANNEL_MARGIN if lanes[index] else 0.0)
        diffusion = (-WELL, top + WELL) if plan.kind == "p" else (0.0, top)
        if plan.flip:
            diffusion = (high - diffusion[1], high - diffusion[0])
        else:
            diffusion = (diffusion[0] - low, diffusion[1] - low)
        if previous and "p" in (plan.kind, previous[0]) and (plan.kind, plan.tie) != previous[:2]:
            gap = HV_GAP if "VQ" in (plan.tie, previous[1]) else GAP
            bottom = max(bottom, previous[2] + gap - diffusion[0])
        if plan.flip:
            moved = db.DTrans(db.DTrans.M0, db.DVector(shifts[index], snap(bottom + high)))
        else:
            moved = db.DTrans(db.DVector(shifts[index], snap(bottom - low)))
        sheet.cell.insert(db.DCellInstArray(part.cell_index(), moved))
        for terminal in terminals:
            point = moved * db.DPoint(terminal.x, terminal.y)
            terminal.y, terminal.up = point.y, terminal.up != plan.flip
            if terminal.tie:
                net = plan.tie
                half = 0.3 if plan.kind == "n" else 0.45
                sheet.rect(METAL[1], rail_x[net] - 0.5, terminal.y - half, terminal.x, terminal.y + half)
                sheet.via(1, 4, rail_x[net], terminal.y, *((2, 1) if net in WIDE else (1, 1)))
                tracks_of.setdefault(net, []).append((rail_x[net], terminal.y))
        previous = (plan.kind, plan.tie, bottom + diffusion[1])
        y = bottom + high - low
    bases.append(y + CHANNEL_MARGIN)

    # CHANNELS
    for number, ((lower, upper), found) in enumerate(zip(sides, lanes)):
        for net, track in channel(sheet, lower + upper, found, bases[number], risers, over).items():
            tracks_of.setdefault(net, []).append(track)
    top_edge = bases[-1] + height(lanes[-1]) + CHANNEL_MARGIN

    pin_y = -1.0 if downwards else top_edge
    for net, x in risers.items():
        ys = [y for _, y in tracks_of.get(net, [])] + [pin_y] * (net in pins)
        if len(ys) < 2:
            continue
        reach = width(net) / 2 + 0.05
        sheet.rect(METAL[4], x - width(net) / 2, min(ys) - reach, x + width(net) / 2, max(ys) + reach)

    labels = {}
    for net in ports:
        if net not in tracks_of:
            raise SystemExit(f"the port {net} reaches no device")
        if net in rail_x:
            labels[net] = (4, rail_x[net], tracks_of[net][0][1])
        else:
            left, y = tracks_of[net][0]
            labels[net] = (3, left + 0.3, y)
    return labels, {net: risers[net] for net in pins}, pin_y


# MIDRAIL
def midrail(devices, rename):
    """The divider and its decoupling, checked against the one drawing that the script has of them."""
    top, middle, bottom = rename("VQ"), rename("VMID"), rename("VSS")
    strings = {tuple(device.nodes[:2]): device for device in devices if device.model == "rhigh"}
    plates = {tuple(device.nodes[:2]): device for device in devices if device.model == "cap_cmim"}
    if set(strings) != {(top, middle), (middle, bottom)} or set(plates) != {(top, middle), (middle, bottom)} \
            or len(devices) != 4:
        raise SystemExit("dacq_midrail: the drawing holds two rhigh strings and two cap_cmim, VQ to VMID to VSS")
    if len({(device.w, device.l) for device in strings.values()}) > 1 or len({(d.w, d.l) for d in plates.values()}) > 1:
        raise SystemExit("dacq_midrail: the drawing holds equal strings and equal plates")
    string, plate = strings[top, middle], plates[top, middle]

    def draw(sheet):
        return draw_midrail(sheet, string.w, string.l, plate.w, plate.l, top, middle, bottom)

    return draw


@dataclasses.dataclass
class Midrail:
    pins: dict  # net: (x, y) of its Metal4 pad at the right side
    plates: db.DBox
    floor: float  # where a block may stand on the divider, under the plates
    edge: float  # the rightmost x that such a block may reach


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

    # EXITS
    # The three nets leave at the right side on Metal4 pads, from which they climb beside the block
    # that stands on the divider. VQ crosses under that block on Metal3, between the ties and the bus.
    vmid_exit, vq_exit, vq_track = vss_x + 2.4, vss_x + 4.8, ties[1] + 1.0
    sheet.rect(METAL[2], right_x - 0.2, vmid_y - 0.2, vmid_exit + 0.2, vmid_y + 0.2)
    sheet.via(2, 4, vmid_exit, vmid_y)
    sheet.via(2, 3, vq_x, vq_track, 2, 2)
    sheet.rect(METAL[3], vq_x - 0.5, vq_track - 0.5, vq_exit + 0.5, vq_track + 0.5)
    sheet.via(3, 4, vq_exit, vq_track, 2, 2)

    plates = db.DBox(-0.6, cap_bottom - 0.6, right_cap + cap_width + 0.6, cap_bottom + cap_length + 0.6)
    return Midrail({vss: (vss_x, cap_bottom + 0.5), vmid: (vmid_exit, vmid_y), vq: (vq_exit, vq_track)}, plates,
                   bus_top + 1.5, vss_x - 1.5)


# PLANS
SEQUENCER = ["xhr", "xr1", "xr2", "xar", "xt3", "xa", "xf"] + [f"xl{index}" for index in range(1, 9)] \
    + [f"xq{index}" for index in range(1, 7)]
OUTPUTS = ["xqn", "xdon", "xrcn", "xrcp", "xpron", "xprop", "xpr", "xrc", "xms", "xrl", "xdl"]

# Each trip comparator's gain stage first, over its NMOS, then its tail
TRIP_P = ["xsnap", "xsource", "xpreset", "xop", "xenable", "xtail", "xwarm"]

# The core chain of each up-shifter runs right to left, so its input lies next to the stack.
CHAIN_N = [f"xs{index}n" for index in range(7, 0, -1)] + ["xsa", "xsb"]
CHAIN_P = [f"xs{index}p" for index in range(7, 0, -1)] + ["xka", "xkb"]

# Rows from the bottom up: (kind, tie net, matched sets, what else the row takes, in order). A kind
# marked "~" is a flipped row, with its tie on top, so that it faces the row below across one channel.
PLANS = {
    # The VQ well with the recharge switch and the active resistor lies next to the corridor, facing the
    # quench switch and the keepers across the high-voltage gap. The VDD well with the pre-charge and the
    # M5 delay faces the NMOS row's sources.
    "dacq_stack": [
        ("p", "VQ", [], ["xm2c1", "xm2", "xm3r", "xm3a", "xm1", "mos", "cap_cmim"]),
        ("~n", "VSS", [], ["xm5d2", "xm5", "xm2c2", "xm5d4", "xm7d2", "xm4", "xm9", "xm8", "mos"]),
        ("~p", "VDD", [], ["xm6", "xm5d1", "xm5d3", "xm7", "mos"]),
    ],

    # The upper-domain logic lies next to the corridor, its VQ well facing its NMOS across the
    # high-voltage gap. The hysteresis and reference mirrors are 6u/10u units in a row
    # facing the input pair.
    "dacq_comparator": [
        ("p", "VQ", [], ["xclamp", "xrb", "xk", "xph7", "xao4", "xph8", "xph", "xao", "xdn", "xmload", "xmcopy", "xs", "xb",
                         "mos"]),
        ("~n", "VSS", [], ["xksense", "xrb", "xk", "xph9", "xhn3", "xhn5", "xao1", "xhn6", "xhn1", "xph", "xhn", "xao", "xdn",
                           "xmdiode", "xmsink", "xs", "xb", "mos"]),
        ("n", "VSS", [("ABBAABBA", {"A": "xmin1", "B": "xmin2"})], ["xmtail", "xmtbias", "xmref", "xmhys1", "xmdiode",
                                                                  "xmsink", "rppd:xrref", "cap_cmim:xcref",
                                                                  "cap_cmim:xctbias"]),
        ("~n", "VSS", [("HRH", {"H": "xmhys0", "R": "xmref0"})], []),
    ],

    # Each upper inverter's NMOS faces its PMOS across the high-voltage gap, and the core latch and its
    # output stage, next to the corridor, face their VDD well.
    "dacq_shift_dn": [
        ("p", "VQ", [], ["xsb", "xu", "xsa", "xpa", "xpb", "mos"]),
        ("~n", "VSS", [], ["xkb", "xu", "xka", "xna", "xnb"]),
        ("n", "VSS", [], ["xo", "xld", "xlb", "xlimit", "mos", "cap_cmim"]),
        ("~p", "VDD", [], ["xo", "xlc", "xla", "xclamp", "mos"]),
    ],

    # The output drivers and the upper latches lie next to the corridor, their VQ well facing their
    # NMOS. Each shifter's core inverters face their PMOS, the quench path's nearer the corridor.
    "dacq_shift_up": [
        ("p", "VQ", [], ["xrch.", "xqn.", "xrb", "xqp", "mos"]),
        ("~n", "VSS", [], ["xrch.xn", "xqn.xn", "xrch.xl", "xqn.xl", "xrb", "xqp"]),
        ("n", "VSS", [], [f"xqn.{name}" for name in CHAIN_N]),
        ("~p", "VDD", [], [f"xqn.{name}" for name in CHAIN_P]),
        ("n", "VSS", [], [f"xrch.{name}" for name in CHAIN_N] + ["mos", "cap_cmim"]),
        ("~p", "VDD", [], [f"xrch.{name}" for name in CHAIN_P] + ["mos"]),
    ],

    # Not part of the channel. The channel bench feeds IB through it, as dacq_top does.
    "dacq_bias": [
        ("n", "VSS", [("AB", {"A": "xmin", "B": "xmfold"})], []),
        ("~p", "VDD", [("abDcd", {"a": "xmp0", "b": "xmp1", "D": "xmpd", "c": "xmp2", "d": "xmp3"})], []),
    ],

    # Two columns. The ladder lies at the bottom of the sequencer column, under the midrail's plates,
    # so that column's capacitors stand in its upper rows, and each NMOS row there faces its PMOS. In
    # the ramp column the two rows of bias units face each other, and each trip comparator has an NMOS
    # row facing its PMOS row, so that the column is no wider than the bias rows. The second pair and
    # the ramp sources share a row that faces the first pair's tail1 well, and the clear switch and the
    # ramp capacitor sit with the first comparator's NMOS right above it. The bias capacitors end the
    # second comparator's NMOS row, and the level capacitors lie on top.
    "dacq_holdoff": {
        "sequencer": [
            ("n", "VSS", [], ["ladder"]),
            ("n", "VSS", [], SEQUENCER),
            ("~p", "VDD", [], SEQUENCER),
            ("n", "VSS", [], OUTPUTS + ["mos", "cap_cmim:xstart", "cap_cmim:xms7"]),
            ("~p", "VDD", [], OUTPUTS + ["mos"]),
            ("p", "VDDD", [], ["mos"]),
        ],
        "ramp": [
            ("n", "VSS", [("aAbBX", {"a": "xleg1", "A": "xtleg1", "b": "xleg2", "B": "xtleg2", "X": "xbias"})], []),
            ("~n", "VSS", [("cCdD", {"c": "xleg3", "C": "xtleg3", "d": "xleg4", "D": "xtleg4"})], []),
            ("p", "VDD", [], [f"xtrip3.{name}" for name in TRIP_P]),
            ("~n", "VSS", [], ["xtrip3.", "xrun", "cap_cmim:xhold", "cap_cmim:xthold"]),
            ("p", "VDD", [("ABBA", {"A": "xtrip3.xin1", "B": "xtrip3.xin2"}),
                          ("ABRBA", {"A": "xsource1", "R": "xref", "B": "xsource2"})], ["xtref", "xempty", "xrun"]),
            ("~p", "tail1", [("ABBA", {"A": "xtrip1.xin1", "B": "xtrip1.xin2"})], []),
            ("n", "VSS", [], ["xtrip1.", "xclear", "xempty", "cap_cmim:xcap"]),
            ("~p", "VDD", [], [f"xtrip1.{name}" for name in TRIP_P]),
            ("n", "VSS", [], ["cap_cmim"]),
        ],
    },
}
PLANS["dacq_midrail"] = midrail


def block_rows(cell, cells, devices, model, outside):
    """The columns of one block of cell, each a list of rows, named and connected as in cell."""
    found = {block: (name, nodes) for name, block, nodes in instances(cell, cells)}
    name, nodes = found[model]
    nets = dict(zip(cells[model][0], nodes))

    def rename(text):
        return nets.get(text, f"{name}.{text}")

    inside = [device for device in devices if device.name.startswith(name + ".")]
    used = {net for device in devices if not device.name.startswith(name + ".") for net in device.nodes}
    if callable(PLANS[model]):
        return PLANS[model](inside, rename)
    columns = PLANS[model] if isinstance(PLANS[model], dict) else {"": PLANS[model]}
    finger = STACK_FINGER if model == "dacq_stack" else FINGER
    rows = rows_of(inside, [entry for plan in columns.values() for entry in plan], rename, outside | used, finger)
    split, start = {}, 0
    for column, plan in columns.items():
        split[column] = rows[start:start + len(plan)]
        start += len(plan)
    return split


def terminal_nets(rows):
    nets = set()
    for plan in rows:
        nets.add(plan.tie)
        nets |= {net for entry in plan.devices for net in entry[4:]}
        for device in plan.passives:
            nets |= set(getattr(device, "nodes", [])[:2]) | set(getattr(device, "exported", ()))
    return nets


# FLOORPLAN
# The blocks stand around the loop in the order the signal flows. The lower band holds, left to right,
# the hold-off, the up-shifter and the stack at the CATH edge, and the upper band the down-shifter and
# the comparator, which ends at the same edge. Lower blocks hang from the corridor's floor and upper ones
# stand on its roof, and every net between blocks runs on one Metal3 track in the corridor. The
# midrail's divider lies under the hold-off, and its plates over the hold-off's lower rows.
LOWER = ["dacq_holdoff/ramp", "dacq_holdoff/sequencer", "dacq_shift_dn"]
UPPER = ["dacq_shift_up", "dacq_stack", "dacq_comparator"]
UNDER = "dacq_holdoff/sequencer"  # the part that stands on the midrail
FLUSH = {"dacq_shift_up"}  # rows flush right, towards the stack
# Only the hold-off orders its lanes. Ordered lanes in the other blocks let M2 close before the
# keepers let go at slow_hot, and added 0.05 ns to the quench delay there.
ORDERED = {"dacq_holdoff/ramp", "dacq_holdoff/sequencer"}
CHANNEL = {"dacq_channel"}
CHANNEL_BLOCKS = {part.split("/")[0] for part in LOWER + UPPER} | {"dacq_midrail"}
BLOCK_GAP = HV_GAP
PLATE_CLEARANCE = 1.0  # between the midrail's plates and any Metal5, TopVia1 or TopMetal1 of a block


def assemble(top, cell, cells):
    """The channel: each block drawn as a cell of its own, placed around the corridor, and flattened."""
    layout = top.layout()
    ports = cells[cell][0]
    found = {model: name for name, model, _ in instances(cell, cells)}
    devices = flatten(cell, cells)

    # BLOCKS
    # A block drawn in columns gives a part for each, named BLOCK/COLUMN.
    parts = {}
    for model in found:
        if model == "dacq_midrail":
            continue
        for column, rows in block_rows(cell, cells, devices, model, set(ports)).items():
            parts[f"{model}/{column}" if column else model] = rows
    if sorted(parts) != sorted(LOWER + UPPER):
        raise SystemExit(f"{cell}: the floorplan holds {', '.join(sorted(LOWER + UPPER))}, the blocks {', '.join(sorted(parts))}")
    rail_draw = block_rows(cell, cells, devices, "dacq_midrail", set(ports))
    nets_of = {part: terminal_nets(rows) for part, rows in parts.items()}
    tiles = {}
    divider = layout.create_cell("dacq_midrail")
    rail = rail_draw(Sheet(divider))
    nets_of["dacq_midrail"] = set(rail.pins)
    for part, rows in parts.items():
        nets = nets_of[part]
        others = {net for other, inside in nets_of.items() if other != part for net in inside}
        tile = layout.create_cell(part.replace("/", "_"))
        labels, xs, pin_y = draw_rows(Sheet(tile), rows, [net for net in ports if net in nets],
                                      sorted(nets & others), downwards=part in UPPER, flush=part in FLUSH,
                                      ordered_lanes=part in ORDERED)
        tiles[part] = (tile, labels, xs, pin_y)
        box = tile.dbbox()
        print(f"{part}: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")

    # PLACEMENT
    # The lower blocks hang from the corridor's floor at y = 0 and the upper ones stand on its roof.
    # Two columns of one block stand GAP apart, since neither holds a VQ well.
    offsets, cursor = {}, 0.0
    for model, following in zip(LOWER, LOWER[1:] + [None]):
        box = tiles[model][0].dbbox()
        offsets[model] = db.DVector(snap(cursor - box.left), snap(-box.top))
        same = following and following.split("/")[0] == model.split("/")[0]
        cursor += box.width() + (GAP if same else BLOCK_GAP)
    edge = cursor - BLOCK_GAP
    for model in UPPER[::-1]:
        box = tiles[model][0].dbbox()
        offsets[model] = db.DVector(snap(edge - box.right), snap(-box.bottom))
        edge -= box.width() + BLOCK_GAP
    under = tiles[UNDER][0].dbbox().moved(offsets[UNDER])
    rail_offset = db.DVector(snap(under.right - rail.edge), snap(under.bottom - rail.floor))
    pins = [(net, offsets[model].x + x, pin_y + offsets[model].y, int(model in UPPER))
            for model, (_, _, xs, pin_y) in tiles.items() for net, x in xs.items()]
    pins += [(net, x + rail_offset.x, y + rail_offset.y, 0) for net, (x, y) in rail.pins.items()]
    beside = LOWER[LOWER.index(UNDER) + 1] if UNDER != LOWER[-1] else None
    if beside and max(x for x, _ in rail.pins.values()) + rail_offset.x + 2.0 > offsets[beside].x + tiles[beside][0].dbbox().left:
        raise SystemExit(f"the midrail's risers have no room between {UNDER} and {beside}")

    lanes = corridor_lanes(pins)
    floor = 1.0
    roof = max(floor + height(lanes) + 1.0, HV_GAP)
    # Each block stays a cell of its own, flat inside, and a block drawn in columns holds them.
    blocks = {}
    for part, (tile, _, _, _) in tiles.items():
        tile.flatten(-1, True)
        lift = db.DVector(0, roof if part in UPPER else 0.0)
        model = part.split("/")[0]
        if model != part and model not in blocks:
            blocks[model] = layout.create_cell(model)
            top.insert(db.DCellInstArray(blocks[model].cell_index(), db.DTrans()))
        holder = blocks.get(model, top)
        holder.insert(db.DCellInstArray(tile.cell_index(), db.DTrans(offsets[part] + lift)))
    divider.flatten(-1, True)
    top.insert(db.DCellInstArray(divider.cell_index(), db.DTrans(rail_offset)))

    # PLATES
    # Nothing of a block may reach the midrail's plates on Metal5 or above.
    plates = db.Region(rail.plates.moved(rail_offset).enlarged(PLATE_CLEARANCE, PLATE_CLEARANCE).to_itype(layout.dbu))
    for model, (tile, _, _, _) in tiles.items():
        moved = db.ICplxTrans(db.DCplxTrans(offsets[model] + db.DVector(0, roof if model in UPPER else 0.0)), layout.dbu)
        for layer in (METAL[5], METAL[6], CUT[4], CUT[5]):
            shapes = db.Region(tile.begin_shapes_rec(layout.layer(*layer))).transformed(moved)
            if not (shapes & plates).is_empty():
                raise SystemExit(f"{model} reaches the midrail's plates on layer {layer[0]}")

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
    for model, (_, found_labels, _, _) in tiles.items():
        for net, (level, x, y) in found_labels.items():
            labels.setdefault(net, (level, offsets[model].x + x, y + offsets[model].y + (roof if model in UPPER else 0.0)))
    for net in ports:
        if net in track_y:
            labels[net] = (3, track_y[net][0] + 0.3, track_y[net][1])
    return labels


def corridor_lanes(pins):
    """Corridor tracks in lanes, bottom up. Where a lower and an upper pin of two nets would meet on
    Metal4, the lower one's track lies below the upper one's."""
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


def draw(sheet, cell):
    cells = library()
    ports = cells[cell][0]
    if cell in CHANNEL:
        return assemble(sheet.cell, cell, cells)
    return draw_rows(sheet, rows_of(flatten(cell, cells), PLANS[cell], str, set(ports)), ports)[0]


def picture(layout_path, png_path, box):
    import tempfile
    import klayout.lay as lay

    # The PCells' own annotations would hide the drawing, so only the port labels are shown.
    drawn = db.Layout()
    drawn.read(layout_path)
    for index in drawn.layer_indexes():
        if drawn.get_info(index).datatype != TEXT:
            for cell in drawn.each_cell():
                for text in list(cell.shapes(index).each(db.Shapes.STexts)):
                    cell.shapes(index).erase(text)
    with tempfile.TemporaryDirectory() as folder:
        bare = os.path.join(folder, "picture.gds")
        drawn.write(bare)
        view = lay.LayoutView()
        view.load_layout(bare, True)
        view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
        view.max_hier()
        view.zoom_fit()
        scale = 800 / max(box.width(), box.height())
        view.save_image(png_path, max(320, round(box.width() * scale)), max(320, round(box.height() * scale)))


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--block", choices=sorted(PLANS), help="one block alone, as drawn in the channel")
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
    top = layout.create_cell(name if name not in CHANNEL_BLOCKS else "dacq_channel")
    sheet = Sheet(top)
    for net, (level, x, y) in draw(sheet, top.name).items():
        sheet.label(level, net, x, y)
    if name in CHANNEL_BLOCKS:
        # A block of the channel is written as drawn there, without the rest.
        block = layout.cell(name)
        layout.delete_cell(top.cell_index())
        for index in [cell.cell_index() for cell in layout.each_cell() if cell.is_top() and cell.name != name]:
            layout.delete_cell_rec(index)
        top = block

    os.makedirs(os.path.dirname(os.path.abspath(options.gds)), exist_ok=True)
    layout.write(options.gds)
    box = top.dbbox()
    print(f"{name}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    if options.png:
        picture(options.gds, options.png, box)


if __name__ == "__main__":
    main()
