import numbers

import numpy as np

CHANNELS = 4


def _edges(channel, values):
    try:
        edges = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"channel {channel}: detection times are not numbers") from error
    if edges.ndim != 1:
        raise ValueError(f"channel {channel}: detection times must be one list, not shape {edges.shape}")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"channel {channel}: detection times must be finite")
    return edges


def _ksel_per_bit(ksel, n_bits):
    values = np.broadcast_to(np.asarray(ksel), (n_bits,)) if np.ndim(ksel) == 0 else np.asarray(ksel)
    if values.shape != (n_bits,):
        raise ValueError(f"ksel needs one value or one per bit ({n_bits}), not shape {values.shape}")
    if not all(isinstance(value, numbers.Integral) and not isinstance(value, bool) for value in values.tolist()):
        raise ValueError("ksel must be whole numbers")
    if np.any((values < 0) | (values > 3)):
        raise ValueError("ksel must lie in 0 to 3")
    return values.astype(int)


def bit_index(times, n_bits, period_ns=20.0, start_ns=0.0):
    """Bit that holds each time, or -1 outside the window; a time on a boundary opens the later bit."""
    times = np.asarray(times, dtype=float)
    index = np.floor((times - start_ns) / period_ns).astype(np.int64)

    # Rounding can put a time a step away from its boundary, so settle it against the boundaries themselves
    index[times < start_ns + index * period_ns] -= 1
    index[times >= start_ns + (index + 1) * period_ns] += 1

    index[(index < 0) | (index >= n_bits)] = -1
    return index


def decide(detections, ksel, n_bits, period_ns=20.0, start_ns=0.0):
    """Bits and per-channel hits of a k-of-four decision with k = 4 - KSEL.

    detections holds four sequences of DET rising-edge times in ns. Bit n covers
    [start_ns + n * period_ns, start_ns + (n + 1) * period_ns). ksel is one value
    or one per bit, as the decision sees it after its synchroniser.
    """
    if isinstance(n_bits, bool) or not isinstance(n_bits, numbers.Integral) or n_bits < 0:
        raise ValueError(f"n_bits must be a whole number of bits, not {n_bits!r}")
    if not (np.isfinite(period_ns) and period_ns > 0):
        raise ValueError(f"period_ns must be positive, not {period_ns!r}")
    if not np.isfinite(start_ns):
        raise ValueError(f"start_ns must be finite, not {start_ns!r}")
    if isinstance(detections, (str, bytes)) or len(detections) != CHANNELS:
        raise ValueError(f"detections needs {CHANNELS} channels")
    needed = CHANNELS - _ksel_per_bit(ksel, n_bits)

    # LATCHES
    # Any number of edges in one bit sets the channel's hit once
    hits = np.zeros((n_bits, CHANNELS), dtype=int)
    for channel, values in enumerate(detections):
        index = bit_index(_edges(channel, values), n_bits, period_ns, start_ns)
        hits[index[index >= 0], channel] = 1

    # DECISION
    bits = (hits.sum(axis=1) >= needed).astype(int)
    return bits, hits
