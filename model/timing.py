#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import stress  # noqa: E402
from channel import ModelError, Timing  # noqa: E402

NOISE_TEMPLATE = ROOT / "model" / "noise.sp"
BOLTZMANN = 1.380649e-23
AFTER_REARM = 2e-9      # s of the recharge curve kept after re-arm
ARMED_MARGIN = 1e-9     # s before the photon at which the armed state is read
SLOPE_SPAN = 20e-12     # s either side of detection for the cathode's slope
VECTORS = ["trig", "cath", "xspad.junction", "dout", "vq", "vdd", "vddd", "xdut.qn", "xdut.det", "xdut.rch_b",
           "xdut.xholdoff.ready", "xdut.xholdoff.trip3"]
NOISE_FIGURES = ["rcheck_ohm", "rcheck_density", "trip_mv", "out_total", "gain_low"]


class TimingError(Exception):
    dead_time = None  # ns, where the event got as far as re-arm


# EDGES

def crossings(times, values, level, rising):
    """Times at which the waveform crosses the level in one direction, interpolated linearly."""
    above = values > level
    steps = np.flatnonzero(above[1:] != above[:-1])
    steps = steps[above[steps + 1] == rising]
    first, second = values[steps], values[steps + 1]
    return times[steps] + (level - first) / (second - first) * (times[steps + 1] - times[steps])


def crossing(times, values, level, rising, after, name):
    found = crossings(times, values, level, rising)
    found = found[found > after]
    if found.size == 0:
        direction = "rise" if rising else "fall"
        raise TimingError(f"{name} does not {direction} through {level:.3f} V after {after * 1e9:.3f} ns")
    return float(found[0])


def at(times, values, time):
    return float(np.interp(time, times, values))


# CHANNEL RUN

def channel_deck(folder, header, netlist, template, root):
    lines = [
        "DACQ model timing, one event on the channel",
        f'.include "{Path(header).resolve()}"',
        f'.include "{Path(netlist).resolve()}"',
        ".control",
        "save trig",
        ".endc",
        stress.template_body(template, root),
        ".control",
        "set filetype=ascii",
        f"write timing.raw {' '.join(VECTORS)}",
        ".endc",
        ".end",
        "",
    ]
    deck = Path(folder) / "timing.sp"
    deck.write_text("\n".join(lines))
    return deck


def read_event(times, volts):
    """Timing and figures of the first photon's event in a channel run."""
    if missing := [name for name in VECTORS if name not in volts]:
        raise TimingError(f"the channel run lacks {', '.join(missing)}")
    trig, cath, qn, det, ready = (volts[name] for name in ("trig", "cath", "xdut.qn", "xdut.det", "xdut.xholdoff.ready"))

    photon = crossing(times, trig, 0.5, True, -math.inf, "the trigger")
    vq, vdd, vddd = (at(times, volts[name], photon) for name in ("vq", "vdd", "vddd"))
    before = photon - ARMED_MARGIN
    armed = {
        "ready": at(times, ready, before) > vdd / 2,
        "det low": at(times, det, before) < vdd / 2,
        "qn low": at(times, qn, before) < vdd / 2,
        "cathode home": at(times, cath, before) > vq - 0.1,
    }
    if not all(armed.values()):
        failed = ", ".join(name for name, good in armed.items() if not good)
        raise TimingError(f"the channel is not armed at the photon ({failed} missing)")

    detect = crossing(times, cath, vq - 0.2, False, photon, "the cathode")
    det_rise = crossing(times, det, vdd / 2, True, photon, "DET")
    rearm = crossing(times, ready, vdd / 2, True, det_rise, "the ready signal")
    try:
        return _event(times, volts, photon, detect, det_rise, rearm, vq, vdd, vddd)
    except TimingError as error:
        # A broken event still has a dead time, which the planted fault looks for
        error.dead_time = (rearm - detect) * 1e9
        raise


