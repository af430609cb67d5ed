#!/usr/bin/env python3
import argparse
import dataclasses
import os
import re
import shutil
import subprocess
import sys
import time
import warnings
from pathlib import Path

import numpy as np

import arrivals

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}

# Subcircuits of the kit's model library, which the header brings in and which hold no MOS of ours
KIT_DEVICES = {
    "bondpad", "cap_cmim", "cap_rfcmim", "cparasitic", "dantenna", "ddnwpsub", "diodevdd_2kv", "diodevdd_4kv",
    "diodevss_2kv", "diodevss_4kv", "dpantenna", "dpwdnw", "isolbox", "nmoscl_2", "nmoscl_4", "npn13g2",
    "npn13g2_5t", "npn13g2l", "npn13g2l_5t", "npn13g2v", "npn13g2v_5t", "ntap1", "pnpmpa", "ptap1", "rhigh",
    "rparasitic", "rppd", "rsil", "schottky_nbl1", "sg13_hv_svaricap",
}

SETTING_CARDS = {".param", ".model", ".option", ".options", ".opt", ".func", ".temp", ".ic", ".nodeset", ".csparam", ".title"}
ANALYSIS_CARDS = {
    ".tran", ".op", ".dc", ".ac", ".noise", ".tf", ".pz", ".sens", ".disto", ".four", ".pss", ".sp", ".save",
    ".print", ".plot", ".probe", ".meas", ".measure", ".control", ".endc", ".alter", ".if", ".elseif", ".else", ".endif",
}

SETTLE = 80e-9     # s simulated after the last arrival
MAX_STEP = 500e-12  # s
WINDOW = re.compile(r"(?i)^\*\s*stress:\s*window\s+(\S+)")
START = re.compile(r"(?i)^\*\s*stress:\s*from\s+(\S+)")
NGSPICE_ERROR = re.compile(
    r"(?im)^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|interrupted|no such vector|"
    r"is not available|no writable vector|unable to open|could not find|unknown subckt|too (few|many) parameters|"
    r"is not a valid|undefined parameter|cannot compute")


class StressError(Exception):
    pass


@dataclasses.dataclass
class Element:
    name: str
    words: list  # lower case, name=value pairs joined
    where: str


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list
    where: str


@dataclasses.dataclass
class Netlist:
    subcircuits: dict = dataclasses.field(default_factory=dict)
    elements: list = dataclasses.field(default_factory=list)
    globals: set = dataclasses.field(default_factory=set)
    window: str = ""
    start: float = 0.0


@dataclasses.dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str


# READING SPICE

def resolve(name, folder, root):
    name = re.sub(r"\$\{ROOT\}|\$ROOT\b", str(root), name)
    name = os.path.expandvars(name)
    path = Path(name)
    if path.is_absolute():
        return path
    return folder / path if (folder / path).exists() else Path(root) / path


def logical_lines(path, root, title, parents=()):
    """(text, where) for each line with comments stripped and continuations joined. Includes are read in."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StressError(f"can't read {path}: {error}") from None
    lines = text.split("\n")
    start = 1 if title else 0
    joined = []
    for number, raw in enumerate(lines[start:], start + 1):
        line = raw.strip()
        if not line or line[0] == "*":
            continue
        line = re.sub(r"(^|\s)\$(\s.*)?$|;.*", "", line).strip()
        if line.startswith("+"):
            if not joined:
                raise StressError(f"{path}:{number}: a continuation line with nothing to continue")
            joined[-1] = (joined[-1][0] + " " + line[1:].strip(), joined[-1][1])
        elif line:
            joined.append((line, f"{path}:{number}"))

    for line, where in joined:
        first = line.split()[0].lower()
        if first == ".end":
            return
        if first in (".include", ".inc"):
            match = re.match(r"""\S+\s+(?:"([^"]+)"|'([^']+)'|(\S+))\s*$""", line)
            if not match:
                raise StressError(f"{where}: can't read the include line '{line}'")
            other = resolve(next(filter(None, match.groups())), path.parent, root)
            if "/libs.tech/" in str(other):
                continue
            if not other.is_file():
                raise StressError(f"{where}: the included file {other} is missing")
            if other.resolve() in parents:
                raise StressError(f"{where}: {other} includes itself")
            yield from logical_lines(other, root, False, (*parents, path.resolve()))
        else:
            yield line, where


def words_of(line, where):
    if line.count('"') % 2 or line.count("'") % 2 or line.count("{") != line.count("}"):
        raise StressError(f"{where}: unbalanced quotes or braces in '{line}'")
    line = re.sub(r"\s*=\s*", "=", line)
    words = re.findall(r"""(?:'[^']*'|"[^"]*"|\{[^}]*\}|[^\s'"{}])+""", line)
    return [word.lower() for word in words]


