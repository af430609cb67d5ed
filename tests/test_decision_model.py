import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from decision import bit_index, decide  # noqa: E402


# KNOWN ANSWERS
def test_three_of_four_with_ksel_one():
    detections = [[5.0], [12.0, 47.0], [], [30.0, 39.0]]
    bits, hits = decide(detections, ksel=1, n_bits=3)
    assert hits.tolist() == [[1, 1, 0, 0], [0, 0, 0, 1], [0, 1, 0, 0]]
    assert bits.tolist() == [0, 0, 0]
    assert bits.dtype.kind == "i" and hits.dtype.kind == "i"
    assert bits.shape == (3,) and hits.shape == (3, 4)


def test_each_ksel_sets_k():
    detections = [[1.0], [21.0, 41.0], [22.0, 42.0, 62.0], [3.0, 23.0, 43.0, 63.0]]
    counts = [2, 3, 3, 2]
    for ksel in range(4):
        bits, hits = decide(detections, ksel, n_bits=4)
        assert hits.sum(axis=1).tolist() == counts
        assert bits.tolist() == [int(count >= 4 - ksel) for count in counts]


def test_open_ksel_needs_all_four():
    bits, _ = decide([[2.0], [3.0], [4.0], [25.0]], 0, n_bits=2)
    assert bits.tolist() == [0, 0]
    bits, _ = decide([[2.0], [3.0], [4.0], [5.0]], 0, n_bits=2)
    assert bits.tolist() == [1, 0]


def test_repeated_edges_count_once():
    bits, hits = decide([[1.0, 5.0, 9.0, 13.0], [], [], []], 3, n_bits=1)
    assert hits.tolist() == [[1, 0, 0, 0]]
    assert bits.tolist() == [1]


# BOUNDARIES
def test_boundary_opens_the_later_bit():
    bits, hits = decide([[20.0], [19.999], [0.0], [40.0]], 3, n_bits=2)
    assert hits.tolist() == [[0, 1, 1, 0], [1, 0, 0, 0]]
    assert bits.tolist() == [1, 1]


def test_period_and_start_scale_the_bits():
    detections = [[9.0], [11.0], [31.0], [5.0]]
    _, hits = decide(detections, 3, n_bits=2, period_ns=10.0, start_ns=6.0)
    assert hits.tolist() == [[1, 1, 0, 0], [0, 0, 0, 0]]
    _, hits = decide(detections, 3, n_bits=2, period_ns=20.0, start_ns=6.0)
    assert hits.tolist() == [[1, 1, 0, 0], [0, 0, 1, 0]]


def test_times_outside_the_window_are_left_out():
    index = bit_index([-0.5, 0.0, 59.999, 60.0, 1e6], n_bits=3)
    assert index.tolist() == [-1, 0, 2, -1, -1]


def test_rounded_boundaries_fall_in_the_later_bit():
    period = 0.1
    times = [n * period for n in range(1, 40)]
    assert bit_index(times, n_bits=50, period_ns=period).tolist() == list(range(1, 40))


# UNEQUAL CHANNELS
def test_unequal_channels_in_both_orders():
    many = [1.0, 21.0, 41.0, 61.0]
    few = [45.0]
    bits, hits = decide([many, few, [], []], 2, n_bits=4)
    assert hits[:, 0].tolist() == [1, 1, 1, 1]
    assert hits[:, 1].tolist() == [0, 0, 1, 0]
    assert bits.tolist() == [0, 0, 1, 0]
    swapped_bits, swapped = decide([few, many, [], []], 2, n_bits=4)
    assert swapped[:, [1, 0, 2, 3]].tolist() == hits.tolist()
    assert swapped_bits.tolist() == bits.tolist()


def test_ksel_per_bit():
    detections = [[1.0, 21.0], [2.0, 22.0], [], []]
    bits, _ = decide(detections, [2, 1], n_bits=2)
    assert bits.tolist() == [1, 0]
    bits, _ = decide(detections, [1, 2], n_bits=2)
    assert bits.tolist() == [0, 1]


# BAD INPUT
@pytest.mark.parametrize(
    "detections",
    [
        [[1.0], [2.0], [3.0]],
        [[1.0], [2.0], [3.0], [4.0], [5.0]],
        [[1.0], ["x"], [3.0], [4.0]],
        [[1.0], [float("nan")], [3.0], [4.0]],
        [[1.0], [[2.0, 3.0]], [3.0], [4.0]],
        "abcd",
    ],
)
def test_garbled_detections_fail(detections):
    with pytest.raises(ValueError):
        decide(detections, 0, n_bits=2)


@pytest.mark.parametrize("ksel", [-1, 4, 1.5, True, "2", [0, 1, 2]])
def test_garbled_ksel_fails(ksel):
    with pytest.raises(ValueError):
        decide([[], [], [], []], ksel, n_bits=2)


@pytest.mark.parametrize("settings", [{"n_bits": -1}, {"n_bits": 2.0}, {"n_bits": 2, "period_ns": 0.0},
                                      {"n_bits": 2, "start_ns": float("nan")}])
def test_garbled_window_fails(settings):
    with pytest.raises(ValueError):
        decide([[], [], [], []], 0, **settings)


def test_missing_input_fails():
    with pytest.raises(TypeError):
        decide([[1.0], [2.0], [3.0], [4.0]], 0)
    with pytest.raises(TypeError):
        decide(None, 0, n_bits=2)
