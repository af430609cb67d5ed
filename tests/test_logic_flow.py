import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic_flow"
sys.path.insert(0, str(ROOT / "flow"))

import logic_flow  # noqa: E402
from logic_flow import FlowError  # noqa: E402


def logs():
    return {corner: (CASES / f"timing_{corner}.log").read_text() for corner in ("slow", "fast")}


# TIMING
def test_one_corner_reads_setup_hold_and_antennas():
    assert logic_flow.read_timing(logs()["fast"], "fast") == (1.25, -0.031, 2)


def test_worst_over_corners_in_both_orders():
    assert logic_flow.worst_timing(logs()) == (0.5419, -0.031, 2)
    swapped = {"slow": logs()["fast"].replace("corner fast", "corner slow"),
               "fast": logs()["slow"].replace("corner slow", "corner fast")}
    assert logic_flow.worst_timing(swapped) == (0.5419, -0.031, 2)


def test_setup_and_hold_are_not_swapped():
    text = "corner slow\nworst slack min 2.0\nworst slack max -3.5\nantenna violations 0\n"
    assert logic_flow.read_timing(text, "slow")[:2] == (-3.5, 2.0)


def test_log_of_the_wrong_corner_fails():
    with pytest.raises(FlowError):
        logic_flow.worst_timing({"slow": logs()["fast"], "fast": logs()["slow"]})


@pytest.mark.parametrize("text", [
    "worst slack max 0.5\nantenna violations 0\n",
    "worst slack max 0.5\nworst slack min 0.1\n",
    "worst slack max 0.5\nworst slack min nan\nantenna violations 0\n",
    "worst slack max 0.5\nworst slack min 0.1\nworst slack min 0.2\nantenna violations 0\n",
    "worst slack max INF ns\nworst slack min 0.1\nantenna violations 0\n",
    "worst slack max 0.5\nworst slack min 0.1\nantenna violations -1\n",
    "",
])
def test_garbled_timing_fails(text):
    with pytest.raises(FlowError):
        logic_flow.read_timing("corner slow\n" + text, "slow")


def test_missing_corner_fails():
    with pytest.raises(FlowError):
        logic_flow.worst_timing({"slow": logs()["slow"]})


# DERATE
def test_derate_of_the_project_sdc():
    assert logic_flow.read_derate((ROOT / "flow" / "dacq_decision.sdc").read_text()) == 5.0


def test_derate_takes_the_smallest_margin():
    text = ("set_timing_derate -early 0.95\nset_timing_derate -late 1.10\n"
            "set_timing_derate -late -net_delay 1.03\n")
    assert logic_flow.read_derate(text) == pytest.approx(3.0)
    text = "set_timing_derate -early 0.98\nset_timing_derate -late 1.05\n"
    assert logic_flow.read_derate(text) == pytest.approx(2.0)


@pytest.mark.parametrize("text", [
    "set_timing_derate -late 1.05\n",
    "set_timing_derate -early 0.95\nset_timing_derate -late -cell_delay 1.05\n",
    "set_timing_derate -early 0.95\nset_timing_derate -late -clock 1.05\n",
    "set_timing_derate -early 0.95\nset_timing_derate -late fast\n",
    "set_timing_derate -early 0.95\nset_timing_derate -late 1.05 -cell_check\n",
    "",
])
def test_missing_or_garbled_derate_fails(text):
    with pytest.raises(FlowError):
        logic_flow.read_derate(text)


# VIOLATIONS
def test_drc_counts_markers_less_chip_density():
    assert logic_flow.read_drc(CASES / "drc.lyrdb") == 3


def test_route_drc_count():
    assert logic_flow.read_route_drc(CASES / "route.json") == 3


def test_garbled_or_missing_reports_fail(tmp_path):
    with pytest.raises(FlowError):
        logic_flow.read_route_drc(write(tmp_path, "route.json", "{}"))
    with pytest.raises(FlowError):
        logic_flow.read_route_drc(write(tmp_path, "bad.json", '{"detailedroute__route__drc_errors": -2}'))
    with pytest.raises(OSError):
        logic_flow.read_route_drc(tmp_path / "absent.json")
    with pytest.raises(FlowError):
        logic_flow.read_drc(write(tmp_path, "cut.lyrdb", (CASES / "drc.lyrdb").read_text()[:900]))
    with pytest.raises(FlowError):
        logic_flow.read_drc(write(tmp_path, "empty.lyrdb", "<report-database></report-database>"))
    unknown = (CASES / "drc.lyrdb").read_text().replace("'M2.a'", "'M9.z'")
    with pytest.raises(FlowError):
        logic_flow.read_drc(write(tmp_path, "unknown.lyrdb", unknown))


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


# COMMAND
def test_flow_without_its_kit_fails(tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "FLOW_HOME": str(tmp_path / "nokit")}
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "logic_flow.py"), "--out", str(tmp_path)],
                            capture_output=True, text=True, env=environment, timeout=60)
    assert result.returncode != 0
    assert "slack" not in result.stdout


def test_flow_without_a_folder_fails(tmp_path):
    environment = {"PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "logic_flow.py")],
                            capture_output=True, text=True, env=environment, timeout=60)
    assert result.returncode != 0


def test_figures_print_under_the_row_names(tmp_path, monkeypatch, capsys):
    figures = {"setup_slack_ns": 0.00004, "hold_slack_ns": -0.25, "derate_pct": 5.0, "violations": 0}
    monkeypatch.setattr(logic_flow, "flow", lambda folder: figures)
    assert logic_flow.main(["--out", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 0.0000", "hold_slack_ns = -0.2500", "derate_pct = 5", "violations = 0"]


def test_failed_flow_prints_no_figures(tmp_path, monkeypatch, capsys):
    def broken(folder):
        raise FlowError("detailed routing stopped")
    monkeypatch.setattr(logic_flow, "flow", broken)
    assert logic_flow.main(["--out", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
