#!/usr/bin/env python3
import argparse
import sys
import time
from pathlib import Path

import numpy as np

import stress

RAMPS = (1e-6, 10e-6)          # s
ORDERS = ("vdd_first", "together")
SETTLE = 1.2e-6                # s from the end of the power-up ramps to the armed check
FAST = (4e-9, 1e-9, 5e-9)      # s, the other benches' start: VDD ramp, VQ from and to
DOWN_AT = 400e-9               # s, power-down start, after the armed check at 300 ns
LIMIT = 0.3                    # V, VQ at most 2 VDD + LIMIT
PROBES = ("vq", "vdd", "vddd", "cath", "dout", "xdut.rch_b", "xdut.qn")


# SUPPLIES

def ns(seconds):
    return f"{seconds * 1e9:.6g}n"


def sequence(direction, order, ramp):
    """(sources, armed_at, photon_at, stop, judged_from) of one power sequence.

    VDDD and IBIAS follow VDD. 'together' holds VQ at the limit 2 VDD + 0.3 V while
    VDD moves, which is the most that the datasheet allows VQ to lead by."""
    if direction not in ("up", "down") or order not in ORDERS or not ramp > 0:
        raise ValueError(f"no power sequence {direction} {order} {ramp}")
    # VQ reaches its final level when VDD is at (VQ - 0.3 V)/2
    meet = f"{{{ramp:g}*(vq-{LIMIT})/(2*vdd)}}"
    if direction == "up":
        vdd = [("0", "0"), (ns(ramp), "{vdd}")]
        if order == "vdd_first":
            vq = [("0", "0"), (ns(ramp), "0"), (ns(2 * ramp), "{vq}")]
            done = 2 * ramp
        else:
            vq = [("0", f"{LIMIT}"), (meet, "{vq}")]
            done = ramp
        armed_at, judged_from = done + SETTLE, 0.0
    else:
        vdd_up, vq_from, vq_to = FAST
        start = [("0", "0"), (ns(vdd_up), "{vdd}")]
        if order == "vdd_first":
            vdd = start + [(ns(DOWN_AT + ramp), "{vdd}"), (ns(DOWN_AT + 2 * ramp), "0")]
            vq = [("0", "0"), (ns(vq_from), "0"), (ns(vq_to), "{vq}"), (ns(DOWN_AT), "{vq}"), (ns(DOWN_AT + ramp), "0")]
            done = DOWN_AT + 2 * ramp
        else:
            vdd = start + [(ns(DOWN_AT), "{vdd}"), (ns(DOWN_AT + ramp), "0")]
            leave = f"{{{DOWN_AT:g}+{ramp:g}*(1-(vq-{LIMIT})/(2*vdd))}}"
            vq = [("0", "0"), (ns(vq_from), "0"), (ns(vq_to), "{vq}"), (leave, "{vq}"),
                  (ns(DOWN_AT + ramp), f"{LIMIT}"), (ns(DOWN_AT + ramp + 1e-9), "0")]
            done = DOWN_AT + ramp
        armed_at, judged_from = 300e-9, vq_to

    def source(name, plus, minus, points, scale=""):
        corners = " ".join(f"{time} {level}{scale}" for time, level in points)
        return f"{name} {plus} {minus} pwl({corners})"

    sources = [
        source("vdd", "vdd", "0", vdd),
        source("vddd", "vddd", "0", [(time, "0" if level == "0" else "{vddd}") for time, level in vdd]),
        source("vq", "vq", "0", vq),
        source("ibias", "vdd", "ibias", [(time, "0" if level == "0" else "20u") for time, level in vdd]),
        "rbias ibias 0 10meg",
        "cbias ibias 0 1p",
    ]
    if direction == "down":
        # Bias gates at their settled level, as in the other benches, so the channel is armed by 300 ns
        sources.append(".ic v(ibias)=1.41 v(ib0)=1.41 v(ib1)=1.41 v(ib2)=1.41 v(ib3)=1.41")
    photon_at = armed_at + 5e-9
    return sources, armed_at, photon_at, max(done, photon_at) + 100e-9, judged_from


# JUDGING

def at(times, values, moment):
    if not times[0] <= moment <= times[-1]:
        raise stress.StressError(f"no time point around {moment * 1e9:g} ns")
    return float(np.interp(moment, times, values))


def armed(times, volts, moment):
    """M2 open, QN low and the cathode within 100 mV of VQ at the moment."""
    missing = [node for node in ("vq", "vdd", "cath", "xdut.rch_b", "xdut.qn") if node not in volts]
    if missing:
        raise stress.StressError(f"no waveform of {missing[0]} to judge arming")
    level = {node: at(times, volts[node], moment) for node in ("vq", "vdd", "cath", "xdut.rch_b", "xdut.qn")}
    return (level["xdut.rch_b"] > (level["vq"] + level["vdd"]) / 2 and level["xdut.qn"] < level["vdd"] / 2
            and level["cath"] > level["vq"] - 0.1)


def pulses(times, dout, vddd, after):
    """Rising edges of DOUT through VDDD/2 after the moment."""
    high = dout > vddd / 2
    rising = np.flatnonzero(~high[:-1] & high[1:]) + 1
    return int(np.sum(times[rising] > after))


