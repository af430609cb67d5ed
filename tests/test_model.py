import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import channel  # noqa: E402
from channel import ModelError, Spad, Timing  # noqa: E402

# A channel with round numbers: detection 0.2 ns after the photon, DET 1.5 ns later,
# DOUT 0.6 ns after DET, the last trip 8.9 ns after DET and re-arm 0.3 ns after that.
# The junction is 5 V down until 5 ns after detection, recharges linearly until 8 ns
# and is home from then on. M2 lets go of the cathode 9.5 ns after detection.
ROUND = Timing(photon_to_detect=0.2, detect_to_det=1.5, det_to_dout=0.6, ramp=8.9, trip_to_rearm=0.3,
               m2_open=9.5, curve_time=(0.0, 5.0, 8.0, 14.0), curve_deficit=(5.0, 5.0, 0.0, 0.0))
BENCH = channel.load_spad("bench")


def spad(**changes):
    """A SPAD that always fires at rest and never by itself, with some effects switched on."""
    base = Spad("test", 4.0, (0.0, 1e-6), (0.0, 1.0))
    return Spad(**{**base.__dict__, **changes})


def edges(photons, timing=ROUND, model=BENCH, duration=None, **options):
    duration = duration or max(float(np.max(times)) for times in photons if len(times)) + 100.0
    return channel.simulate(timing, model, [np.asarray(times, float) for times in photons], duration, **options)


# DEAD TIME

def test_non_paralysable_counter_over_a_long_run():
    # Dead from detection to the last trip, and a square recharge, so the channel is a
    # non-paralysable counter with a fixed dead time.
    dead = 10.0
    square = Timing(0.0, 0.0, 0.0, dead - 0.5, 0.5, 0.0, (0.0, dead - 1e-3, dead, 2 * dead), (5.0, 5.0, 0.0, 0.0))
    assert square.dead_time == dead
    rate = 0.05  # per ns
    photons = np.sort(np.random.default_rng(7).uniform(0.0, 2e6, int(rate * 2e6)))
    result = edges([photons], square, duration=2e6)
    expected = rate / (1 + rate * dead) * 2e6
    assert result.count == pytest.approx(expected, rel=0.01)
    assert result.requenches == 0


def test_one_photon_gives_one_edge_after_its_delays():
    result = edges([[100.0]])
    assert result.dout[0].tolist() == pytest.approx([100.0 + 0.2 + 1.5 + 0.6])
    assert ROUND.dead_time == pytest.approx(10.7)


def test_breakdown_on_the_recharge_curve():
    # 5 V down until 5 ns, home at 8 ns, so 4 V of excess bias comes back at 5.6 ns
    assert ROUND.breakdown(4.0) == pytest.approx(5.6)
    assert ROUND.breakdown(1.0) == pytest.approx(7.4)
    with pytest.raises(ModelError):
        ROUND.breakdown(6.0)


def test_photon_exactly_at_rearm_and_just_before():
    first = 100.0
    rearm = first + 0.2 + ROUND.dead_time
    at_rearm = edges([[first, rearm]]).dout[0]
    assert at_rearm.tolist() == pytest.approx([first + 2.3, rearm + 2.3])

    # Just before re-arm the cathode is home and M2 is open, so it counts at its own time
    before = edges([[first, rearm - 0.01]]).dout[0]
    assert before.tolist() == pytest.approx([first + 2.3, rearm - 0.01 + 2.3])


def test_photon_in_recharge_waits_for_m2():
    first = 100.0
    early = first + 0.2 + 7.0  # junction 1.67 V below rest, so 2.33 V of excess bias
    result = edges([[first, early]])
    assert result.dout[0].tolist() == pytest.approx([first + 2.3, first + 0.2 + 9.5 + 1.5 + 0.6])
    assert result.avalanches["photon"] == 2


def test_photon_after_trip_waits_for_late_m2():
    # At a slow corner M2 can still hold the cathode after re-arm
    late = Timing(**{**ROUND.__dict__, "m2_open": 12.0})
    first = 100.0
    result = edges([[first, first + 0.2 + 11.0]], late)
    assert result.dout[0].tolist() == pytest.approx([first + 2.3, first + 0.2 + 12.0 + 1.5 + 0.6])
    assert result.requenches == 0


def test_det_between_trip_and_rearm_waits_for_rearm():
    early_m2 = Timing(**{**ROUND.__dict__, "m2_open": 6.0})
    first = 100.0
    trip = first + 0.2 + 1.5 + 8.9
    result = edges([[first, trip - 1.7 + 0.1]], early_m2)
    assert result.dout[0].tolist() == pytest.approx([first + 2.3, trip + 0.3 + 0.6])
    assert result.requenches == 0


