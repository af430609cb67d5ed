#!/usr/bin/env python3
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from xml.etree import ElementTree

HERE = Path(__file__).resolve().parent
CORNERS = ("slow", "fast")
LIBS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
FLOW_TIMEOUT_S = 1800
STA_TIMEOUT_S = 300


class FlowError(Exception):
    pass


# REPORT READERS
SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
ANTENNA = re.compile(r"^antenna violations (\S+)$")
CORNER = re.compile(r"^corner (\S+)$")


def read_timing(text, corner):
    """Worst setup and hold slack and antenna violations from one corner's session log."""
    slacks, antennas, found = {}, None, None
    for line in text.splitlines():
        line = line.strip()
        if match := CORNER.match(line):
            found = match[1]
        elif match := SLACK.match(line):
            kind = "setup" if match[1] == "max" else "hold"
            if kind in slacks:
                raise FlowError(f"{kind} slack is reported twice")
            slacks[kind] = number(match[2], line)
        elif match := ANTENNA.match(line):
            antennas = count(match[1], line)
        elif line.startswith("worst slack") or line.startswith("antenna violations"):
            raise FlowError(f"can't read '{line}'")
    if found != corner:
        raise FlowError(f"the timing log of corner {corner} is for {found or 'no corner'}")
    missing = [kind for kind in ("setup", "hold") if kind not in slacks]
    if missing or antennas is None:
        raise FlowError("the timing log has no " + ", ".join(missing + ([] if antennas is not None else ["antenna count"])))
    return slacks["setup"], slacks["hold"], antennas


def worst_timing(logs):
    """Least setup and hold slack over the corners, and the most antenna violations."""
    if set(logs) != set(CORNERS):
        raise FlowError(f"timing needs the corners {', '.join(CORNERS)}, not {', '.join(sorted(logs)) or 'none'}")
    read = {corner: read_timing(text, corner) for corner, text in logs.items()}
    return (min(setup for setup, _, _ in read.values()),
            min(hold for _, hold, _ in read.values()),
            max(antennas for _, _, antennas in read.values()))


DERATE = re.compile(r"^set_timing_derate\s+(.*)$")


def read_derate(text):
    """The derate in percent that covers cells and nets, early and late, from an SDC."""
    factors = {}
    for line in text.replace("\\\n", " ").splitlines():
        line = line.split(";")[0].strip()
        match = DERATE.match(line)
        if not match:
            continue
        words = match[1].split()
        flags = {word for word in words if word.startswith("-")}
        values = [word for word in words if not word.startswith("-")]
        known = {"-early", "-late", "-cell_delay", "-net_delay", "-data", "-clock"}
        if flags - known or len(values) != 1 or len(flags & {"-early", "-late"}) != 1:
            raise FlowError(f"can't read '{line}'")
        factor = number(values[0], line)
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in flags] or ["cell", "net"]
        paths = [path for path in ("data", "clock") if f"-{path}" in flags] or ["data", "clock"]
        edge = "early" if "-early" in flags else "late"
        for kind in kinds:
            for path in paths:
                factors[(edge, kind, path)] = factor
    needed = [(edge, kind, path) for edge in ("early", "late") for kind in ("cell", "net") for path in ("data", "clock")]
    missing = [" ".join(key) for key in needed if key not in factors]
    if missing:
        raise FlowError("the SDC sets no derate for " + ", ".join(missing))
    margins = [1 - factors[key] if key[0] == "early" else factors[key] - 1 for key in needed]
    return round(100 * min(margins), 6)


def read_route_drc(path):
    metrics = json.loads(Path(path).read_text())
    if "detailedroute__route__drc_errors" not in metrics:
        raise FlowError(f"{path} has no detailed-route DRC count")
    return count(metrics["detailedroute__route__drc_errors"], path)


CHIP_LEVEL = re.compile(r"(?i)\bglobal\b.*density|chip area")


def read_drc(path):
    """KLayout DRC markers, less the density rules that the deck judges over a whole chip."""
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise FlowError(f"can't read {path}: {error}") from None
    if root.tag != "report-database" or root.find("items") is None:
        raise FlowError(f"{path} is not a KLayout report database with items")
    rules = {}
    for category in root.iter("category"):
        name, description = category.findtext("name"), category.findtext("description")
        if name is not None:
            rules[name] = description or ""
    markers = 0
    for item in root.find("items").iter("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in rules:
            raise FlowError(f"{path}: a marker of the unknown rule '{name}'")
        multiplicity = count(item.findtext("multiplicity") or "1", f"{path}: {name}")
        if not CHIP_LEVEL.search(rules[name]):
            markers += multiplicity
    return markers


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"can't read a number in '{where}'") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise FlowError(f"no finite number in '{where}'")
    return value


def count(value, where):
    if isinstance(value, bool) or not re.fullmatch(r"\d+", str(value)):
        raise FlowError(f"can't read a count in '{where}'")
    return int(value)


# FLOW
def tool(name):
    path = shutil.which(name)
    if path is None:
        raise FlowError(f"{name} is not installed")
    return path


def run(command, log, environment, timeout):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment, timeout=timeout)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{' '.join(command[:3])} ... failed (exit {result.returncode}):\n" + "\n".join(tail))


def flow(folder):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    for name in ("make", "yosys", "openroad", "klayout"):
        tool(name)

    work = folder / "orfs"
    environment = dict(os.environ)
    make = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={HERE / 'config.mk'}",
            f"WORK_HOME={work}", "NUM_CORES=2"]
    run(make + ["finish"], folder / "flow.log", environment, FLOW_TIMEOUT_S)
    run(make + ["drc"], folder / "drc.log", environment, FLOW_TIMEOUT_S)

    results = work / "results" / "ihp-sg13g2" / "dacq_decision" / "base"
    reports = work / "reports" / "ihp-sg13g2" / "dacq_decision" / "base"
    logs = work / "logs" / "ihp-sg13g2" / "dacq_decision" / "base"
    sdc = HERE / "dacq_decision.sdc"

    timing = {}
    for corner in CORNERS:
        log = folder / f"timing_{corner}.log"
        run([tool("openroad"), "-exit", "-no_init", str(HERE / "timing.tcl")], log,
            dict(environment, CORNER=corner, CORNER_LIB=f"{flow_home}/platforms/ihp-sg13g2/lib/{LIBS[corner]}",
                 ODB_FILE=str(results / "6_final.odb"), SPEF_FILE=str(results / "6_final.spef"), SDC_PATH=str(sdc)),
            STA_TIMEOUT_S)
        timing[corner] = log.read_text(errors="replace")

    setup, hold, antennas = worst_timing(timing)
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "derate_pct": read_derate(sdc.read_text()),
        "violations": read_route_drc(logs / "5_2_route.json") + antennas + read_drc(reports / "6_drc.lyrdb"),
    }


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", help="run folder; default $SIGNOFF_DIR")
    options = parser.parse_args(arguments)

    folder = options.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("no run folder: give --out or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = flow(folder)
    except (FlowError, subprocess.TimeoutExpired, OSError, ValueError) as error:
        print(f"logic flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if name.endswith("_ns") else f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