def _event(times, volts, photon, detect, det_rise, rearm, vq, vdd, vddd):
    cath, junction, dout, qn = (volts[name] for name in ("cath", "xspad.junction", "dout", "xdut.qn"))
    dout_rise = crossing(times, dout, vddd / 2, True, photon, "DOUT")
    quench = crossing(times, qn, vdd / 2, True, photon, "QN")
    release = crossing(times, qn, vdd / 2, False, quench, "QN")
    trip = crossing(times, volts["xdut.xholdoff.trip3"], vdd / 2, True, det_rise, "the last trip")
    m2_open = crossing(times, volts["xdut.rch_b"], (vq + vdd) / 2, True, release, "RCH_B")
    # M2 may still be closed at re-arm (slow corners), which the model allows for
    if not (photon < detect < det_rise < trip < rearm and quench < release < m2_open):
        raise TimingError("the event's edges are out of order: photon, detection, DET, last trip, re-arm, "
                          "or quench, recharge, M2 open")
    if times[-1] < rearm + AFTER_REARM:
        raise TimingError(f"the run ends {(times[-1] - rearm) * 1e9:.3f} ns after re-arm")
    edges = crossings(times, dout, vddd / 2, True)
    if (pulses := int(np.sum(edges > photon))) != 1:
        raise TimingError(f"one photon gave {pulses} DOUT pulses")
    home = crossings(times, cath, vq - 0.05, True)
    home = home[(home > release) & (home < rearm + AFTER_REARM)]
    if home.size == 0:
        raise TimingError("the cathode does not come home within 50 mV after recharge")

    # The junction rather than the pad sets the excess bias, and its level at the
    # photon is taken as the rest level.
    rest = at(times, junction, photon)
    keep = (times > detect) & (times < rearm + AFTER_REARM)
    curve_time = np.concatenate([[0.0], times[keep] - detect]) * 1e9
    curve_deficit = rest - np.concatenate([[at(times, junction, detect)], junction[keep]])
    slope = (at(times, cath, detect + SLOPE_SPAN) - at(times, cath, detect - SLOPE_SPAN)) / (2 * SLOPE_SPAN)

    timing = Timing(
        photon_to_detect=(detect - photon) * 1e9,
        detect_to_det=(det_rise - detect) * 1e9,
        det_to_dout=(dout_rise - det_rise) * 1e9,
        ramp=(trip - det_rise) * 1e9,
        trip_to_rearm=(rearm - trip) * 1e9,
        m2_open=(m2_open - detect) * 1e9,
        curve_time=tuple(curve_time.tolist()),
        curve_deficit=tuple(curve_deficit.tolist()),
    )
    figures = {
        "quench_delay_ns": (quench - detect) * 1e9,
        "dead_time_ns": timing.dead_time,
        "recharge_ns": (home[-1] - release) * 1e9,
        "photon_to_detect_ns": timing.photon_to_detect,
        "detect_to_det_ns": timing.detect_to_det,
        "det_to_dout_ns": timing.det_to_dout,
        "ramp_ns": timing.ramp,
        "trip_to_rearm_ns": timing.trip_to_rearm,
        "m2_open_ns": timing.m2_open,
        "cathode_slope_v_per_ns": slope * 1e-9,
    }
    return timing, figures


# NOISE RUN

def noise_deck(folder, header, netlist, template):
    # KLU gives wrong .noise results, so the header is copied without it
    text = Path(header).read_text()
    plain = re.sub(r"(?im)^(\s*\.option\w*\b.*?)\s+klu\b", r"\1", text)
    if re.search(r"(?im)^\s*\.option.*\bklu\b", plain):
        raise TimingError(f"can't take KLU out of {header}")
    copy = Path(folder) / "header_noise.spice"
    copy.write_text(plain)
    lines = [
        "DACQ model comparator noise",
        f'.include "{copy.resolve()}"',
        f'.include "{Path(netlist).resolve()}"',
        stress.template_body(template, ROOT),
        ".end",
        "",
    ]
    deck = Path(folder) / "noise.sp"
    deck.write_text("\n".join(lines))
    return deck