def bare(words):
    """The words before the first name=value, with params: taken out."""
    found = []
    for word in words:
        if word == "params:" or "=" in word:
            break
        found.append(word)
    return found


def read_spice(paths, root=".", netlist=None, title=False):
    """Add the subcircuits and top-level elements of the files to a Netlist. The first definition of a name wins, as in ngspice."""
    netlist = netlist or Netlist()
    for path in paths:
        if not Path(path).is_file():
            raise StressError(f"the netlist {path} is missing")
        if title:
            for line in Path(path).read_text(errors="replace").split("\n")[1:]:
                if match := WINDOW.match(line.strip()):
                    netlist.window = match[1].lower()
                if match := START.match(line.strip()):
                    netlist.start = seconds_of(match[1], path)
        inside = None
        for line, where in logical_lines(path, root, title):
            words = words_of(line, where)
            first = words[0]
            if first == ".subckt":
                if inside:
                    raise StressError(f"{where}: .subckt inside .subckt {inside.name} is not supported")
                head = bare(words[1:])
                if not head:
                    raise StressError(f"{where}: .subckt without a name")
                inside = Subcircuit(head[0], head[1:], [], where)
            elif first == ".ends":
                if not inside:
                    raise StressError(f"{where}: .ends without .subckt")
                netlist.subcircuits.setdefault(inside.name, inside)
                inside = None
            elif first == ".global":
                netlist.globals |= set(words[1:])
            elif first in (".lib", ".endl") or first in SETTING_CARDS:
                continue
            elif first in ANALYSIS_CARDS:
                raise StressError(f"{where}: '{words[0]}' has no place here, since the stress command writes its own analysis")
            elif first.startswith("."):
                raise StressError(f"{where}: unknown card '{line}'")
            elif not re.fullmatch(r"[a-z][^\s=()]*", first) or len(words) < 3:
                raise StressError(f"{where}: can't read '{line}'")
            else:
                (inside.elements if inside else netlist.elements).append(Element(first, words[1:], where))
        if inside:
            raise StressError(f"{path}: .subckt {inside.name} has no .ends")
    return netlist


# FLATTENING

def flatten(netlist):
    """Every MOS under the top-level elements, with hierarchical names and ngspice's node names."""
    devices = []

    def node(name, prefix, ports):
        if name in ("0", "gnd"):
            return "0"
        if name in netlist.globals:
            return name
        return ports.get(name, prefix + name)

    def expand(elements, prefix, ports, above):
        for element in elements:
            letter, name = element.name[0], prefix + element.name
            if letter == "m":
                words = bare(element.words)
                if len(words) < 5:
                    raise StressError(f"{element.where}: MOS {element.name} needs drain, gate, source, bulk and a model")
                devices.append(Device(name, *(node(word, prefix, ports) for word in words[:4])))
                continue
            if letter != "x":
                continue
            words = bare(element.words)
            if len(words) < 2:
                raise StressError(f"{element.where}: instance {element.name} has no nodes or no subcircuit")
            model, nodes = words[-1], words[:-1]
            if model in MOS_MODELS:
                if len(nodes) != 4:
                    raise StressError(f"{element.where}: {element.name} gives {model} {len(nodes)} nodes, not 4")
                devices.append(Device(name, *(node(word, prefix, ports) for word in nodes)))
            elif model in KIT_DEVICES:
                continue
            elif model in netlist.subcircuits:
                part = netlist.subcircuits[model]
                if len(nodes) != len(part.ports):
                    raise StressError(f"{element.where}: {element.name} gives {model} {len(nodes)} nodes, "
                                      f"but it has {len(part.ports)} ports ({' '.join(part.ports)})")
                if model in above:
                    raise StressError(f"{element.where}: {model} holds itself")
                inner = {port: node(word, prefix, ports) for port, word in zip(part.ports, nodes)}
                expand(part.elements, name + ".", inner, (*above, model))
            else:
                raise StressError(f"{element.where}: {element.name} uses the unknown subcircuit {model}")

    expand(netlist.elements, "", {}, ())
    return devices


# RAW FILE

def vector_name(text):
    """ngspice writes a node as v(name), or v("name") where it was quoted."""
    name = text.strip().lower()
    while True:
        if match := re.fullmatch(r'v\((.*)\)', name):
            name = match[1]
        elif match := re.fullmatch(r'"(.*)"', name):
            name = match[1]
        else:
            return name


