#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import ber  # noqa: E402
import channel  # noqa: E402
import stress  # noqa: E402
import timing as channel_timing  # noqa: E402

RATES = np.geomspace(1e6, 300e6, 16)   # photons/s at the cathode
PHOTONS = 4000                         # photons a point
PHOTONS_PER_ONE = np.linspace(4.0, 12.0, 17)
BITS = 20000
RESOLVED = 5 / BITS                    # five errors at least, below that a point is left out


# INPUTS
def event_timing(folder):
    raw = folder / "timing.raw"
    if not raw.is_file():
        raise SystemExit(f"{raw} is missing: give a ber or model_timing run folder")
    times, volts = stress.read_raw(raw)
    timing, _ = channel_timing.read_event(times, volts)
    return timing


def transistor_point(folder):
    text = (folder / "command.log").read_text()
    figures = dict(re.findall(r"^(channel_count|model_count) = (\S+)$", text, re.M))
    if set(figures) != {"channel_count", "model_count"}:
        raise SystemExit(f"{folder}/command.log holds no channel_count and model_count")
    return float(figures["channel_count"]), float(figures["model_count"])


# CURVES
def count_rates(timing, spad):
    counted = []
    for index, rate in enumerate(RATES):
        duration = PHOTONS / rate * 1e9
        rng = np.random.default_rng(index + 1)
        photons = np.sort(rng.uniform(0.0, duration, rng.poisson(PHOTONS)))
        result = channel.simulate(timing, spad, [photons], duration, seed=index + 1)
        counted.append(result.count / (duration * 1e-9))
    return np.array(counted)


def error_ratios(timing, spad):
    link = ber.Link(timing, spad, bits=BITS)
    return np.array([link.ber(mean) for mean in PHOTONS_PER_ONE])


# PLOTS
def plot_rates(timing, spad, point, output):
    counted = count_rates(timing, spad)
    ideal = RATES / (1 + RATES * timing.dead_time * 1e-9)
    figure, axis = plt.subplots(figsize=(5.0, 3.6))
    axis.loglog(RATES / 1e6, counted / 1e6, "o-", markersize=3, label="model, bench SPAD")
    axis.loglog(RATES / 1e6, ideal / 1e6, "--", label=f"n/(1+n tau), tau = {timing.dead_time:.2f} ns")
    if point:
        offered = 20.0
        axis.loglog([offered], [offered * point[0] / 100], "s", label="transistor channel, 100 arrivals")
        axis.loglog([offered], [offered * point[1] / 100], "x", label="model, same arrivals")
    axis.set_xlabel("photon rate (Mcounts/s)")
    axis.set_ylabel("counted rate (Mcounts/s)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def plot_errors(timing, spad, output):
    ratios = error_ratios(timing, spad)
    figure, axis = plt.subplots(figsize=(5.0, 3.6))
    shown = ratios >= RESOLVED
    axis.semilogy(PHOTONS_PER_ONE[shown], ratios[shown], "o-", markersize=3, label="model, reference SPAD, k = 4")
    axis.axhline(ber.TARGET, color="grey", linestyle=":", label="2e-3")
    axis.axvline(ber.poisson_limit(), color="grey", linestyle="--", label="Poisson limit")
    axis.set_xlabel("mean detected photons per channel per one")
    axis.set_ylabel("bit-error ratio at 50 Mbit/s")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("timing_run", type=Path, help="ber run folder of one corner, with timing.raw")
    parser.add_argument("--arrivals", type=Path, help="arrivals run folder of the same corner")
    parser.add_argument("--rates", type=Path, required=True)
    parser.add_argument("--errors", type=Path, required=True)
    arguments = parser.parse_args(argv)
    timing = event_timing(arguments.timing_run)
    point = transistor_point(arguments.arrivals) if arguments.arrivals else None
    plot_rates(timing, channel.load_spad("bench"), point, arguments.rates)
    plot_errors(timing, channel.load_spad("reference"), arguments.errors)


if __name__ == "__main__":
    sys.exit(main())
