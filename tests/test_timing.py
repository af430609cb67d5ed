import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import timing  # noqa: E402
from timing import TimingError  # noqa: E402

NS = 1e-9
TIMES = np.round(np.arange(0.0, 400.0, 0.01), 6) * NS

# One event with straight edges, as (ns, volts) corners. The photon crosses half
# height at 300.01 ns and the cathode falls at 6.6 V/ns from 300.1 ns, so it passes
# VQ - 0.2 V at 300.1 + 0.2 / 6.6 ns.
EVENT = {
    "trig": [(0, 0), (300.0, 0), (300.02, 1), (300.12, 1), (300.14, 0)],
    "cath": [(0, 6.6), (300.1, 6.6), (301.1, 0), (305.0, 0), (308.0, 6.6)],
    "xspad.junction": [(0, 6.6), (300.1, 6.6), (301.1, 0), (305.0, 0), (308.0, 6.6)],
    "xdut.det": [(0, 0), (301.5, 0), (301.6, 3.3), (308.5, 3.3), (308.6, 0)],
    "xdut.qn": [(0, 0), (301.8, 0), (301.9, 3.3), (305.0, 3.3), (305.1, 0)],
    "dout": [(0, 0), (302.0, 0), (302.1, 1.2), (306.0, 1.2), (306.1, 0)],
    "xdut.rch_b": [(0, 6.6), (306.0, 6.6), (306.1, 3.3), (309.5, 3.3), (309.6, 6.6)],
    "xdut.xholdoff.trip3": [(0, 0), (310.0, 0), (310.1, 3.3), (310.5, 3.3), (310.6, 0)],
    "xdut.xholdoff.ready": [(0, 3.3), (301.6, 3.3), (301.7, 0), (310.3, 0), (310.4, 3.3)],
    "vq": [(0, 6.6)], "vdd": [(0, 3.3)], "vddd": [(0, 1.2)],
}
DETECT = 300.1 + 0.2 / 6.6


def waveforms(**changes):
    corners = EVENT | changes
    return {name: np.interp(TIMES / NS, *zip(*points)) for name, points in corners.items()}


# EDGES

def test_crossings_in_each_direction():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 0.0, 4.0, 4.0])
    assert timing.crossings(times, values, 1.0, True).tolist() == pytest.approx([0.5, 2.25])
    assert timing.crossings(times, values, 1.0, False).tolist() == pytest.approx([1.5])
    with pytest.raises(TimingError, match="does not fall"):
        timing.crossing(times, values, 1.0, False, 1.6, "test")


# CHANNEL EVENT

def test_event_intervals():
    event, figures = timing.read_event(TIMES, waveforms())
    assert event.photon_to_detect == pytest.approx(DETECT - 300.01, abs=1e-6)
    assert event.detect_to_det == pytest.approx(301.55 - DETECT, abs=1e-6)
    assert event.det_to_dout == pytest.approx(0.5, abs=1e-6)
    assert event.ramp == pytest.approx(8.5, abs=1e-6)
    assert event.trip_to_rearm == pytest.approx(0.3, abs=1e-6)
    assert event.m2_open == pytest.approx(309.55 - DETECT, abs=1e-6)
    assert event.dead_time == pytest.approx(310.35 - DETECT, abs=1e-6)
    assert figures["quench_delay_ns"] == pytest.approx(301.85 - DETECT, abs=1e-6)
    assert figures["recharge_ns"] == pytest.approx(308.0 - 0.05 / 2.2 - 305.05, abs=1e-6)
    assert figures["cathode_slope_v_per_ns"] == pytest.approx(-6.6, rel=1e-6)


def test_event_recharge_curve():
    event, _ = timing.read_event(TIMES, waveforms())
    assert event.curve_time[0] == 0.0
    assert event.curve_deficit[0] == pytest.approx(0.2, abs=1e-6)
    assert np.interp(303.0 - DETECT, event.curve_time, event.curve_deficit) == pytest.approx(6.6, abs=1e-6)
    assert np.interp(306.5 - DETECT, event.curve_time, event.curve_deficit) == pytest.approx(3.3, abs=1e-6)
    assert np.interp(309.0 - DETECT, event.curve_time, event.curve_deficit) == pytest.approx(0.0, abs=1e-6)
    assert event.curve_time[-1] == pytest.approx(310.35 + 2.0 - DETECT, abs=0.02)


def test_m2_may_open_after_rearm():
    late = {"xdut.rch_b": [(0, 6.6), (306.0, 6.6), (306.1, 3.3), (311.0, 3.3), (311.1, 6.6)]}
    event, _ = timing.read_event(TIMES, waveforms(**late))
    assert event.m2_open == pytest.approx(311.05 - DETECT, abs=1e-6)
    assert event.dead_time == pytest.approx(310.35 - DETECT, abs=1e-6)


@pytest.mark.parametrize("changes, message", [
    ({"xdut.xholdoff.ready": [(0, 0), (310.3, 0), (310.4, 3.3)]}, "not armed"),
    ({"xdut.qn": [(0, 3.3), (305.0, 3.3), (305.1, 0)]}, "not armed"),
    ({"dout": [(0, 0), (302.0, 0), (302.1, 1.2), (303.0, 1.2), (303.1, 0), (304.0, 0), (304.1, 1.2), (306.0, 1.2),
               (306.1, 0)]}, "2 DOUT pulses"),
    ({"xdut.det": [(0, 0), (300.0, 0), (300.05, 3.3), (308.5, 3.3), (308.6, 0)]}, "out of order"),
    ({"xdut.rch_b": [(0, 6.6)]}, "RCH_B does not rise"),
    ({"cath": [(0, 6.6), (300.1, 6.6), (301.1, 0), (305.0, 0), (308.0, 6.3)]}, "does not come home"),
    ({"trig": [(0, 0)]}, "trigger does not rise"),
])
def test_bad_event_fails(changes, message):
    with pytest.raises(TimingError, match=message):
        timing.read_event(TIMES, waveforms(**changes))


