#!/usr/bin/env python3
import argparse
import itertools
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from decision import decide  # noqa: E402

SEED = 7
PERIOD_NS = 20.0
BITS = 1280
FIRST_BIT = 2           # bits 0 and 1 see the KSEL synchroniser's reset value
OPEN = 4                # KSEL left open, which the logic reads as 0
WIDTH_NS = 2.0          # DET pulse width
SPACING_NS = 4.0        # least time between two rising edges of one channel
NEAR_NS = 1.0           # a detection this close to a boundary may count in either bit
TIMEOUT_S = 300

# Least coverage of one run, by count
COVERAGE = {"bits": 1000, "near_edges": 100, "repeated": 100, "ksel_changes": 10, "bits_per_ksel": 100}
RESET_SAMPLES = 23      # one in reset, 22 clocks after it


class LogicError(Exception):
    pass


# STIMULUS
def ksel_schedule(rng, bits):
    """KSEL changes as (bit, value), each in the middle of its bit, every value in turn."""
    changes, bit = [], 0
    while bit < bits - 4:
        for value in rng.permutation([0, 1, 2, 3, OPEN]):
            if bit >= bits - 4:
                break
            changes.append((bit, int(value)))
            bit += int(rng.integers(20, 60))
    return changes


def ksel_per_bit(changes, bits):
    """The KSEL value that the decision of each bit uses, after the two-flop synchroniser.

    Bit n is decided at boundary n + 1 from the value sampled at boundary n - 1.
    """
    driven = np.zeros(bits, dtype=int)
    for bit, value in changes:
        driven[bit:] = 0 if value == OPEN else value
    used = np.zeros(bits, dtype=int)
    used[FIRST_BIT:] = driven[FIRST_BIT - 2:bits - 2]
    return used


def detections(rng, bits):
    """Seeded DET rising edges in ns, four channels, and the boundaries with an edge near them."""
    near = {}
    boundary = FIRST_BIT + 2
    while boundary < bits - 2:
        channels = sorted(rng.choice(4, size=int(rng.integers(1, 5)), replace=False).tolist())
        offsets = rng.choice([-NEAR_NS, -0.5, -0.001, 0.0, 0.001, 0.5, NEAR_NS], size=len(channels))
        jitter = rng.uniform(-NEAR_NS, NEAR_NS, size=len(channels))
        offsets = np.where(rng.random(len(channels)) < 0.5, offsets, np.round(jitter, 3))
        near[boundary] = dict(zip(channels, offsets.tolist()))
        boundary += int(rng.integers(3, 9))

    edges = [[] for _ in range(4)]
    for boundary, channels in near.items():
        for channel, offset in channels.items():
            edges[channel].append(round(boundary * PERIOD_NS + offset, 3))

    for bit in range(FIRST_BIT, bits - 1):
        hit = rng.random(4) < rng.choice([0.2, 0.5, 0.8, 0.95])
        for channel in np.flatnonzero(hit):
            count = int(rng.choice([1, 2, 3], p=[0.6, 0.3, 0.1]))
            for start in np.sort(rng.uniform(1.5, PERIOD_NS - 1.5, size=count)):
                time = round(bit * PERIOD_NS + float(start), 3)
                if all(abs(time - other) >= SPACING_NS for other in edges[channel]):
                    edges[channel].append(time)
    return [sorted(channel) for channel in edges], near


def stimulus_lines(edges, changes):
    events = []
    for channel, times in enumerate(edges):
        for time in times:
            rise = round(time * 1000)
            events.append((rise, 0, channel, 1))
            events.append((rise + round(WIDTH_NS * 1000), 0, channel, 0))
    for bit, value in changes:
        events.append((round((bit + 0.5) * PERIOD_NS * 1000), 1, 0, value))
    return [" ".join(str(field) for field in event) for event in sorted(events)]


# EXPECTED BITS
def outcomes(edges, near_channels, boundary, ksel):
    """Every legal (HIT, BIT) pair for the bits either side of a boundary, one for each side of each near edge."""
    start = (boundary - 1) * PERIOD_NS
    found = []
    for sides in itertools.product((-1, 1), repeat=len(near_channels)):
        moved = [list(times) for times in edges]
        for (channel, offset), side in zip(near_channels.items(), sides):
            time = round(boundary * PERIOD_NS + offset, 3)
            moved[channel].remove(time)
            moved[channel].append(boundary * PERIOD_NS + side * NEAR_NS / 2)
        bits, hits = decide(moved, ksel[boundary - 1:boundary + 1], 2, PERIOD_NS, start)
        outcome = tuple(value for n in range(2) for value in (word(hits[n]), int(bits[n])))
        if outcome not in found:
            found.append(outcome)
    return found


def word(hits):
    return int(sum(int(value) << channel for channel, value in enumerate(hits)))