def read_raw(path):
    """(times, {node: volts}) from an ngspice ascii raw file with one real plot."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"the raw file {path} is missing")
    text = path.read_text(errors="replace")
    head, found, values = text.partition("\nValues:\n")
    if not found:
        raise StressError(f"{path} holds no ascii values")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):\s*(.*)$", head.split("\nVariables:")[0]))
    if "complex" in fields.get("Flags", ""):
        raise StressError(f"{path} holds complex data, not a transient")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise StressError(f"{path} has no variable or point count") from None
    names = [line.split("\t") for line in head.split("\nVariables:\n", 1)[-1].strip("\n").split("\n")]
    names = [[part for part in line if part] for line in names]
    if len(names) != count or any(len(line) < 3 for line in names):
        raise StressError(f"{path} lists {len(names)} variables, not {count}")
    if vector_name(names[0][1]) != "time":
        raise StressError(f"{path} is not a transient: its scale is {names[0][1]}")
    if points < 1:
        raise StressError(f"{path} has no time points")
    if "\nPlotname:" in values:
        raise StressError(f"{path} holds more than one plot")

    with warnings.catch_warnings():
        warnings.simplefilter("error")
        try:
            numbers = np.fromstring(values, dtype=float, sep=" ")
        except (ValueError, DeprecationWarning):
            raise StressError(f"{path} has a value that is not a number") from None
    if numbers.size != points * (count + 1):
        raise StressError(f"{path} holds {numbers.size} numbers, not {points} points of {count} variables")
    table = numbers.reshape(points, count + 1)
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise StressError(f"{path} has its points out of order")
    if not np.all(np.isfinite(table)):
        raise StressError(f"{path} holds a value that is not finite")
    times = table[:, 1]
    if np.any(np.diff(times) < 0):
        raise StressError(f"{path} has time running backwards")
    return times, {vector_name(line[1]): table[:, index + 1] for index, line in enumerate(names[1:], 1)}


# WORST VOLTAGES

def needed_nodes(devices, window=""):
    nodes = {node for device in devices for node in (device.drain, device.gate, device.source)}
    return sorted((nodes | ({window} if window else set())) - {"0"})


def worst(devices, times, volts):
    """((volts, device, pair, time) of the largest gate voltage, same for drain-source)."""
    if not devices:
        raise StressError("no MOS device to judge")
    if times.size == 0:
        raise StressError("no time points")
    ground = np.zeros_like(times)

    def of(node):
        if node == "0":
            return ground
        if node not in volts:
            raise StressError(f"the raw file lacks the node {node}")
        return volts[node]

    gate, drain = (-1.0, "", "", 0.0), (-1.0, "", "", 0.0)
    for device in devices:
        vd, vg, vs = of(device.drain), of(device.gate), of(device.source)
        for pair, difference in (("g-s", vg - vs), ("g-d", vg - vd), ("d-s", vd - vs)):
            size = np.abs(difference)
            index = int(np.argmax(size))
            found = (float(size[index]), device.name, pair, float(times[index]))
            if pair == "d-s":
                drain = max(drain, found, key=lambda item: item[0])
            else:
                gate = max(gate, found, key=lambda item: item[0])
    return gate, drain


def seconds_of(word, where):
    """A time such as 45n or 4.5e-8, in seconds."""
    match = re.fullmatch(r"(?i)([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(ns|n|ps|p|us|u)?(s)?", word)
    if not match:
        raise StressError(f"{where}: '{word}' is not a time")
    scale = {None: 1.0, "n": 1e-9, "ns": 1e-9, "p": 1e-12, "ps": 1e-12, "u": 1e-6, "us": 1e-6}[(match[2] or None) and match[2].lower()]
    return float(match[1]) * scale


def judged(times, volts, start):
    """The samples from start on, so that the power-up before the first arrival is not judged."""
    keep = times >= start
    if not np.any(keep):
        raise StressError(f"no time point at or after {start * 1e9:g} ns")
    return times[keep], {node: values[keep] for node, values in volts.items()}


def in_recharge(times, window, arrival):
    """Arrivals at which the window node stands above half of its peak."""
    peak = float(np.max(window))
    return int(np.sum(np.interp(arrival, times, window) > 0.5 * peak))


# DECK

def template_body(path, root):
    """The template less its title and .end, with include paths made absolute so that the deck runs anywhere."""
    path = Path(path)
    lines = path.read_text(errors="replace").split("\n")[1:]
    body = []
    for line in lines:
        if re.match(r"(?i)\s*\.end\s*$", line):
            break
        match = re.match(r"""(?i)(\s*\.inc\w*\s+)(?:"([^"]+)"|'([^']+)'|(\S+))(.*)$""", line)
        if match:
            other = resolve(next(filter(None, match.groups()[1:4])), path.parent, root).resolve()
            line = f'{match[1]}"{other}"{match[5]}'
        body.append(line)
    return "\n".join(body).rstrip("\n")


def control_words(nodes):
    # Quote every node because ngspice reads brackets in a name as an index and '<' as a redirection
    return [f'"{node}"' for node in nodes]