def test_missing_vector_fails():
    volts = waveforms()
    del volts["xdut.det"]
    with pytest.raises(TimingError, match="lacks xdut.det"):
        timing.read_event(TIMES, volts)


def test_run_too_short_fails():
    short = TIMES < 311.0 * NS
    with pytest.raises(TimingError, match="after re-arm"):
        timing.read_event(TIMES[short], {name: values[short] for name, values in waveforms().items()})


# NOISE

LOG = """
rcheck_ohm = 9319.01
rcheck_density = 1.24304E-08
trip_cath           =  6.416700e+00
trip_mv = 183.3
out_total = 0.0100939
gain_low = 50.5066
"""


def test_noise_figures():
    values = timing.printed(LOG, timing.NOISE_FIGURES)
    threshold, jitter, figures = timing.read_noise(values, 27.0, -2.0e9)
    assert threshold == pytest.approx(0.0100939 / 50.5066)
    assert jitter == pytest.approx(threshold / 2.0e9)
    assert figures["rppd_noise_ratio"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("log, message", [
    (LOG.replace("gain_low = 50.5066", ""), "gain_low 0 times"),
    (LOG + "gain_low = 3\n", "gain_low 2 times"),
    (LOG.replace("gain_low = 50.5066", "gain_low = "), "gain_low 0 times"),
    (LOG.replace("gain_low = 50.5066", "gain_low = nan"), "gain_low = nan"),
    (LOG.replace("gain_low = 50.5066", "gain_low = 5o"), "not a number"),
])
def test_bad_noise_log_fails(log, message):
    with pytest.raises(TimingError, match=message):
        timing.printed(log, timing.NOISE_FIGURES)


@pytest.mark.parametrize("changes, slope, message", [
    ({"rcheck_density": 0.0}, -2e9, "thermal noise"),
    ({"rcheck_density": 2.5e-8}, -2e9, "thermal noise"),
    ({"gain_low": 0.5}, -2e9, "gain"),
    ({"trip_mv": 20.0}, -2e9, "trip point"),
    ({}, 2e9, "not falling"),
])
def test_bad_noise_fails(changes, slope, message):
    values = timing.printed(LOG, timing.NOISE_FIGURES) | changes
    with pytest.raises(TimingError, match=message):
        timing.read_noise(values, 27.0, slope)


def test_noise_header_drops_klu(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models.lib mos_tt\n.option seed=1 method=gear reltol=1e-4 itl1=1000 klu rshunt=1e12\n.temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    deck = timing.noise_deck(tmp_path, header, netlist, timing.NOISE_TEMPLATE)
    copied = (tmp_path / "header_noise.spice").read_text()
    assert ".option seed=1 method=gear reltol=1e-4 itl1=1000 rshunt=1e12\n" in copied
    assert "klu" not in copied
    assert f'.include "{(tmp_path / "header_noise.spice").resolve()}"' in deck.read_text()


def test_command_without_signoff_fails(tmp_path):
    done = subprocess.run([sys.executable, "model/timing.py", "benches/channel.sp"], cwd=ROOT, capture_output=True,
                          text=True, env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 1
    assert "SIGNOFF_HEADER is not set" in done.stderr


def test_broken_event_keeps_its_dead_time():
    two = {"dout": [(0, 0), (302.0, 0), (302.1, 1.2), (303.0, 1.2), (303.1, 0), (304.0, 0), (304.1, 1.2),
                    (306.0, 1.2), (306.1, 0)]}
    with pytest.raises(TimingError) as caught:
        timing.read_event(TIMES, waveforms(**two))
    assert caught.value.dead_time == pytest.approx(310.35 - DETECT, abs=1e-6)

    # One that never re-arms has none
    never = {"xdut.xholdoff.ready": [(0, 3.3), (301.6, 3.3), (301.7, 0)]}
    with pytest.raises(TimingError) as caught:
        timing.read_event(TIMES, waveforms(**never))
    assert caught.value.dead_time is None


def test_dead_time_verdict_is_the_last_line():
    script = (
        "import sys, types\n"
        f"sys.path.insert(0, {str(ROOT / 'model')!r})\n"
        "import timing\n"
        "timing.extract = lambda template: (types.SimpleNamespace(dead_time=6.36), {'dead_time_ns': 6.36})\n"
        "sys.exit(timing.main(['deck.sp', '--dead-time', '8', '12']))\n"
    )
    environment = {key: value for key, value in __import__("os").environ.items() if key != "PYTHONUNBUFFERED"}
    done = subprocess.run([sys.executable, "-c", script], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, env=environment)
    assert done.returncode == 1
    lines = done.stdout.strip().splitlines()
    assert lines[0] == "dead_time_ns = 6.36"
    assert lines[-1] == "timing: model dead time 6.360 ns lies outside 8 to 12 ns"


def test_dead_time_inside_passes():
    script = (
        "import sys, types\n"
        f"sys.path.insert(0, {str(ROOT / 'model')!r})\n"
        "import timing\n"
        "timing.extract = lambda template: (types.SimpleNamespace(dead_time=9.7), {'dead_time_ns': 9.7})\n"
        "sys.exit(timing.main(['deck.sp', '--dead-time', '8', '12']))\n"
    )
    done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True)
    assert done.returncode == 0
    assert "lies outside" not in done.stderr
