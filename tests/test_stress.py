import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stress"
sys.path.insert(0, str(ROOT / "benches"))

import stress  # noqa: E402


def devices_of(template, cells):
    netlist = stress.read_spice([CASES / cells], ROOT)
    netlist = stress.read_spice([CASES / template], ROOT, netlist, title=True)
    return netlist, stress.flatten(netlist)


def run_command(template, folder, netlist="cells.sp", *options):
    environment = dict(os.environ, SIGNOFF_HEADER=str(CASES / "header.sp"), SIGNOFF_NETLIST=str(CASES / netlist),
                       SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="typical", SIGNOFF_SEED="")
    return subprocess.run([sys.executable, "benches/stress.py", str(CASES / template), *options], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def figures(stdout):
    return {name.strip(): value.strip() for name, value in (line.split(" = ") for line in stdout.splitlines() if " = " in line)}


# FLATTENING

def test_flatten_names_devices_and_nodes():
    netlist, devices = devices_of("template.sp", "cells.sp")
    found = [(device.name, device.drain, device.gate, device.source, device.bulk) for device in devices]
    assert found == [
        ("xdut.xfirst.xmp", "xdut.mid", "trig", "vdd", "vdd"),
        ("xdut.xfirst.xmn", "xdut.mid", "trig", "0", "0"),
        ("xdut.xsecond.xmp", "nq", "xdut.mid", "vdd", "vdd"),
        ("xdut.xsecond.xmn", "nq", "xdut.mid", "0", "0"),
        ("xdut.xbias.xgate", "vlogic", "vq", "vlogic", "0"),
        ("xdut.xbias.mdrain", "vq", "vdd", "0", "vq"),
    ]
    assert netlist.window == "nq"
    assert stress.needed_nodes(devices, netlist.window) == ["nq", "trig", "vdd", "vlogic", "vq", "xdut.mid"]


def test_first_definition_wins():
    netlist = stress.read_spice([CASES / "worst_cells.sp", CASES / "wrong_mos.sp"], ROOT)
    assert len(netlist.subcircuits["stress_pair"].elements) == 2


@pytest.mark.parametrize("cells, template, message", [
    ("garbled.sp", "worst.sp", "unbalanced"),
    ("no_ends.sp", "worst.sp", "no .ends"),
    ("bad_line.sp", "worst.sp", "can't read"),
    ("wrong_mos.sp", "worst.sp", "not 4"),
    ("worst_cells.sp", "wrong_ports.sp", "6 ports"),
    ("worst_cells.sp", "unknown_subckt.sp", "unknown subcircuit stress_quad"),
    ("cells.sp", "template_tran.sp", ".tran"),
])
def test_unreadable_netlist_fails(cells, template, message):
    with pytest.raises(stress.StressError, match=message.replace(".", r"\.")):
        devices_of(template, cells)


def test_missing_netlist_fails():
    with pytest.raises(stress.StressError, match="missing"):
        stress.read_spice([CASES / "absent.sp"], ROOT)


# WORST VOLTAGES

def test_worst_of_hand_made_raw():
    _, devices = devices_of("worst.sp", "worst_cells.sp")
    times, volts = stress.read_raw(CASES / "worst.raw")
    gate, drain = stress.worst(devices, times, volts)

    # The bulk node reaches 9.5 V from the gate and must not count
    assert gate[0] == pytest.approx(3.2, abs=1e-9)
    assert gate[1:3] == ("xdut.xma", "g-d")
    assert gate[3] == pytest.approx(2e-9)
    assert drain[0] == pytest.approx(3.8, abs=1e-9)
    assert drain[1:3] == ("xdut.xmb", "d-s")
    assert drain[3] == pytest.approx(1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_unequal_devices_in_both_orders(order):
    times = np.array([0.0, 1e-9, 2e-9])
    volts = {
        "a": np.array([0.0, 2.0, 0.0]), "b": np.array([0.0, 3.0, 1.0]),
        "c": np.array([1.75, 0.0, 0.0]), "d": np.array([0.0, 0.0, 2.5]), "e": np.array([-1.75, 0.0, 0.0]),
    }
    devices = [stress.Device("first", "c", "a", "e", "0"), stress.Device("second", "d", "b", "0", "0")][::order]
    gate, drain = stress.worst(devices, times, volts)
    assert gate[:3] == (3.0, "second", "g-s")
    assert drain[:3] == (3.5, "first", "d-s")


def test_raw_missing_node_fails():
    _, devices = devices_of("worst.sp", "worst_cells.sp")
    times, volts = stress.read_raw(CASES / "worst_missing_node.raw")
    with pytest.raises(stress.StressError, match="lacks the node n4"):
        stress.worst(devices, times, volts)


@pytest.mark.parametrize("raw, message", [
    ("absent.raw", "missing"),
    ("no_points.raw", "no time points"),
    ("garbled.raw", "not a number"),
    ("short.raw", "not 4 points"),
])
def test_bad_raw_fails(raw, message):
    with pytest.raises(stress.StressError, match=message):
        stress.read_raw(CASES / raw)


def test_in_recharge_counts_arrivals_above_half_peak():
    times = np.arange(11) * 1e-9
    window = np.array([0, 0, 2, 2, 2, 0, 0.9, 2, 2, 0, 0], dtype=float)
    arrivals = np.array([1.0, 3.0, 6.0, 7.5, 9.5]) * 1e-9
    assert stress.in_recharge(times, window, arrivals) == 2


def test_timestep_too_small_fails():
    errors = stress.log_errors((CASES / "timestep.log").read_text())
    assert errors and "Timestep too small" in errors[0]


# COMMAND

def test_missing_netlist_exits_non_zero(tmp_path):
    done = run_command("template.sp", tmp_path, "absent.sp")
    assert done.returncode != 0
    assert "absent.sp" in done.stderr
    assert "gate_v" not in done.stdout


@pytest.mark.parametrize("template, message", [
    ("template_no_trig.sp", "no node trig"),
    ("template_driven_trig.sp", "drives trig"),
    ("template_bad_param.sp", "ngspice failed"),
])
def test_bad_template_exits_non_zero(tmp_path, template, message):
    done = run_command(template, tmp_path)
    assert done.returncode != 0
    assert message in done.stderr
    assert "gate_v" not in done.stdout


def test_end_to_end_with_level1_models(tmp_path):
    done = run_command("template.sp", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert float(found["gate_v"]) == pytest.approx(5.4, abs=1e-3)
    assert float(found["drain_v"]) == pytest.approx(6.6, abs=1e-3)
    assert "worst gate: xdut.xbias.xgate g-s" in done.stdout
    assert "worst drain: xdut.xbias.mdrain d-s" in done.stdout

    # Each pulse holds nq high for about 8 ns, and about 17 of the seeded gaps are shorter
    assert 10 <= int(found["in_recharge"]) <= 20
    deck = (tmp_path / "stress.sp").read_text()
    assert ".tran 500p 5569.943826n 0 500p" in deck
    assert 'write stress.raw "nq" "trig" "vdd" "vlogic" "vq" "xdut.mid"' in deck


# JUDGED WINDOW

def test_judged_window_drops_the_power_up():
    times = np.array([0.0, 10e-9, 50e-9, 60e-9])
    volts = {"a": np.array([9.0, 8.0, 1.0, 2.0]), "b": np.array([0.0, 0.0, 0.0, 0.0])}
    kept_times, kept = stress.judged(times, volts, 45e-9)
    assert list(kept_times) == [50e-9, 60e-9]
    assert list(kept["a"]) == [1.0, 2.0]
    device = stress.Device("xdut.xm1", "a", "b", "b", "b")
    gate, drain = stress.worst([device], kept_times, kept)
    assert drain[0] == pytest.approx(2.0)
    assert drain[3] == pytest.approx(60e-9)


def test_judged_window_past_the_end_fails():
    with pytest.raises(stress.StressError):
        stress.judged(np.array([0.0, 1e-9]), {"a": np.array([1.0, 2.0])}, 5e-9)


@pytest.mark.parametrize("word, seconds", [("45n", 45e-9), ("45ns", 45e-9), ("4.5e-8", 4.5e-8), ("200p", 200e-12)])
def test_seconds_of_reads_spice_times(word, seconds):
    assert stress.seconds_of(word, "test") == pytest.approx(seconds)


def test_seconds_of_refuses_garbage():
    with pytest.raises(stress.StressError):
        stress.seconds_of("soon", "test")