def expected_groups(edges, near, ksel, bits):
    """Groups of (first bit, bits, outcomes), from FIRST_BIT to the last bit."""
    model_bits, model_hits = decide(edges, ksel, bits, PERIOD_NS)
    groups, bit = [], FIRST_BIT
    while bit < bits:
        if bit + 1 in near and bit + 1 < bits:
            legal = outcomes(edges, near[bit + 1], bit + 1, ksel)
            plain = tuple(value for n in (bit, bit + 1) for value in (word(model_hits[n]), int(model_bits[n])))
            if plain not in legal:
                raise LogicError(f"the model's own bits {bit} and {bit + 1} are not among their outcomes")
            groups.append((bit, 2, legal))
            bit += 2
        else:
            groups.append((bit, 1, [(word(model_hits[bit]), int(model_bits[bit]), 0, 0)]))
            bit += 1
    return groups


def coverage(edges, near, changes, ksel, bits):
    index = [np.floor(np.asarray(times) / PERIOD_NS).astype(int) for times in edges]
    repeated = sum(int(np.sum(np.bincount(channel, minlength=bits) > 1)) for channel in index)
    checked = np.arange(FIRST_BIT, bits)
    driven = {value: 0 for value in (0, 1, 2, 3, OPEN)}
    for (bit, value), following in zip(changes, [bit for bit, _ in changes[1:]] + [bits]):
        driven[value] += max(0, min(following + 2, bits) - max(bit + 2, FIRST_BIT))
    return {
        "bits": len(checked),
        "near_edges": sum(len(channels) for channels in near.values()),
        "repeated": repeated,
        "ksel_changes": len(changes) - 1,
        "bits_per_ksel": min(driven.values()),
    }


def write_bench_files(folder, seed=SEED, bits=BITS):
    rng = np.random.default_rng(seed)
    changes = ksel_schedule(rng, bits)
    ksel = ksel_per_bit(changes, bits)
    edges, near = detections(rng, bits)
    groups = expected_groups(edges, near, ksel, bits)

    found = coverage(edges, near, changes, ksel, bits)
    short = [f"{name} {found[name]} < {least}" for name, least in COVERAGE.items() if found[name] < least]
    if short:
        raise LogicError("stimulus misses its coverage: " + ", ".join(short))

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stimulus.txt").write_text("\n".join(stimulus_lines(edges, changes)) + "\n")
    lines = []
    for first, size, legal in groups:
        lines.append(f"{first} {size} {len(legal)}")
        lines.extend(" ".join(str(value) for value in outcome) for outcome in legal)
    (folder / "expected.txt").write_text("\n".join(lines) + "\n")
    return groups, found


# SIMULATION
def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not installed")
    return path


def simulate(folder, top, sources, plusargs=()):
    folder = Path(folder)
    image = folder / f"{top}.vvp"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(image)] + [str(source) for source in sources],
        capture_output=True, text=True, timeout=TIMEOUT_S,
    )
    (folder / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed on {top}:\n{compiled.stderr}")
    run = subprocess.run([tool("vvp"), "-n", str(image)] + list(plusargs),
                         capture_output=True, text=True, timeout=TIMEOUT_S, cwd=folder)
    (folder / f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"vvp stopped on {top} (exit {run.returncode}):\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return run.stdout


FIGURE = re.compile(r"^(\w+) = (-?\d+)$")


def read_figures(text, names):
    """Figures a bench printed as 'name = integer'; each name exactly once, and a finish message."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            if match[1] in figures:
                raise LogicError(f"{match[1]} is printed twice")
            figures[match[1]] = int(match[2])
        elif re.match(r"^\s*\w+\s*=", line):
            raise LogicError(f"can't read '{line.strip()}'")
    missing = [name for name in names if name not in figures]
    if missing:
        raise LogicError("the bench printed no " + ", ".join(missing))
    if not re.search(r"\$finish called", text):
        raise LogicError("the bench did not reach $finish")
    return figures


def run_bench(folder, rtl):
    groups, _ = write_bench_files(folder)
    text = simulate(folder, "logic_bench", [ROOT / "benches" / "logic_bench.sv", rtl],
                    ["+stimulus=stimulus.txt", "+expected=expected.txt"])
    figures = read_figures(text, ["groups", "checks", "unknown_outputs", "failures"])
    if figures["groups"] != len(groups) or figures["checks"] != sum(size for _, size, _ in groups):
        raise LogicError(f"the bench checked {figures['groups']} groups and {figures['checks']} bits "
                         f"of {len(groups)} and {sum(size for _, size, _ in groups)}")
    return {"failures": figures["failures"], "checks": figures["checks"]}


def run_reset(folder, rtl):
    text = simulate(folder, "logic_reset", [ROOT / "benches" / "logic_reset.sv", rtl])
    figures = read_figures(text, ["samples", "unknown_outputs"])
    if figures["samples"] != RESET_SAMPLES:
        raise LogicError(f"the reset test took {figures['samples']} samples, not {RESET_SAMPLES}")
    return {"unknown_outputs": figures["unknown_outputs"]}


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("test", choices=["bench", "reset"])
    parser.add_argument("--out", help="run folder; default $SIGNOFF_DIR")
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / "dacq_decision.sv"))
    options = parser.parse_args(arguments)

    folder = options.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("no run folder: give --out or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    Path(folder).mkdir(parents=True, exist_ok=True)
    try:
        figures = (run_bench if options.test == "bench" else run_reset)(Path(folder).resolve(), Path(options.rtl).resolve())
    except (LogicError, subprocess.TimeoutExpired, OSError) as error:
        print(f"logic {options.test}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