def test_photon_below_breakdown_is_lost():
    first = 100.0
    for offset in (0.1, 3.0, 5.5):  # avalanching, quenched, and recharging below breakdown
        result = edges([[first, first + 0.2 + offset]])
        assert result.count == 1
        assert result.lost == 1


def test_photon_lasting_into_breakdown_fires_there():
    # The junction is back above breakdown 5.6 ns after detection. A photon starting
    # 0.05 ns before that fires only if it lasts past it, and then fires at 5.6 ns.
    first = 100.0
    start = first + 0.2 + 5.6 - 0.05
    assert edges([[first, start]]).count == 1
    assert edges([[first, start]], width=0.04).count == 1
    lasting = edges([[first, start]], width=0.12)
    assert lasting.dout[0].tolist() == pytest.approx([first + 2.3, first + 0.2 + 9.5 + 1.5 + 0.6])

    # On an armed channel the width changes nothing
    assert edges([[first]], width=0.12).dout[0].tolist() == pytest.approx([first + 2.3])


def test_det_before_last_trip_requenches_from_the_trip():
    # M2 lets go early, so DET of a photon in recharge comes before the last trip
    early_m2 = Timing(**{**ROUND.__dict__, "m2_open": 6.0})
    first = 100.0
    trip = first + 0.2 + 1.5 + 8.9
    late = edges([[first, first + 0.2 + 6.5]], early_m2)
    assert late.dout[0].tolist() == pytest.approx([first + 2.3, trip + 0.6])
    assert late.requenches == 1

    # DET exactly at the trip is not sampled there, so the quench waits for re-arm
    exact = edges([[first, trip - 1.7]], early_m2)
    assert exact.dout[0].tolist() == pytest.approx([first + 2.3, trip + 0.3 + 0.6])
    assert exact.requenches == 0


def test_excess_bias_scales_detection():
    # At 2.33 V of excess bias a carrier fires with the PDP there
    reference = spad(pdp_excess=(0.0, 4.0), pdp_values=(0.0, 0.8))
    photons = 100.0 + 30.0 * np.arange(4000)
    recharge = photons + 0.2 + 7.0
    both = np.sort(np.concatenate([photons, recharge]))
    marks = np.where(np.isin(both, photons), 0.0, np.random.default_rng(3).random(both.size))
    result = edges([both], model=reference, marks=[marks])
    assert result.avalanches["photon"] - photons.size == pytest.approx(0.8 * (4.0 - 5.0 / 3.0) / 4.0 * photons.size, rel=0.06)


# AFTERPULSING AND CROSSTALK

SPACED = [100.0 + 50.0 * np.arange(200)]


def test_zero_afterpulsing_and_crosstalk_change_nothing():
    plain = edges(SPACED * 4, model=spad())
    quiet = edges(SPACED * 4, model=spad(trap_probability=0.0, crosstalk=((0.0,) * 4,) * 4))
    for times in quiet.dout:
        assert times.tolist() == pytest.approx((SPACED[0] + 2.3).tolist())
    assert [times.tolist() for times in quiet.dout] == [times.tolist() for times in plain.dout]
    assert quiet.avalanches == {"photon": 800, "dark": 0, "afterpulse": 0, "crosstalk": 0}


def test_afterpulses_after_breakdown_only():
    # A 1 ps trap time releases every carrier while the SPAD still avalanches
    fast = edges(SPACED, model=spad(trap_probability=1.0, trap_time=1e-3))
    assert fast.count == 200 and fast.avalanches["afterpulse"] == 0

    # A carrier fires if it is released once the junction is back above breakdown,
    # 5.6 ns after detection. Afterpulses trap carriers too, so they come in a
    # geometric series.
    photons = [100.0 + 200.0 * np.arange(10000)]
    slow = edges(photons, model=spad(trap_probability=0.2, trap_time=20.0))
    fired = 0.2 * math.exp(-(0.2 + 5.6) / 20.0)
    assert slow.avalanches["photon"] >= 9990
    assert slow.avalanches["afterpulse"] == pytest.approx(10000 * fired / (1 - fired), rel=0.05)
    assert slow.count == slow.avalanches["photon"] + slow.avalanches["afterpulse"]


@pytest.mark.parametrize("source, target", [(0, 1), (1, 0), (2, 3), (3, 1)])
def test_crosstalk_in_one_direction_only(source, target):
    matrix = [[0.0] * 4 for _ in range(4)]
    matrix[source][target] = 1.0
    model = spad(crosstalk=tuple(map(tuple, matrix)))
    photons = [[] for _ in range(4)]
    photons[source] = SPACED[0]
    forward = edges(photons, model=model, duration=10100.0)
    assert forward.dout[target].tolist() == pytest.approx(forward.dout[source].tolist())
    assert all(forward.dout[other].size == 0 for other in range(4) if other not in (source, target))

    photons = [[] for _ in range(4)]
    photons[target] = SPACED[0]
    backward = edges(photons, model=model, duration=10100.0)
    assert backward.dout[source].size == 0
    assert backward.avalanches["crosstalk"] == 0


