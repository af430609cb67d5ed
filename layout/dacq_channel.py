#!/usr/bin/env python3
import argparse
import dataclasses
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
WIDE = {"VQ", "VDD", "VSS", "CATH"}
DEVICE_GAP = 2.6
WELL = 0.62  # NWell around thick-oxide P+ and ties (NW.c1, NW.e1)
HV_GAP = 10.0  # from a well to a row at another potential

# CHANNEL
# Blocks in the order of cells/dacq_channel.sp. The channel is written once every one is drawn.
CHANNEL = ["dacq_midrail", "dacq_stack", "dacq_comparator", "dacq_shift_dn", "dacq_shift_up", "dacq_holdoff"]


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
    return extent, [Terminal(top_net, top_x, centre, False, on_metal2=True),
                    Terminal(bottom_net, bottom_x, centre, True, on_metal2=True)]


PASSIVES = {"rppd": resistor, "cap_cmim": capacitor}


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
    x = actives[-1].right + 1.6 + WELL + 4.0
    for device in passives:
        extent, found = PASSIVES[device.model](sheet, x, base, device)
        extents.append(extent)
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


def netlist(cell):
    """The devices of a cell's schematic, in their order there."""
    path = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "cells", f"{cell}.sp")
    lines = []
    for line in open(path):
        line = line.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    ports, devices, inside = [], [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
            ports = words[2:] if inside else ports
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            values = dict(word.split("=") for word in words if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes.pop()
            size = {key: float(values.get(key, "0u").rstrip("u")) for key in ("w", "l")}
            devices.append(Device(words[0], model, nodes, size["w"], size["l"],
                                  int(values.get("ng", 1)), int(values.get("m", 1))))
    return ports, devices


def kind_of(device):
    return {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}.get(device.model)


def matched(order, units, devices, dummy):
    """A matched set drawn as one single-finger MOS per unit, in order, with a shorted dummy at each end."""
    found = {letter: devices[name] for letter, name in units.items()}
    sizes = {(device.w / device.ng, device.l) for device in found.values()}
    if len(sizes) != 1:
        raise SystemExit(f"{', '.join(units.values())} differ in unit size")
    for letter, device in found.items():
        if order.count(letter) != device.ng * device.m:
            raise SystemExit(f"{order} has {order.count(letter)} units of {device.name}, not {device.ng * device.m}")
    (w, l), = sizes
    placed = []
    for index, letter in enumerate(order):
        drain, gate, source = found[letter].nodes[:3]
        placed.append((f"{found[letter].name}_{index}", w, l, 1, gate, drain, source))
    end = ("dummy", w, l, 1, dummy, dummy, dummy)
    return [end] + placed + [end]


def rows_of(cell, plan):
    """Rows for draw_rows from a cell's schematic. A row takes what its plan names: MOS outside the
    matched sets of its kind and bulk ("mos"), and resistors or capacitors by model."""
    ports, listed = netlist(cell)
    devices = {device.name: device for device in listed}
    taken = {name for _, _, sets, _ in plan for _, units in sets for name in units.values()}
    rows = []
    for kind, tie_net, sets, rest in plan:
        mos_list, passives = [], []
        for order, units in sets:
            mos_list += matched(order, units, devices, tie_net)
        for device in listed:
            if device.name in taken:
                continue
            if "mos" in rest and kind_of(device) == kind and device.nodes[3] == tie_net:
                drain, gate, source = device.nodes[:3]
                mos_list.append((device.name, device.w * device.m, device.l, device.ng * device.m, gate, drain, source))
                taken.add(device.name)
            elif device.model in rest:
                passives.append(device)
                taken.add(device.name)
        rows.append((kind, tie_net, mos_list, passives))
    if missing := [name for name in devices if name not in taken]:
        raise SystemExit(f"{cell}: no row for {', '.join(missing)}")
    return rows, ports


# TRACKS
def width(net):
    return 1.0 if net in WIDE else WIRE


def height(lanes):
    return sum(width + SPACE for width, _ in lanes) - SPACE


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
    edge = base
    for lane_width, lane in lanes:
        y = edge + lane_width / 2
        edge += lane_width + SPACE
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


# STACK
STACK_ROWS = [
    ("n", "VSS", [
        ("xm7d2", 6, 0.45, 1, "PRE", "pre_b", "VSS"),
        ("xm5d2", 0.5, 3, 1, "QN", "qn_mid", "VSS"),
        ("xm5d4", 4, 0.45, 1, "qn_mid", "qn_late", "VSS"),
        ("xm5a", 2, 0.45, 1, "QN", "nq", "VSS"),
        ("xm5b", 18, 0.45, 2, "qn_late", "nq", "VSS"),
        ("xm4", 40, 0.45, 4, "VMID", "nq", "CATH"),
        ("xm8", 2, 0.45, 1, "KEEP", "na", "VDD"),
        ("xm9", 4, 0.45, 1, "KEEP", "nr", "VDD"),
    ]),
    ("p", "VDD", [
        ("xm7d1", 12, 0.4, 2, "PRE", "pre_b", "VDD"),
        ("xm7", 60, 0.4, 6, "pre_b", "nq", "VDD"),
        ("xm6", 1, 0.8, 1, "QN", "nq", "VDD"),
        ("xm5d1", 2, 0.4, 1, "QN", "qn_mid", "VDD"),
        ("xm5d3", 8, 0.4, 2, "qn_mid", "qn_late", "VDD"),
    ]),
    ("p", "VQ", [
        ("xm1", 0.6, 6, 1, "VBR", "na", "VQ"),
        ("xm3a", 1, 0.4, 1, "VMID", "CATH", "na"),
        ("xm2", 120, 0.4, 12, "RCH_B", "nr", "VQ"),
        ("xm3r", 120, 0.4, 12, "VMID", "CATH", "nr"),
    ]),
]
STACK_PORTS = ["CATH", "VQ", "VDD", "VSS", "VMID", "VBR", "QN", "PRE", "KEEP", "RCH_B"]


def lay_row(sheet, kind, tie_net, devices, passives, tie_bottom):
    """The tie, the MOS and the passives of one row, under one thick oxide and, for PMOS, one well."""
    base = tie_bottom + tie_height(kind) + 1.3
    actives, extents, terminals = row(sheet, kind, base, devices, passives)
    tie_active, tie_terminal = tie(sheet, kind, 0.0, tie_bottom, snap(actives[-1].right + 1.6), tie_net)
    top = max(box.top for box in actives + extents)
    right = max([box.right for box in extents] + [tie_active.right + 0.6])
    sheet.rect(THICKOX, -0.6, tie_bottom - 0.5, tie_active.right + 0.6, top + 0.9)
    if kind == "p":
        sheet.rect(NWELL, -WELL, tie_bottom - WELL, tie_active.right + WELL, top + WELL)
    return terminals + [tie_terminal], top, right, extents


def draw_rows(sheet, rows, ports):
    """Rows of MOS stacked upwards, each between a channel of tracks below and one above."""

    # SKETCH
    # The rows are first drawn on a scratch sheet to learn where their terminals lie along x.
    scratch = db.Layout()
    scratch.technology_name = sheet.layout.technology_name
    scratch.dbu = sheet.layout.dbu
    probe = Sheet(scratch.create_cell("probe"))
    sketches = [lay_row(probe, *plan, 0.0) for plan in rows]
    groups = [[terminal for terminal in terminals if terminal.up is up] for terminals, _, _, _ in sketches
              for up in (False, True)]
    everywhere = [net for group in groups for net in ordered(terminal.net for terminal in group)]
    shared = [net for net in ordered(everywhere) if everywhere.count(net) > 1]

    # RISERS
    # A net met in more than one channel climbs on Metal4, where its tracks overlap if they do,
    # and never over the passives, whose via stacks hold Metal4 pads.
    limit = max(right for _, _, right, _ in sketches)
    blocked = [(box.left - 1.0, box.right + 1.0) for _, _, _, extents in sketches for box in extents]
    risers = {}
    for net in shared:
        spans = [[terminal.x for terminal in group if terminal.net == net] for group in groups]
        lows = [min(xs) for xs in spans if xs]
        highs = [max(xs) for xs in spans if xs]
        aim = min((max(lows) + min(highs)) / 2, limit)
        for step in range(400):
            x = snap(aim + (step + 1) // 2 * (1 if step % 2 else -1) * 0.2)
            clear = all(abs(x - other) >= (width(net) + width(taken)) / 2 + SPACE for taken, other in risers.items())
            clear = clear and not any(low <= x <= high for low, high in blocked)
            if clear and 0.0 <= x <= limit:
                risers[net] = x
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
        kind, tie_net = plan[:2]
        if previous and "p" in (kind, previous[0]) and (kind, tie_net) != previous[:2]:
            edge = y + height(below) + 1.0 - (WELL if kind == "p" else 0.0)
            y += max(0.0, previous[2] + HV_GAP - edge)
        terminals, top, _, _ = lay_row(sheet, *plan, y + height(below) + 1.0)
        previous = (kind, tie_net, top + (WELL if kind == "p" else 0.0))
        for group, lanes, base in (([terminal for terminal in terminals if not terminal.up], below, y),
                                   ([terminal for terminal in terminals if terminal.up], above, top + 1.4)):
            for net, track in channel(sheet, group, lanes, base, risers).items():
                tracks_of.setdefault(net, []).append(track)
        y = top + 1.4 + height(above) + 1.5

    for net, x in risers.items():
        ys = [y for _, y in tracks_of[net]]
        reach = width(net) / 2 + 0.05
        sheet.rect(METAL[4], x - width(net) / 2, min(ys) - reach, x + width(net) / 2, max(ys) + reach)

    labels = {}
    for net in ports:
        left, y = tracks_of[net][0]
        labels[net] = (3, left + 0.3, y)
    return labels


def draw_stack(sheet):
    return draw_rows(sheet, [(kind, tie_net, devices, []) for kind, tie_net, devices in STACK_ROWS], STACK_PORTS)


# COMPARATOR
# The tail, hysteresis and reference mirrors share one row of 6u/10u units around the reference unit.
COMPARATOR = [
    ("n", "VSS", [("TTHTRHTT", {"T": "xmtail0", "H": "xmhys0", "R": "xmref0"})], ["cap_cmim"]),
    ("n", "VSS", [("ABBAABBA", {"A": "xmin1", "B": "xmin2"})], ["mos"]),
    ("p", "VQ", [], ["mos", "rppd"]),
]

# SHIFT DOWN
# The VDD well sits below the substrate row and the VQ well above it.
SHIFT_DN = [
    ("p", "VDD", [], ["mos"]),
    ("n", "VSS", [], ["mos", "cap_cmim"]),
    ("p", "VQ", [], ["mos"]),
]


def from_schematic(cell, plan):
    def draw(sheet):
        rows, ports = rows_of(cell, plan)
        return draw_rows(sheet, rows, ports)
    return draw


# MIDRAIL
def draw_midrail(sheet):
    length = 110.0
    pitch = 2.0
    cap = 58.0
    cap_gap = 3.0
    cap_bottom = 17.0
    bus_bottom, bus_top = 13.0, 15.0
    ties = (0.0, 10.5)

    # DIVIDER
    # Turned a quarter, each string runs along x from 0 to its length. The outer two are dummies on VSS.
    ends = []
    for index in range(4):
        placed = sheet.place("rhigh", {"w": "0.5u", "l": f"{length}u", "b": 0}, 0.0, 3.0 + index * pitch, rotation=3)
        pads = placed.boxes(METAL[1])
        ends.append((pads[0], pads[-1]))
    dummy_low, bottom_string, top_string, dummy_high = ends
    for bottom in ties:
        sheet.place("ptap1", {"w": f"{length + 15}u", "l": "0.78u"}, -2.0, bottom)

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
    # xctop (VQ over VMID) on the left, xcbot (VMID over VSS) on the right
    right_cap = cap + cap_gap
    for left in (0.0, right_cap):
        sheet.place("cmim", {"w": f"{cap}u", "l": f"{cap}u"}, left, cap_bottom)

    # VMID
    # A Metal5 bus below both plates joins the bottom plate of xctop to the top plate of xcbot.
    riser = length + 3.0
    sheet.rect(METAL[5], 4.0, bus_bottom, riser + 1.0, bus_top)
    sheet.rect(METAL[5], 4.0, bus_bottom, cap - 4.0, cap_bottom - 0.6)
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
    vss_x = right_cap + cap + 3.0
    sheet.rect(METAL[1], vss_x - 0.3, tie_high - 0.2, vss_x + 0.3, cap_bottom + 0.5)
    sheet.via(1, 5, vss_x, cap_bottom + 0.5, 2, 2)
    sheet.rect(METAL[5], right_cap + cap, cap_bottom - 0.6, vss_x + 1.0, cap_bottom + 1.5)

    return {"VQ": (6, vq_x + 3.0, bus_bottom + 2.0), "VMID": (5, 30.0, (bus_bottom + bus_top) / 2),
            "VSS": (1, length / 2, ties[1] + 0.4)}


BLOCKS = {"dacq_midrail": draw_midrail, "dacq_stack": draw_stack,
          "dacq_comparator": from_schematic("dacq_comparator", COMPARATOR),
          "dacq_shift_dn": from_schematic("dacq_shift_dn", SHIFT_DN)}


def picture(layout_path, png_path):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(layout_path, True)
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png_path, 640, 640)


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--block", choices=sorted(BLOCKS))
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
    if name == "dacq_channel" and (missing := [block for block in CHANNEL if block not in BLOCKS]):
        raise SystemExit(f"dacq_channel needs blocks that are not drawn yet: {', '.join(missing)}")

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell(name)
    sheet = Sheet(top)
    for net, (level, x, y) in BLOCKS[name](sheet).items():
        sheet.label(level, net, x, y)

    os.makedirs(os.path.dirname(os.path.abspath(options.gds)), exist_ok=True)
    layout.write(options.gds)
    box = top.dbbox()
    print(f"{name}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    if options.png:
        picture(options.gds, options.png)


if __name__ == "__main__":
    main()
