#!/usr/bin/env python3
import argparse
import math
import sys
import time
from pathlib import Path

import numpy as np
from scipy import optimize, stats

sys.path.insert(0, str(Path(__file__).resolve().parent))

import channel  # noqa: E402
from decision import decide  # noqa: E402

PERIOD = 20.0          # ns, 50 Mbit/s
LIGHT = 10.0           # ns of light at the start of a one, return-to-zero
KSEL = 0               # k = 4 - KSEL
TARGET = 2e-3
BITS = 60000           # about 120 errors at the target, so it is resolved to 10 %
SEED = 1
CEILING = 20.0         # detected photons per channel per one that the photon lists are drawn for
RESOLUTION = 0.05      # photons per one, width of the final bracket
EVALUATIONS = 20


class BerError(Exception):
    pass


def poisson_limit(target=TARGET, channels=channel.CHANNELS, needed=channel.CHANNELS - KSEL):
    """Mean detected photons per channel per one at which ideal channels reach the target.

    Half the bits are ones, a zero is never wrong, and a one is lost when fewer than
    the needed channels see a photon."""
    def excess(mean):
        fired = -math.expm1(-mean)
        return stats.binom.cdf(needed - 1, channels, fired) / 2 - target
    if not 0 < target < 0.5:
        raise BerError(f"the target bit-error ratio must lie between 0 and 0.5, not {target}")
    return optimize.brentq(excess, 1e-6, 200.0, xtol=1e-9)


class Link:
    """A fixed seeded bit pattern with the light of every one drawn once.

    The photons are those that the SPAD would detect at rest with CEILING photons per
    one, and each has a mark, uniform below the PDP at rest. At m photons per one the
    marks are scaled by CEILING / m, so raising m only adds photons, which keeps the
    bit-error ratio close to monotonic in m for the search."""

    def __init__(self, timing, spad, bits=BITS, seed=SEED, ceiling=CEILING):
        if bits < 1:
            raise BerError("the link needs at least one bit")
        self.timing, self.spad, self.bits, self.seed, self.ceiling = timing, spad, int(bits), seed, ceiling
        rng = np.random.default_rng(seed)
        self.sent = rng.integers(0, 2, self.bits)
        starts = np.flatnonzero(self.sent) * PERIOD
        self.photons, self.marks = [], []
        for _ in range(channel.CHANNELS):
            counts = rng.poisson(ceiling, starts.size)
            times = np.repeat(starts, counts) + LIGHT * rng.random(counts.sum())
            self.photons.append(times)
            self.marks.append(spad.pdp_rest * rng.random(times.size))
        self.evaluations = 0

    def ber(self, photons_per_one):
        if not 0 < photons_per_one <= self.ceiling:
            raise BerError(f"{photons_per_one} photons per one lies outside 0 to {self.ceiling}")
        scale = photons_per_one / self.ceiling
        marks = [mark / scale for mark in self.marks]
        result = channel.simulate(self.timing, self.spad, self.photons, self.bits * PERIOD, seed=self.seed, marks=marks)
        bits, _ = decide(result.dout, KSEL, self.bits, PERIOD)
        self.evaluations += 1
        return int(np.sum(bits != self.sent)) / self.bits


def search(link, target=TARGET, start=None, resolution=RESOLUTION, evaluations=EVALUATIONS):
    """(photons per one at the target, bracket, bit-error ratios at its ends) by a bracketed search.

    log BER is close to linear in the photon count, so each step interpolates there."""
    start = start or poisson_limit(target)
    low, high = start / 1.25, start * 1.25
    ber_low, ber_high = link.ber(low), link.ber(high)
    while ber_low <= target:
        if low < 1e-3:
            raise BerError(f"the bit-error ratio stays at or below {target:g} down to {low:.3g} photons per one")
        low, high, ber_high = low / 2, low, ber_low
        ber_low = link.ber(low)
    while ber_high > target:
        if high * 2 > link.ceiling:
            raise BerError(f"the bit-error ratio is still {ber_high:.3g} at {high:.3g} photons per one")
        low, ber_low, high = high, ber_high, high * 2
        ber_high = link.ber(high)

    floor = 0.5 / link.bits  # half an error, so that a bracket end without errors has a logarithm
    while high - low > resolution:
        if link.evaluations >= evaluations:
            raise BerError(f"the search took {evaluations} runs and the bracket is still {low:.4g} to {high:.4g}")
        logs = [math.log(max(value, floor)) for value in (ber_low, ber_high)]
        guess = low + (high - low) * (logs[0] - math.log(target)) / (logs[0] - logs[1])
        guess = min(max(guess, low + 0.1 * (high - low)), high - 0.1 * (high - low))
        value = link.ber(guess)
        if value > target:
            low, ber_low = guess, value
        else:
            high, ber_high = guess, value
    logs = [math.log(max(value, floor)) for value in (ber_low, ber_high)]
    found = low + (high - low) * (logs[0] - math.log(target)) / (logs[0] - logs[1]) if logs[0] != logs[1] else (low + high) / 2
    return found, (low, high), (ber_low, ber_high)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Photons per one for a bit-error ratio of 2e-3, from the model "
                                                 "with timing and comparator noise of this corner.")
    parser.add_argument("template", help="channel bench whose first event gives the model's timing")
    parser.add_argument("--bits", type=int, default=BITS)
    options = parser.parse_args(argv)

    import timing as timing_module
    import stress
    try:
        timing, figures = timing_module.extract(options.template)
        spad = channel.load_spad("reference")
        started = time.process_time()
        link = Link(timing, spad, options.bits)
        found, bracket, ends = search(link)
        seconds = time.process_time() - started
    except (timing_module.TimingError, channel.ModelError, stress.StressError, BerError, ValueError) as error:
        print(f"ber: {error}", file=sys.stderr)
        return 1

    errors = round(TARGET * link.bits)
    lines = [
        f"photons_per_one = {found:.4f}",
        f"poisson_photons_per_one = {poisson_limit():.4f}",
        f"bracket: {bracket[0]:.4f} photons per one gave {ends[0]:.3g}, {bracket[1]:.4f} gave {ends[1]:.3g}",
        f"breakdown_ns = {timing.breakdown(spad.excess_rest):.4f}",
        f"ber_bits = {link.bits}",
        f"ber_resolution_pct = {100 / math.sqrt(errors):.2f}",
        f"model: {spad.name} SPAD at {spad.excess_rest:g} V excess bias, PDP {spad.pdp_rest:.4f}, "
        f"dark {spad.dark_rate * 1e9:.0f} /s, trapped carriers {spad.trap_probability:.4f} per avalanche, "
        f"k = {channel.CHANNELS - KSEL}, {link.evaluations} model runs in {seconds:.1f} s",
    ]
    lines += timing_module.describe(figures)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
