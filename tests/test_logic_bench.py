import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from logic import OPEN, LogicError  # noqa: E402


# KSEL
def test_ksel_reaches_the_decision_two_boundaries_later():
    used = logic.ksel_per_bit([(0, 2), (5, OPEN), (9, 1)], 14)
    assert used.tolist() == [0, 0, 2, 2, 2, 2, 2, 0, 0, 0, 0, 1, 1, 1]


def test_schedule_visits_every_value():
    changes = logic.ksel_schedule(np.random.default_rng(3), 400)
    assert {value for _, value in changes} == {0, 1, 2, 3, OPEN}
    assert [bit for bit, _ in changes] == sorted(bit for bit, _ in changes)


# OUTCOMES NEAR A BOUNDARY
def test_one_near_edge_counts_in_either_bit():
    edges = [[99.7], [], [], []]
    ksel = np.full(8, 3)
    assert logic.outcomes(edges, {0: -0.3}, 5, ksel) == [(1, 1, 0, 0), (0, 0, 1, 1)]


def test_near_edges_on_two_channels_give_four_outcomes():
    edges = [[100.0], [], [100.4], [61.0]]
    ksel = np.full(8, 2)
    found = logic.outcomes(edges, {0: 0.0, 2: 0.4}, 5, ksel)
    assert sorted(found) == sorted([(0b0101, 1, 0, 0), (0b0001, 0, 0b0100, 0),
                                    (0b0100, 0, 0b0001, 0), (0, 0, 0b0101, 1)])


def test_groups_pair_the_bits_around_a_near_boundary():
    edges = [[45.0, 99.5], [46.0], [], []]
    ksel = np.full(8, 2)
    groups = logic.expected_groups(edges, {5: {0: -0.5}}, ksel, 8)
    assert [(first, size) for first, size, _ in groups] == [(2, 1), (3, 1), (4, 2), (6, 1), (7, 1)]
    assert groups[0][2] == [(0b0011, 1, 0, 0)]
    assert groups[2][2] == [(0b0001, 0, 0, 0), (0, 0, 0b0001, 0)]


def test_stimulus_is_fixed_and_covered(tmp_path):
    first, found = logic.write_bench_files(tmp_path / "one")
    second, _ = logic.write_bench_files(tmp_path / "two")
    assert first == second
    assert (tmp_path / "one" / "stimulus.txt").read_text() == (tmp_path / "two" / "stimulus.txt").read_text()
    assert all(found[name] >= least for name, least in logic.COVERAGE.items())


def test_short_stimulus_misses_its_coverage(tmp_path):
    with pytest.raises(LogicError):
        logic.write_bench_files(tmp_path, bits=200)


# FIGURES
def test_figures_are_read_once_each():
    text = "checks = 12\nfailures = 0\nx.sv:9: $finish called at 5 (1ps)\n"
    assert logic.read_figures(text, ["checks", "failures"]) == {"checks": 12, "failures": 0}


@pytest.mark.parametrize("text", [
    "checks = 12\nx.sv:9: $finish called at 5 (1ps)\n",
    "checks = 12\nfailures = 0\n",
    "checks = 12\nfailures = 0\nfailures = 0\nx.sv:9: $finish called at 5 (1ps)\n",
    "checks = 12\nfailures = many\nx.sv:9: $finish called at 5 (1ps)\n",
])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(LogicError):
        logic.read_figures(text, ["checks", "failures"])


# BENCHES
def needs_icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")


def patched_rtl(tmp_path, patch=None, old=None, new=None):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "dacq_decision.sv", copy / "rtl")
    if patch:
        subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    if old:
        text = (copy / "rtl" / "dacq_decision.sv").read_text()
        assert old in text
        (copy / "rtl" / "dacq_decision.sv").write_text(text.replace(old, new))
    return copy / "rtl" / "dacq_decision.sv"


def test_bench_passes_on_the_logic(tmp_path):
    needs_icarus()
    figures = logic.run_bench(tmp_path, ROOT / "rtl" / "dacq_decision.sv")
    assert figures["failures"] == 0
    assert figures["checks"] >= 1000


def test_bench_catches_the_ksel_decode_fault(tmp_path):
    needs_icarus()
    rtl = patched_rtl(tmp_path, patch=ROOT / "tests" / "faults" / "ksel_decode.patch")
    assert logic.run_bench(tmp_path, rtl)["failures"] > 100


def test_bench_catches_a_short_ksel_synchroniser(tmp_path):
    needs_icarus()
    rtl = patched_rtl(tmp_path, old="3'd4 - {1'b0, ksel_used}", new="3'd4 - {1'b0, ksel_sync}")
    assert logic.run_bench(tmp_path, rtl)["failures"] > 0


def test_reset_test_passes_on_the_logic(tmp_path):
    needs_icarus()
    assert logic.run_reset(tmp_path, ROOT / "rtl" / "dacq_decision.sv") == {"unknown_outputs": 0}


def test_reset_test_catches_a_flop_without_reset(tmp_path):
    needs_icarus()
    rtl = patched_rtl(tmp_path, old="toggle <= 1'b0;", new="toggle <= toggle;")
    assert logic.run_reset(tmp_path, rtl)["unknown_outputs"] >= logic.RESET_SAMPLES


def test_missing_simulator_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "reset", "--out", str(tmp_path)],
                            capture_output=True, text=True, env=environment, timeout=60)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_missing_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "bench"],
                            capture_output=True, text=True, env=environment, timeout=60)
    assert result.returncode != 0


def test_garbled_expectations_stop_the_bench(tmp_path):
    needs_icarus()
    logic.write_bench_files(tmp_path)
    expected = tmp_path / "expected.txt"
    expected.write_text(expected.read_text()[:200] + "7 2\n")
    with pytest.raises(LogicError):
        logic.simulate(tmp_path, "logic_bench", [ROOT / "benches" / "logic_bench.sv", ROOT / "rtl" / "dacq_decision.sv"],
                       ["+stimulus=stimulus.txt", "+expected=expected.txt"])