def write_deck(folder, header, netlist_path, template, times, nodes, root):
    stop = times[-1] + SETTLE
    saves = control_words(nodes)
    lines = [
        f"DACQ stress, {len(times)} seeded arrivals",
        f'.include "{Path(header).resolve()}"',
        f'.include "{Path(netlist_path).resolve()}"',
        template_body(template, root),
        "",
        "* ARRIVALS",
        arrivals.pwl_source(times).rstrip("\n"),
        "",
        f".tran {MAX_STEP * 1e12:g}p {stop * 1e9:.6f}n 0 {MAX_STEP * 1e12:g}p",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        *(f"save {' '.join(saves[first:first + 20])}" for first in range(0, len(saves), 20)),
        "run",
        f"write stress.raw {' '.join(saves)}",
        ".endc",
        ".end",
        "",
    ]
    deck = Path(folder) / "stress.sp"
    deck.write_text("\n".join(lines))
    return deck, stop


def run_ngspice(deck):
    log = deck.with_suffix(".log")

    # Line-buffer ngspice so that a message on stderr can't split a line of stdout in the log
    command = ["ngspice", "-b", deck.name]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL", *command]
    with open(log, "w") as file:
        done = subprocess.run(command, cwd=deck.parent, stdout=file, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if errors := log_errors(text):
        raise StressError(f"ngspice failed: {errors[0]} (see {log})")
    if done.returncode:
        raise StressError(f"ngspice exited with code {done.returncode} (see {log})")
    return text


def log_errors(text):
    return [line.strip() for line in text.split("\n") if NGSPICE_ERROR.search(line)]


# COMMAND

def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise StressError(f"${name} is not set")
    return value


def measure(template, count=arrivals.COUNT, waveforms=None):
    """Report lines of the run. A dict given as waveforms receives the arrivals, times and node voltages."""
    root = Path.cwd()
    header, netlist_path = Path(environment("SIGNOFF_HEADER")), Path(environment("SIGNOFF_NETLIST"))
    folder = Path(environment("SIGNOFF_DIR"))
    for path in (header, netlist_path, Path(template)):
        if not path.is_file():
            raise StressError(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)

    # Flatten
    netlist = read_spice([netlist_path], root)
    first = len(netlist.elements)
    netlist = read_spice([template], root, netlist, title=True)
    top = netlist.elements[first:]
    if not any("trig" in bare(element.words) for element in top):
        raise StressError(f"{template} has no node trig for the arrivals to drive")
    for element in top:
        if element.name[0] in "vbeh" and "trig" in element.words[:2]:
            raise StressError(f"{element.where}: {element.name} drives trig, which the arrivals drive")
    devices = flatten(netlist)
    if not devices:
        raise StressError("the netlist and template hold no MOS device")
    nodes = needed_nodes(devices, netlist.window)

    # Simulate
    times = arrivals.arrival_times(count)
    deck, stop = write_deck(folder, header, netlist_path, template, times, nodes, root)
    (folder / "stress.raw").unlink(missing_ok=True)
    started = time.monotonic()
    log = run_ngspice(deck)
    seconds = time.monotonic() - started

    # Judge
    simulated, volts = read_raw(folder / "stress.raw")
    if simulated[-1] < stop * (1 - 1e-6):
        raise StressError(f"the run stopped at {simulated[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    missing = [node for node in nodes if node not in volts]
    if missing:
        raise StressError(f"the raw file lacks the node {missing[0]}" + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    gate, drain = worst(devices, *judged(simulated, volts, netlist.start))
    if waveforms is not None:
        waveforms.update(arrivals=times, times=simulated, volts=volts)
    lines = [
        f"gate_v = {gate[0]:.4f}",
        f"drain_v = {drain[0]:.4f}",
        f"worst gate: {gate[1]} {gate[2]} {gate[0]:.3f} V at {gate[3] * 1e9:.3f} ns",
        f"worst drain: {drain[1]} {drain[2]} {drain[0]:.3f} V at {drain[3] * 1e9:.3f} ns",
    ]
    if netlist.window:
        lines.append(f"in_recharge = {in_recharge(simulated, volts[netlist.window], times)}")
    if netlist.start:
        lines.append(f"judged from {netlist.start * 1e9:g} ns, the end of the supply ramps")
    if "Transient op started" in log:
        lines.append("note: the operating point converged only by ngspice's transient fallback, so a latch may start undefined")
    lines.append(f"{len(devices)} MOS devices, {len(times)} arrivals, {simulated.size} time points, ngspice took {seconds:.1f} s")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Largest MOS voltages of the template's circuit over seeded Poisson arrivals.")
    parser.add_argument("template")
    parser.add_argument("--count", type=int, default=arrivals.COUNT, help="arrivals")
    options = parser.parse_args(argv)
    try:
        lines = measure(options.template, options.count)
    except (StressError, ValueError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