def limit_held(times, volts):
    """Largest VQ - 2 VDD over the run, which the sequence must keep under 0.3 V."""
    return float(np.max(volts["vq"] - 2 * volts["vdd"]))


# ONE CASE

def run_case(direction, order, ramp, fixture, header, netlist_path, root, folder):
    sources, armed_at, photon_at, stop, judged_from = sequence(direction, order, ramp)
    netlist = stress.read_spice([netlist_path], root)
    first = len(netlist.elements)
    netlist = stress.read_spice([fixture], root, netlist, title=True)
    if any(element.name in ("vdd", "vq", "vddd", "ibias", "vtrig") for element in netlist.elements[first:]):
        raise stress.StressError(f"{fixture} drives a supply or the trigger, which this command writes")
    devices = stress.flatten(netlist)
    if not devices:
        raise stress.StressError("the netlist and fixture hold no MOS device")
    nodes = sorted(set(stress.needed_nodes(devices)) | set(PROBES))
    saves = stress.control_words(nodes)
    name = f"{direction}_{order}_{ramp * 1e6:g}us"
    lines = [
        f"DACQ power {direction}, {order}, {ramp * 1e6:g} us ramps",
        f'.include "{Path(header).resolve()}"',
        f'.include "{Path(netlist_path).resolve()}"',
        stress.template_body(fixture, root),
        "",
        "* SUPPLIES",
        *sources,
        "",
        "* PHOTON",
        f"vtrig trig 0 pwl(0 0 {photon_at * 1e9:.6g}n 0 {photon_at * 1e9 + 0.02:.6g}n 1 "
        f"{photon_at * 1e9 + 0.12:.6g}n 1 {photon_at * 1e9 + 0.14:.6g}n 0)",
        f".tran {stress.MAX_STEP * 1e12:g}p {stop * 1e9:.6f}n 0 {stress.MAX_STEP * 1e12:g}p",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        *(f"save {' '.join(saves[index:index + 20])}" for index in range(0, len(saves), 20)),
        "run",
        f"write {name}.raw {' '.join(saves)}",
        ".endc",
        ".end",
        "",
    ]
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join(lines))
    (Path(folder) / f"{name}.raw").unlink(missing_ok=True)
    started = time.monotonic()
    stress.run_ngspice(deck)
    seconds = time.monotonic() - started

    times, volts = stress.read_raw(Path(folder) / f"{name}.raw")
    if times[-1] < stop * (1 - 1e-6):
        raise stress.StressError(f"{name}: the run stopped at {times[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    missing = [node for node in nodes if node not in volts]
    if missing:
        raise stress.StressError(f"{name}: the raw file lacks the node {missing[0]}")
    gate, drain = stress.worst(devices, *stress.judged(times, volts, judged_from))
    return {
        "name": name, "gate": gate, "drain": drain, "armed": armed(times, volts, armed_at),
        "pulses": pulses(times, volts["dout"], at(times, volts["vddd"], armed_at), armed_at),
        "over_limit": limit_held(times, volts), "points": times.size, "seconds": seconds,
    }


def measure(direction, fixture):
    root = Path.cwd()
    header = Path(stress.environment("SIGNOFF_HEADER"))
    netlist_path = Path(stress.environment("SIGNOFF_NETLIST"))
    folder = Path(stress.environment("SIGNOFF_DIR"))
    for path in (header, netlist_path, Path(fixture)):
        if not path.is_file():
            raise stress.StressError(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)

    cases = [run_case(direction, order, ramp, fixture, header, netlist_path, root, folder)
             for ramp in RAMPS for order in ORDERS]
    lines = [f"{case['name']}: gate {case['gate'][0]:.3f} V {case['gate'][1]} {case['gate'][2]}, "
             f"drain {case['drain'][0]:.3f} V {case['drain'][1]}, armed {int(case['armed'])}, pulses {case['pulses']}, "
             f"VQ - 2 VDD at most {case['over_limit']:.3f} V, {case['points']} points in {case['seconds']:.0f} s"
             for case in cases]
    return lines + summary(cases)


def summary(cases):
    """Figures over every case: the largest voltages with their device, and the worst arming and count."""
    if not cases:
        raise stress.StressError("no power sequence was run")
    gate = max((case["gate"] for case in cases), key=lambda item: item[0])
    drain = max((case["drain"] for case in cases), key=lambda item: item[0])
    return [
        f"gate_v = {gate[0]:.4f}",
        f"drain_v = {drain[0]:.4f}",
        f"worst gate: {gate[1]} {gate[2]} {gate[0]:.3f} V at {gate[3] * 1e9:.3f} ns",
        f"worst drain: {drain[1]} {drain[2]} {drain[0]:.3f} V at {drain[3] * 1e9:.3f} ns",
        f"armed = {min(int(case['armed']) for case in cases)}",
        f"pulses_min = {min(case['pulses'] for case in cases)}",
        f"pulses_max = {max(case['pulses'] for case in cases)}",
        f"over_limit_v = {max(case['over_limit'] for case in cases):.4f}",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Largest MOS voltages and arming through supply ramps, both orders and two speeds.")
    parser.add_argument("direction", choices=("up", "down"))
    parser.add_argument("fixture")
    options = parser.parse_args(argv)
    try:
        lines = measure(options.direction, options.fixture)
    except (stress.StressError, ValueError) as error:
        print(f"powerup: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
