#!/usr/bin/env python3
import argparse
import shlex
import sys
from pathlib import Path

import numpy as np

MODEL = Path(__file__).resolve().parents[1] / "model"

COUNT = 100
RATE = 20e6        # counts/s
SEED = 1
SETTLE = 300e-9    # s before the first arrival, once the bias has settled
HIGH = 1.0         # V
WIDTH = 100e-12    # s, flat top
EDGE = 20e-12      # s


def arrival_times(count=COUNT, rate=RATE, seed=SEED, settle=SETTLE):
    """Times in seconds of a seeded Poisson process, the first one after the settling time."""
    if int(count) != count or count < 1:
        raise ValueError(f"count must be a whole number of at least 1, not {count}")
    if not np.isfinite(rate) or rate <= 0:
        raise ValueError(f"rate must be positive, not {rate}")
    if not np.isfinite(settle) or settle < 0:
        raise ValueError(f"settle must be zero or positive, not {settle}")
    gaps = np.random.default_rng(seed).exponential(1.0 / rate, int(count))
    return settle + np.cumsum(gaps)


def pulse_points(times, high=HIGH, width=WIDTH, edge=EDGE):
    """Corners of the trigger waveform as (time, volts) pairs."""
    if len(times) == 0:
        raise ValueError("no arrivals to turn into pulses")
    if np.any(np.diff(times) < 0):
        raise ValueError("arrival times must be in order")

    # Two arrivals closer than one pulse merge into one longer pulse, so the PWL time stays monotonic.
    pulses = []
    for time in times:
        if pulses and time <= pulses[-1][1] + edge:
            pulses[-1][1] = time + edge + width
        else:
            pulses.append([time, time + edge + width])

    points = [(0.0, 0.0)] if pulses[0][0] > 0 else []
    for start, end in pulses:
        points += [(start, 0.0), (start + edge, high), (end, high), (end + edge, 0.0)]
    return points


def pwl_source(times, node="trig", name="vtrig", high=HIGH, width=WIDTH, edge=EDGE):
    """An ngspice voltage source line, with continuation lines, that pulses the node at each arrival."""
    pairs = [f"{time * 1e9:.6f}n {volts:g}" for time, volts in pulse_points(times, high, width, edge)]
    lines = [f"{name} {node} 0 pwl("]
    for first in range(0, len(pairs), 4):
        lines.append("+ " + "  ".join(pairs[first:first + 4]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


# MODEL AGAINST CHANNEL

def dout_edges(times, dout, vddd, start):
    """DOUT rising edges through half of VDDD, in s, from start on."""
    times, dout, vddd = (np.asarray(values, float) for values in (times, dout, vddd))
    if times.ndim != 1 or times.size < 2 or dout.shape != times.shape or vddd.shape != times.shape:
        raise ValueError("DOUT and VDDD need one value at each of two or more times")
    if not (np.all(np.isfinite(dout)) and np.all(np.isfinite(vddd))):
        raise ValueError("DOUT or VDDD holds a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise ValueError("times must rise")
    if times[-1] <= start:
        raise ValueError(f"the run ends before {start * 1e9:g} ns")
    above = dout - vddd / 2
    steps = np.flatnonzero((above[:-1] <= 0) & (above[1:] > 0))
    edges = times[steps] - above[steps] / (above[steps + 1] - above[steps]) * (times[steps + 1] - times[steps])
    return edges[edges >= start]


def rate_error_pct(model_count, channel_count):
    if channel_count < 1:
        raise ValueError("the channel counted nothing, so the model has no rate to match")
    return 100.0 * (model_count - channel_count) / channel_count


def compare(template, timing_template, count=COUNT):
    """Stress report of the transistor run, then the model's count of the same arrivals."""
    sys.path.insert(0, str(MODEL))
    import channel
    import stress
    import timing

    # The short channel run comes first, so a broken one stops the bench early
    model_timing, _ = timing.extract(timing_template, noise=False)
    waveforms = {}
    lines = stress.measure(template, count, waveforms)
    volts = waveforms["volts"]
    for node in ("dout", "vddd"):
        if node not in volts:
            raise ValueError(f"the arrivals run lacks the node {node}")
    counted = dout_edges(waveforms["times"], volts["dout"], volts["vddd"], SETTLE)

    # The bench SPAD fires while the trigger is above half its height, if the junction
    # is above breakdown at any moment of it
    photons = (waveforms["arrivals"] + EDGE / 2) * 1e9
    end = waveforms["times"][-1] * 1e9
    result = channel.simulate(model_timing, channel.load_spad("bench"), [photons], end, seed=SEED,
                              width=(WIDTH + EDGE) * 1e9)
    modelled = result.dout[0]
    lines += [
        f"rate_error_pct = {rate_error_pct(modelled.size, counted.size):.4f}",
        f"channel_count = {counted.size}",
        f"model_count = {modelled.size}",
        f"model_requenches = {result.requenches}",
        f"model_dead_time_ns = {model_timing.dead_time:.4f}",
    ]
    if modelled.size == counted.size:
        offset = modelled - counted * 1e9
        lines.append(f"DOUT edges, model less channel: {offset.min():.3f} to {offset.max():.3f} ns")
    lines.append("counts are DOUT rising edges of the transistor channel and of the model on the same arrivals, "
                 "with the model's timing from one channel run at this corner")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="Write a seeded Poisson trigger source for an ngspice deck, "
                                                 "or run the arrivals bench and the model on the same arrivals.")
    parser.add_argument("--count", type=int, default=COUNT)
    parser.add_argument("--rate", type=float, default=RATE, help="counts/s")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--settle", type=float, default=SETTLE, help="s before the first arrival")
    parser.add_argument("--node", default="trig")
    goal = parser.add_mutually_exclusive_group(required=True)
    goal.add_argument("--out", help="file for the trigger source")
    goal.add_argument("--bench", help="stress template to run under a signoff command bench")
    parser.add_argument("--timing", help="channel bench for the model's timing, with --bench")
    options = parser.parse_args(argv)

    if options.bench:
        if not options.timing:
            parser.error("--bench needs --timing")
        if (options.rate, options.seed, options.settle, options.node) != (RATE, SEED, SETTLE, "trig"):
            parser.error("--bench runs the fixed arrivals, so it takes only --count")
        sys.path.insert(0, str(MODEL))
        import channel
        import stress
        import timing
        try:
            lines = compare(options.bench, options.timing, options.count)
        except (stress.StressError, timing.TimingError, channel.ModelError, ValueError) as error:
            print(f"arrivals: {error}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        return 0

    try:
        times = arrival_times(options.count, options.rate, options.seed, options.settle)
    except ValueError as error:
        parser.error(str(error))
    command = shlex.join(["python3", "benches/arrivals.py", *argv])
    with open(options.out, "w") as file:
        file.write(f"* Generated by {command}\n")
        file.write(pwl_source(times, node=options.node))
    return 0


if __name__ == "__main__":
    sys.exit(main())
