import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import ber  # noqa: E402
import channel  # noqa: E402
from test_model import ROUND  # noqa: E402


def test_poisson_limit_four_of_four():
    # A one is lost unless all four channels see a photon: (1 - e^-m)^4 = 1 - 2 BER
    expected = -math.log(1 - (1 - 2 * 2e-3) ** 0.25)
    assert ber.poisson_limit(2e-3) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(6.906, abs=1e-3)


def test_poisson_limit_one_of_four():
    # A one is lost only if no channel sees a photon: e^-4m = 2 BER
    assert ber.poisson_limit(2e-3, needed=1) == pytest.approx(-math.log(4e-3) / 4, rel=1e-6)


def test_bad_target_fails():
    with pytest.raises(ber.BerError):
        ber.poisson_limit(0.7)


class Curve:
    """A link whose bit-error ratio is a known function of the photons per one."""

    def __init__(self, function, ceiling=40.0):
        self.function, self.ceiling, self.bits, self.evaluations = function, ceiling, 10**6, 0

    def ber(self, photons):
        self.evaluations += 1
        return self.function(photons)


@pytest.mark.parametrize("scale", [0.5, 1.0, 1.8])
def test_search_finds_known_crossing(scale):
    # BER = 0.5 exp(-m / scale) reaches 2e-3 at m = scale ln 250
    link = Curve(lambda photons: 0.5 * math.exp(-photons / scale))
    found, (low, high), _ = ber.search(link)
    assert found == pytest.approx(scale * math.log(250), abs=ber.RESOLUTION)
    assert low <= found <= high and high - low <= ber.RESOLUTION


def test_search_that_cannot_bracket_fails():
    with pytest.raises(ber.BerError, match="still"):
        ber.search(Curve(lambda photons: 0.1))
    with pytest.raises(ber.BerError, match="stays at or below"):
        ber.search(Curve(lambda photons: 1e-4))


def test_ideal_model_meets_poisson_statistics():
    # Without dark counts, afterpulsing, crosstalk or drift the model loses a one
    # exactly when a channel sees no photon, since one detection is enough.
    spad = channel.load_spad("reference").without("dark", "afterpulsing", "crosstalk", "drift")
    link = ber.Link(ROUND, spad, bits=20000, seed=5)
    for photons in (2.0, 3.0):
        expected = (1 - (1 - math.exp(-photons)) ** 4) / 2
        assert link.ber(photons) == pytest.approx(expected, rel=0.08)


def test_more_light_never_adds_errors():
    link = ber.Link(ROUND, channel.load_spad("reference"), bits=4000, seed=2)
    ratios = [link.ber(photons) for photons in (2.0, 4.0, 6.0, 8.0)]
    assert ratios == sorted(ratios, reverse=True)
    assert ratios[0] > 0.1 and ratios[-1] < 0.01


def test_bad_link_fails():
    link = ber.Link(ROUND, channel.load_spad("reference"), bits=100)
    with pytest.raises(ber.BerError):
        link.ber(0.0)
    with pytest.raises(ber.BerError):
        link.ber(ber.CEILING * 2)
    with pytest.raises(ber.BerError):
        ber.Link(ROUND, channel.load_spad("reference"), bits=0)
