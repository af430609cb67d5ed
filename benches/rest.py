#!/usr/bin/env python3
import argparse
import collections
import dataclasses
import os
import re
import sys
from pathlib import Path

import numpy as np

import stress

TOLERANCE = 0.1  # V a node may stand outside its domain
SETTLE = 20e-9    # s run after the pinned operating point
STEP = 50e-12     # s
RESISTORS = {"rppd", "rhigh", "rsil"}
STATE = re.compile(r"(?i)^\*\s*rest:\s*state\s+(\S+)((?:\s+[a-z_]\w*=\S+)*)\s*$")
EXPECT = re.compile(r"(?i)^\*\s*rest:\s*expect\s+(\S+)\s+(\S+)\s+(low|high)\s*$")
RAILS = re.compile(r"(?i)^\*\s*rest:\s*rails\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
DIRECTIVE = re.compile(r"(?i)^\*\s*rest:")


class RestError(Exception):
    pass


@dataclasses.dataclass
class Template:
    states: dict
    expects: list
    vdd: str
    vq: str
    vmid: str


# TEMPLATE

def read_template(path):
    """The states, expected levels and rails that the template's comment lines declare."""
    path = Path(path)
    if not path.is_file():
        raise RestError(f"the template {path} is missing")
    states, expects, rails = {}, [], None
    for number, line in enumerate(path.read_text(errors="replace").split("\n")[1:], 2):
        line = line.strip()
        if not DIRECTIVE.match(line):
            continue
        if match := STATE.match(line):
            name = match[1].lower()
            if name in states:
                raise RestError(f"{path}:{number}: state {name} is declared twice")
            states[name] = dict(word.lower().split("=", 1) for word in match[2].split())
        elif match := EXPECT.match(line):
            expects.append((match[1].lower(), match[2].lower(), match[3].lower()))
        elif match := RAILS.match(line):
            rails = tuple(word.lower() for word in match.groups())
        else:
            raise RestError(f"{path}:{number}: can't read '{line}'")
    if not states:
        raise RestError(f"{path} declares no state")
    if rails is None:
        raise RestError(f"{path} declares no rails")
    for state, node, _ in expects:
        if state not in states:
            raise RestError(f"{path}: an expected level names the unknown state {state}")
    if len({frozenset(values) for values in states.values()}) > 1:
        raise RestError(f"{path}: the states do not set the same parameters")
    return Template(states, expects, *rails)


# DOMAINS

def resistors(netlist):
    """(first, second) node pairs of every kit resistor under the top level, with flattened names."""
    pairs = []

    def node(name, prefix, ports):
        if name in ("0", "gnd"):
            return "0"
        return ports.get(name, prefix + name)

    def expand(elements, prefix, ports):
        for element in elements:
            if element.name[0] != "x":
                continue
            words = stress.bare(element.words)
            model, nodes = words[-1], words[:-1]
            if model in RESISTORS:
                pairs.append(tuple(node(word, prefix, ports) for word in nodes[:2]))
            elif model in netlist.subcircuits:
                part = netlist.subcircuits[model]
                inner = {port: node(word, prefix, ports) for port, word in zip(part.ports, nodes)}
                expand(part.elements, prefix + element.name + ".", inner)

    expand(netlist.elements, "", {})
    return pairs


def domains(devices, pairs, vdd, vq, vmid):
    """Each node's domain: core (0 V to VDD), upper (VDD to VQ) or stacked (0 V to VQ).

    Channels and resistors join nodes into groups, except a channel whose gate is on VMID,
    which is a cascode between two domains. A group touching ground, or VDD through a device
    whose bulk is on VDD or through a resistor, is core. One touching VQ, or VDD through any
    other device, is upper. One that touches both, or only cascode drains, is stacked."""
    rails = {"0", vdd, vq, vmid}
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def join(first, second):
        parent[find(first)] = find(second)

    seeds = collections.defaultdict(set)
    cascode_drains = set()

    def touch(node, other, bulk):
        if other == "0":
            seeds[node].add("core")
        elif other == vq:
            seeds[node].add("upper")
        elif other == vdd:
            seeds[node].add("core" if bulk == vdd else "upper")

    for device in devices:
        ends = (device.drain, device.source)
        for node in ends:
            if node not in rails:
                find(node)
        if device.gate == vmid:
            for node in ends:
                if node not in rails:
                    cascode_drains.add(node)
            continue
        first, second = ends
        if first not in rails and second not in rails:
            join(first, second)
        elif first not in rails:
            touch(first, second, device.bulk)
        elif second not in rails:
            touch(second, first, device.bulk)
    for first, second in pairs:
        if first not in rails and second not in rails:
            join(first, second)
        elif first not in rails:
            touch(first, second, vdd)
        elif second not in rails:
            touch(second, first, vdd)

    grouped = collections.defaultdict(set)
    for node, found in seeds.items():
        grouped[find(node)] |= found
    result = {}
    for node in parent:
        found = grouped.get(find(node), set())
        if found == {"core"}:
            result[node] = "core"
        elif found == {"upper"}:
            result[node] = "upper"
        elif found or node in cascode_drains:
            result[node] = "stacked"
        else:
            raise RestError(f"the node {node} reaches no rail, so it has no domain")
    return result


def bounds(domain, vdd, vq):
    return {"core": (0.0, vdd), "upper": (vdd, vq), "stacked": (0.0, vq)}[domain]


# DECK

def write_deck(folder, header, netlist_path, template, state, values, root):
    lines = [
        f"DACQ rest, {state}",
        f'.include "{Path(header).resolve()}"',
        f'.include "{Path(netlist_path).resolve()}"',
        ".param " + " ".join(f"{name}={value}" for name, value in values.items()),
        stress.template_body(template, root),
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        f"tran {STEP * 1e9:g}n {SETTLE * 1e9:g}n",
        f"write rest_{state}.raw all",
        ".endc",
        ".end",
        "",
    ]
    deck = Path(folder) / f"rest_{state}.sp"
    deck.write_text("\n".join(lines))
    return deck


# JUDGING

def judge(devices, classes, volts, vdd, vq):
    """(nodes outside their domain as (excess, node, volts), lowest upper node less VDD as (margin, node), gate, drain)."""
    outside, lowest = [], (np.inf, "")
    for node, domain in classes.items():
        if node not in volts:
            raise RestError(f"the operating point lacks the node {node}")
        low, high = bounds(domain, vdd, vq)
        value = volts[node]
        excess = max(low - value, value - high)
        if excess > TOLERANCE:
            outside.append((excess, node, value))
        if domain == "upper":
            lowest = min(lowest, (value - vdd, node))
    if lowest[1] == "":
        raise RestError("no node lies in the upper domain")
    single = {node: np.array([value]) for node, value in volts.items()}
    gate, drain = stress.worst(devices, np.zeros(1), single)
    return sorted(outside, reverse=True), lowest, gate, drain


def level(volts, node, classes, vdd, vq):
    if node not in volts:
        raise RestError(f"the operating point lacks the node {node}")
    low, high = bounds(classes.get(node, "stacked"), vdd, vq)
    return volts[node], low, high


def measure(template_path):
    root = Path.cwd()
    header, netlist_path = Path(stress.environment("SIGNOFF_HEADER")), Path(stress.environment("SIGNOFF_NETLIST"))
    folder = Path(stress.environment("SIGNOFF_DIR"))
    for path in (header, netlist_path, Path(template_path)):
        if not path.is_file():
            raise RestError(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    template = read_template(template_path)

    netlist = stress.read_spice([netlist_path], root)
    netlist = stress.read_spice([template_path], root, netlist, title=True)
    devices = stress.flatten(netlist)
    if not devices:
        raise RestError("the netlist and template hold no MOS device")
    classes = domains(devices, resistors(netlist), template.vdd, template.vq, template.vmid)

    lines, outside_count = [], 0
    worst_gate, worst_drain, lowest = (-1.0, "", "", 0.0), (-1.0, "", "", 0.0), (np.inf, "", "")
    for state, values in template.states.items():
        deck = write_deck(folder, header, netlist_path, template_path, state, values, root)
        (folder / f"rest_{state}.raw").unlink(missing_ok=True)
        log = stress.run_ngspice(deck)
        if "Transient op started" in log:
            raise RestError(f"the pinned operating point of state {state} did not converge (see {deck.with_suffix('.log')})")
        times, series = stress.read_raw(folder / f"rest_{state}.raw")
        if times[-1] < SETTLE * (1 - 1e-6):
            raise RestError(f"state {state} stopped at {times[-1] * 1e9:.3f} ns, before {SETTLE * 1e9:g} ns")
        points = {label: {node: float(values[index]) for node, values in series.items()} for label, index in (("pinned", 0), ("released", -1))}

        # The latches are free by the end, so the state is checked there
        released = points["released"]
        vdd, vq = released.get(template.vdd), released.get(template.vq)
        if vdd is None or vq is None:
            raise RestError(f"state {state} lacks the rails")
        for expected_state, node, side in template.expects:
            if expected_state != state:
                continue
            value, low, high = level(released, node, classes, vdd, vq)
            if abs(value - (low if side == "low" else high)) > 0.5:
                raise RestError(f"state {state} did not settle: {node} is at {value:.3f} V, not {side}")

        for label, volts in points.items():
            outside, margin, gate, drain = judge(devices, classes, volts, vdd, vq)
            outside_count += len(outside)
            for excess, node, value in outside[:5]:
                lines.append(f"outside in {state}, {label}: {node} ({classes[node]}) at {value:.3f} V")
            lowest = min(lowest, (*margin, f"{state}, {label}"))
            worst_gate = max(worst_gate, (*gate[:3], f"{state}, {label}"), key=lambda item: item[0])
            worst_drain = max(worst_drain, (*drain[:3], f"{state}, {label}"), key=lambda item: item[0])

    return [
        f"outside = {outside_count}",
        f"upper_low_v = {lowest[0]:.4f}",
        f"gate_v = {worst_gate[0]:.4f}",
        f"drain_v = {worst_drain[0]:.4f}",
        f"lowest upper node: {lowest[1]} in {lowest[2]}",
        f"worst gate: {worst_gate[1]} {worst_gate[2]} {worst_gate[0]:.3f} V in {worst_gate[3]}",
        f"worst drain: {worst_drain[1]} {worst_drain[2]} {worst_drain[0]:.3f} V in {worst_drain[3]}",
        f"{len(classes)} nodes judged ({', '.join(f'{count} {name}' for name, count in sorted(collections.Counter(classes.values()).items()))}), "
        f"{len(devices)} MOS devices, states {', '.join(template.states)}",
    ] + lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Node domains and MOS stress at rest, one operating point per sequencer state.")
    parser.add_argument("template")
    options = parser.parse_args(argv)
    try:
        lines = measure(options.template)
    except (RestError, stress.StressError, ValueError) as error:
        print(f"rest: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
