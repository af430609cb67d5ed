import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rest"
sys.path.insert(0, str(ROOT / "benches"))

import rest  # noqa: E402
import stress  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
CELLS = ["dacq_stack", "dacq_comparator", "dacq_shift_dn", "dacq_shift_up", "dacq_midrail", "dacq_bias"]


def toy(template):
    netlist = stress.read_spice([CASES / "cells.sp"], ROOT)
    netlist = stress.read_spice([CASES / template], ROOT, netlist, title=True)
    return netlist, stress.flatten(netlist)


# TEMPLATE

def test_template_states_and_expects():
    template = rest.read_template(CASES / "template.sp")
    assert template.states == {"armed": {"qn_on": "0", "rch_on": "0"}, "quench": {"qn_on": "1", "rch_on": "0"}}
    assert template.expects == [("armed", "cath", "high"), ("quench", "keep", "high")]
    assert (template.vdd, template.vq, template.vmid) == ("vdd", "vq", "vmid")


@pytest.mark.parametrize("case, message", [
    ("unknown_state.sp", "unknown state recharge"),
    ("no_rails.sp", "no rails"),
    ("twice.sp", "declared twice"),
    ("garbled_directive.sp", "can't read"),
    ("unequal_states.sp", "same parameters"),
    ("absent.sp", "missing"),
])
def test_bad_template_fails(case, message):
    with pytest.raises(rest.RestError, match=message):
        rest.read_template(CASES / case)


# DOMAINS

def test_domains_of_toy_shifter():
    netlist, devices = toy("domains.sp")
    found = rest.domains(devices, rest.resistors(netlist), "vdd", "vq", "vmid")
    assert found == {
        "xdut.in_b": "core", "xdut.low": "core", "xdut.mid": "stacked",
        "out": "upper", "xdut.out_b": "upper", "xdut.span": "stacked",
    }


def test_node_without_rail_fails():
    _, devices = toy("no_rail.sp")
    with pytest.raises(rest.RestError, match="node lost reaches no rail"):
        rest.domains(devices, [], "vdd", "vq", "vmid")


# JUDGING

def judged(volts):
    devices = [stress.Device("upper_inverter", "up", "in", "vq", "vq"), stress.Device("cascode", "mid", "vmid", "up", "vq")]
    classes = {"up": "upper", "mid": "stacked", "low": "core"}
    return rest.judge(devices, classes, {"vq": 6.6, "vdd": 3.3, "vmid": 3.3, "in": 3.2, "low": 0.0, **volts}, 3.3, 6.6)


def test_upper_node_below_vdd_is_caught():
    outside, lowest, gate, drain = judged({"up": 3.0, "mid": 0.5})
    assert outside == [(pytest.approx(0.3), "up", 3.0)]
    assert lowest == (pytest.approx(-0.3), "up")
    assert gate[:3] == (pytest.approx(3.4), "upper_inverter", "g-s")
    assert drain[:3] == (pytest.approx(3.6), "upper_inverter", "d-s")


def test_nodes_inside_their_domains_pass():
    outside, lowest, gate, drain = judged({"up": 6.55, "mid": 4.0})
    assert outside == []
    assert lowest == (pytest.approx(3.25), "up")
    assert gate[:3] == (pytest.approx(3.4), "upper_inverter", "g-s")
    assert drain[:2] == (pytest.approx(2.55), "cascode")


@pytest.mark.parametrize("first, second", [(3.0, 7.0), (7.0, 3.0)])
def test_worst_outside_node_leads_in_both_orders(first, second):
    classes = {"a": "upper", "b": "upper"}
    outside, _, _, _ = rest.judge([stress.Device("m", "a", "b", "vq", "vq")], classes,
                                  {"a": first, "b": second, "vq": 6.6}, 3.3, 6.6)
    high = "a" if first == 7.0 else "b"
    assert [(round(excess, 6), node) for excess, node, _ in outside] == [(0.4, high), (0.3, "b" if high == "a" else "a")]


def test_missing_node_fails():
    with pytest.raises(rest.RestError, match="lacks the node mid"):
        rest.judge([], {"mid": "stacked"}, {"up": 6.6}, 3.3, 6.6)


# COMMAND

def run_command(folder, netlist, template="benches/rest.sp"):
    header = folder / "header.spice"
    header.write_text("\n".join([
        f".lib {MODELS}/models/cornerMOSlv.lib mos_tt",
        f".lib {MODELS}/models/cornerMOShv.lib mos_tt",
        f".lib {MODELS}/models/cornerRES.lib res_typ",
        f".lib {MODELS}/models/cornerCAP.lib cap_typ",
        ".option seed=1 method=gear reltol=1e-4 itl1=1000 klu rshunt=1e12",
        ".temp 27", ".param vdd=3.3", ".param vq=6.6", ""]))
    (folder / ".spiceinit").write_text("\n".join(
        ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in sorted((MODELS / "osdi").glob("*.osdi"))]) + "\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder / "run"),
                       SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    return subprocess.run([sys.executable, "benches/rest.py", template], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=600)


def netlist_with(folder, comparator):
    path = folder / "cells.spice"
    parts = [(ROOT / "cells" / f"{cell}.sp").read_text() for cell in CELLS if cell != "dacq_comparator"]
    path.write_text("\n".join(parts + [Path(comparator).read_text()]))
    return path


def test_missing_netlist_exits_non_zero(tmp_path):
    done = run_command(tmp_path, tmp_path / "absent.spice")
    assert done.returncode != 0
    assert "absent.spice" in done.stderr
    assert "outside =" not in done.stdout


def test_first_cut_comparator_is_caught(tmp_path):
    """The first landing's comparator leaves s_p and the keeper stacks to the leakage."""
    done = run_command(tmp_path, netlist_with(tmp_path, CASES / "comparator_first_cut.sp"))
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert int(figures["outside"]) >= 1
    assert float(figures["upper_low_v"]) < -1.0
    assert "xcomparator.s_p (upper)" in done.stdout
