import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wiring"
sys.path.insert(0, str(ROOT / "benches"))

import wiring  # noqa: E402


def run(netlist, cell="dacq_channel"):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_NETLIST", None)
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "wiring.py"), cell],
                          capture_output=True, text=True, env=environment)


def test_sums_only_the_named_cell():
    with open(CASES / "extracted.spice") as netlist:
        count, total = wiring.wiring(netlist, "dacq_channel")
    assert count == 3
    assert total == pytest.approx(20.0)


def test_other_cell_counts_alone():
    with open(CASES / "extracted.spice") as netlist:
        assert wiring.wiring(netlist, "dacq_bias") == (1, pytest.approx(100.0))


def test_prints_the_figure():
    done = run(CASES / "extracted.spice")
    assert done.returncode == 0
    assert "wiring_fF = 20.00" in done.stdout


@pytest.mark.parametrize("case, message", [
    ("garbled.spice", "not a number"),
    ("schematic.spice", "no wiring capacitors"),
    ("missing.spice", "No such file"),
])
def test_bad_netlists_fail(case, message):
    done = run(CASES / case)
    assert done.returncode == 1
    assert message in done.stderr


def test_missing_cell_fails():
    done = run(CASES / "extracted.spice", cell="dacq_top")
    assert done.returncode == 1
    assert "no subcircuit dacq_top" in done.stderr


def test_no_netlist_fails():
    done = run(None)
    assert done.returncode == 1
    assert "SIGNOFF_NETLIST" in done.stderr