def test_unequal_channels_in_both_orders():
    dense = 100.0 + 4.0 * np.arange(100)   # inside the dead time, so most are lost
    sparse = 100.0 + 40.0 * np.arange(10)
    forward = edges([dense, sparse])
    backward = edges([sparse, dense])
    assert forward.dout[0].tolist() == backward.dout[1].tolist()
    assert forward.dout[1].tolist() == backward.dout[0].tolist()
    assert forward.dout[1].size == 10
    assert forward.dout[0].size < 50


def test_reference_crosstalk_is_neighbour_or_diagonal():
    reference = channel.load_spad("reference")
    matrix = np.asarray(reference.crosstalk)
    assert np.allclose(matrix, matrix.T)
    assert matrix[0, 1] == matrix[1, 2] == matrix[2, 3] == matrix[3, 0]
    assert matrix[0, 2] == matrix[1, 3] < matrix[0, 1]


# PARAMETER FILE

def test_reference_figures_at_four_volts():
    # Integrated fiber optical receiver reducing the gap to the quantum limit, Results:
    # PDP 22.4 % and 36.7 %, DCR 21,500 and 35,500 /s, APP 0.95 % and 5.1 % at 9 ns,
    # neighbour crosstalk 0.45 % and 2.3 %, at 3.3 V and 6.6 V.
    reference = channel.load_spad("reference")
    share = (4.0 - 3.3) / 3.3
    assert reference.pdp_rest == pytest.approx(0.224 + 0.143 * share)
    assert reference.dark_rate == pytest.approx((21500 + 14000 * share) * 1e-9)
    assert reference.trap_probability == pytest.approx((0.0095 + 0.0415 * share) * math.exp(9 / 8))
    assert reference.crosstalk[0][1] == pytest.approx(0.0045 + 0.0185 * share)
    assert float(reference.pdp(0.5)) == pytest.approx(0.5 * float(reference.pdp(1.0)))
    assert float(reference.pdp(0.0)) == 0.0


GOOD = (ROOT / "model" / "spad.toml").read_text()


@pytest.mark.parametrize("text, message", [
    (None, "can't read"),
    ("[reference\nsource = 1", "not valid TOML"),
    (GOOD.replace("drift_ns = 0.3", ""), "lacks drift_ns"),
    (GOOD.replace("drift_ns = 0.3", "drift_ns = 0.3\ncolour = 1"), "unknown keys colour"),
    (GOOD.replace("pdp = [0.224, 0.367]", 'pdp = ["0.224", 0.367]'), "must be a number"),
    (GOOD.replace("pdp = [0.224, 0.367]", "pdp = [0.224]"), "two numbers"),
    (GOOD.replace("pdp = [0.224, 0.367]", "pdp = [0.224, 3.67]"), "outside"),
    (GOOD.replace("excess_rest_v = 4.0     # Results", "excess_rest_v = 8.0     # Results"), "outside the characterised"),
    (GOOD.replace("excess_v = [3.3, 6.6]", "excess_v = [6.6, 3.3]"), "must rise"),
])
def test_bad_parameter_file_fails(tmp_path, text, message):
    path = tmp_path / "spad.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ModelError, match=message):
        channel.load_spad("reference", path)


def test_unknown_spad_kind_fails():
    with pytest.raises(ModelError, match="no SPAD kind"):
        channel.load_spad("ideal")


@pytest.mark.parametrize("changes", [
    {"ramp": 0.0}, {"detect_to_det": -1.0}, {"m2_open": math.nan},
    {"curve_time": (0.0, 2.0, 1.0)}, {"curve_time": (0.5, 1.0)}, {"curve_deficit": (1.0,)},
])
def test_bad_timing_fails(changes):
    with pytest.raises(ModelError):
        Timing(**{**ROUND.__dict__, **changes})


def test_bad_photons_fail():
    with pytest.raises(ModelError, match="1 to 4 channels"):
        channel.simulate(ROUND, BENCH, [[1.0]] * 5, 100.0)
    with pytest.raises(ModelError, match="finite"):
        channel.simulate(ROUND, BENCH, [[1.0, math.nan]], 100.0)
    with pytest.raises(ModelError, match="one mark"):
        channel.simulate(ROUND, BENCH, [[1.0, 2.0]], 100.0, marks=[[0.1]])
