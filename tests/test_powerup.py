import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import powerup  # noqa: E402
import stress  # noqa: E402


def evaluate(text, vdd, vq):
    """A PWL corner of powerup.sequence as a number: 1000n, {vq} or {1e-06*(vq-0.3)/(2*vdd)}."""
    text = text.strip()
    if text.endswith("n"):
        return float(text[:-1]) * 1e-9
    if text.endswith("u"):
        return float(text[:-1]) * 1e-6
    if text.startswith("{"):
        return float(eval(text[1:-1], {"min": min}, {"vq": vq, "vdd": vdd, "vddd": 1.2}))
    return float(text)


def waveform(sources, name, vdd, vq):
    line = next(source for source in sources if source.split()[0] == name)
    words = re.search(r"pwl\((.*)\)", line)[1].split()
    points = [(evaluate(words[index], vdd, vq), evaluate(words[index + 1], vdd, vq)) for index in range(0, len(words), 2)]
    times, levels = zip(*points)
    assert all(later >= earlier for earlier, later in zip(times, times[1:])), f"{name} runs backwards: {line}"
    return np.array(times), np.array(levels)


# SEQUENCES

@pytest.mark.parametrize("direction", ["up", "down"])
@pytest.mark.parametrize("order", powerup.ORDERS)
@pytest.mark.parametrize("ramp", powerup.RAMPS)
@pytest.mark.parametrize("vdd", [3.0, 3.3])
def test_vq_never_leads_vdd_past_the_limit(direction, order, ramp, vdd):
    sources, armed_at, photon_at, stop, judged_from = powerup.sequence(direction, order, ramp)
    grid = np.linspace(0, stop, 20001)
    times, levels = waveform(sources, "vdd", vdd, 2 * vdd)
    vdd_at = np.interp(grid, times, levels)
    times, levels = waveform(sources, "vq", vdd, 2 * vdd)
    vq_at = np.interp(grid, times, levels)
    assert np.max(vq_at - 2 * vdd_at) <= powerup.LIMIT + 1e-9
    assert photon_at > armed_at and stop > photon_at


def test_vdd_first_up_holds_vq_at_zero_until_vdd_is_full():
    sources, armed_at, *_ = powerup.sequence("up", "vdd_first", 1e-6)
    times, levels = waveform(sources, "vq", 3.3, 6.6)
    assert np.interp(0.999e-6, times, levels) == 0
    assert np.interp(2e-6, times, levels) == pytest.approx(6.6)
    assert armed_at == pytest.approx(2e-6 + powerup.SETTLE)


def test_together_up_meets_the_limit_line():
    sources, *_ = powerup.sequence("up", "together", 10e-6)
    times, levels = waveform(sources, "vq", 3.3, 6.6)
    # Half way up VDD is 1.65 V, so VQ stands at 3.6 V, not at half of 6.6 V
    assert np.interp(5e-6, times, levels) == pytest.approx(3.6, abs=1e-6)
    assert times[-1] == pytest.approx(10e-6 * 6.3 / 6.6)


def test_down_orders_take_vq_down_first_or_with_vdd():
    sources, *_ = powerup.sequence("down", "vdd_first", 1e-6)
    vq_times, vq_levels = waveform(sources, "vq", 3.3, 6.6)
    vdd_times, vdd_levels = waveform(sources, "vdd", 3.3, 6.6)
    assert np.interp(powerup.DOWN_AT + 1e-6, vq_times, vq_levels) == pytest.approx(0, abs=1e-9)
    assert np.interp(powerup.DOWN_AT + 1e-6, vdd_times, vdd_levels) == pytest.approx(3.3)
    sources, *_ = powerup.sequence("down", "together", 1e-6)
    vq_times, vq_levels = waveform(sources, "vq", 3.3, 6.6)
    assert np.interp(powerup.DOWN_AT + 0.5e-6, vq_times, vq_levels) == pytest.approx(3.6, abs=1e-6)


@pytest.mark.parametrize("direction, order, ramp", [("sideways", "together", 1e-6), ("up", "vq_first", 1e-6), ("up", "together", 0)])
def test_unknown_sequences_fail(direction, order, ramp):
    with pytest.raises(ValueError):
        powerup.sequence(direction, order, ramp)


# JUDGING

def armed_waveforms(rch_b=6.6, qn=0.0, cath=6.6):
    times = np.array([0.0, 1e-6, 2e-6])
    flat = lambda level: np.full(3, level)  # noqa: E731
    return times, {"vq": flat(6.6), "vdd": flat(3.3), "cath": flat(cath), "xdut.rch_b": flat(rch_b), "xdut.qn": flat(qn)}


def test_armed_needs_m2_open_qn_low_and_the_cathode_home():
    assert powerup.armed(*armed_waveforms(), 1.5e-6)
    assert not powerup.armed(*armed_waveforms(rch_b=4.0), 1.5e-6)
    assert not powerup.armed(*armed_waveforms(qn=3.3), 1.5e-6)
    assert not powerup.armed(*armed_waveforms(cath=6.45), 1.5e-6)


def test_armed_fails_without_a_waveform_or_outside_the_run():
    times, volts = armed_waveforms()
    del volts["xdut.qn"]
    with pytest.raises(stress.StressError, match="xdut.qn"):
        powerup.armed(times, volts, 1.5e-6)
    with pytest.raises(stress.StressError, match="no time point"):
        powerup.armed(*armed_waveforms(), 3e-6)


def test_pulses_counts_rising_edges_after_the_moment():
    times = np.arange(10) * 1e-9
    dout = np.array([0, 1.2, 1.2, 0, 0, 1.2, 0, 1.2, 1.2, 0])
    assert powerup.pulses(times, dout, 1.2, 0.0) == 3
    assert powerup.pulses(times, dout, 1.2, 4.5e-9) == 2
    # Falling edges are not pulses
    step = np.array([0, 1.2, 1.2, 1.2, 1.2, 1.2, 0, 0, 0, 0])
    assert powerup.pulses(times, step, 1.2, 3e-9) == 0
    assert powerup.pulses(times, 1.2 - step, 1.2, 3e-9) == 1


def test_limit_held_is_vq_less_twice_vdd():
    times = np.array([0.0, 1.0])
    assert powerup.limit_held(times, {"vq": np.array([0.3, 6.0]), "vdd": np.array([0.0, 3.0])}) == pytest.approx(0.3)


def case(name, gate, drain, armed=True, pulses=1):
    return {"name": name, "gate": (gate, f"x{name}g", "g-s", 1e-9), "drain": (drain, f"x{name}d", "d-s", 2e-9),
            "armed": armed, "pulses": pulses, "over_limit": 0.1}


@pytest.mark.parametrize("cases", [[case("a", 3.1, 3.9), case("b", 3.5, 2.0, armed=False, pulses=2)],
                                   [case("b", 3.5, 2.0, armed=False, pulses=2), case("a", 3.1, 3.9)]])
def test_summary_picks_the_worst_in_either_order(cases):
    lines = powerup.summary(cases)
    assert "gate_v = 3.5000" in lines and "drain_v = 3.9000" in lines
    assert any(line.startswith("worst gate: xbg g-s") for line in lines)
    assert any(line.startswith("worst drain: xad d-s") for line in lines)
    assert "armed = 0" in lines and "pulses_min = 1" in lines and "pulses_max = 2" in lines


def test_summary_of_nothing_fails():
    with pytest.raises(stress.StressError):
        powerup.summary([])


def test_command_fails_without_the_signoff_environment(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "benches/powerup.py", "up", "benches/powerup.sp"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    assert done.returncode == 1
    assert "SIGNOFF_HEADER" in done.stderr