def printed(log, names):
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", log)
        if len(found) != 1:
            raise TimingError(f"the noise run printed {name} {len(found)} times, not once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise TimingError(f"the noise run printed {name} = {found[0]}, which is not a number") from None
        if not math.isfinite(values[name]):
            raise TimingError(f"the noise run printed {name} = {found[0]}")
    return values


def read_noise(values, temperature, slope):
    """(threshold noise in V rms, jitter in s rms, figures). The comparator's own gain
    limits the band, so the output noise is referred back through the low-frequency gain."""
    kelvin = temperature + 273.15
    thermal = math.sqrt(4 * BOLTZMANN * kelvin * values["rcheck_ohm"])
    ratio = values["rcheck_density"] / thermal
    if not 0.9 <= ratio <= 1.5:
        raise TimingError(f"an rppd resistor gives {ratio:.3f} times its thermal noise, so .noise can't be trusted")
    if values["gain_low"] <= 1 or values["out_total"] <= 0:
        raise TimingError(f"the comparator has a gain of {values['gain_low']:.3g} and "
                          f"{values['out_total']:.3g} V of output noise at its trip point")
    if not 100 <= values["trip_mv"] <= 400:
        raise TimingError(f"the comparator trips {values['trip_mv']:.1f} mV below VQ, so the trip point was not found")
    threshold = values["out_total"] / values["gain_low"]
    if slope >= 0:
        raise TimingError("the cathode is not falling at detection")
    jitter = threshold / abs(slope)
    return threshold, jitter, {
        "rppd_noise_ratio": ratio,
        "comparator_trip_mv": values["trip_mv"],
        "comparator_gain": values["gain_low"],
        "threshold_noise_mv": threshold * 1e3,
        "jitter_ps": jitter * 1e12,
    }


# COMMAND

def signoff_paths():
    header, netlist = Path(stress.environment("SIGNOFF_HEADER")), Path(stress.environment("SIGNOFF_NETLIST"))
    folder = Path(stress.environment("SIGNOFF_DIR"))
    for path in (header, netlist):
        if not path.is_file():
            raise TimingError(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    return header, netlist, folder


def extract(template, noise=True):
    """(Timing, figures) from a channel run and, if asked, the comparator's .noise run."""
    header, netlist, folder = signoff_paths()
    if not Path(template).is_file():
        raise TimingError(f"the channel template {template} is missing")

    deck = channel_deck(folder, header, netlist, template, Path.cwd())
    (folder / "timing.raw").unlink(missing_ok=True)
    stress.run_ngspice(deck)
    times, volts = stress.read_raw(folder / "timing.raw")
    timing, figures = read_event(times, volts)
    if not noise:
        return timing, figures

    temperature = os.environ.get("SIGNOFF_TEMP", "")
    try:
        temperature = float(temperature)
    except ValueError:
        raise TimingError(f"$SIGNOFF_TEMP is {temperature!r}, not a temperature") from None
    deck = noise_deck(folder, header, netlist, NOISE_TEMPLATE)
    log = stress.run_ngspice(deck)
    threshold, jitter, noise_figures = read_noise(printed(log, NOISE_FIGURES), temperature, figures["cathode_slope_v_per_ns"] * 1e9)
    return Timing(**{**timing.__dict__, "jitter": jitter * 1e9}), figures | noise_figures


def describe(figures):
    lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
    lines.append("model timing from the channel run at this corner; threshold_noise_mv and jitter_ps are estimates from .noise")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Channel timing for the model, from a channel run and the comparator's .noise.")
    parser.add_argument("template", help="channel bench whose first event is measured")
    parser.add_argument("--dead-time", nargs=2, type=float, metavar=("MIN", "MAX"),
                        help="fail unless the model's dead time lies within MIN to MAX ns")
    options = parser.parse_args(argv)
    low, high = options.dead_time or (-math.inf, math.inf)
    try:
        timing, figures = extract(options.template)
    except (TimingError, ModelError, stress.StressError, ValueError) as error:
        print(f"timing: {error}", file=sys.stderr)
        dead_time = getattr(error, "dead_time", None)
        if dead_time is not None and not low <= dead_time <= high:
            print(f"timing: model dead time {dead_time:.3f} ns lies outside {low:g} to {high:g} ns", file=sys.stderr)
        return 1
    print("\n".join(describe(figures)))

    # The verdict must be the last line of the combined output, which is what a caller
    # that reads only the last line sees, so the figures are flushed before it.
    sys.stdout.flush()
    if not low <= timing.dead_time <= high:
        print(f"timing: model dead time {timing.dead_time:.3f} ns lies outside {low:g} to {high:g} ns", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
