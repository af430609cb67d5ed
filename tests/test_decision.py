import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "decision"
RTL = ROOT / "rtl"


# HELPERS
def tool(name):
    path = shutil.which(name)
    assert path is not None, f"{name} is not installed"
    return path


def run_bench(tmp_path, top, sources):
    image = tmp_path / f"{top}.vvp"
    subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(image)] + [str(s) for s in sources],
        check=True, capture_output=True, text=True, timeout=120,
    )
    result = subprocess.run(
        [tool("vvp"), "-n", str(image)],
        check=True, capture_output=True, text=True, timeout=120,
    )
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\d+)", line.strip())
        if match:
            figures[match.group(1)] = int(match.group(2))
    return figures, result.stdout


# DECISION
def test_decision_bench(tmp_path):
    figures, log = run_bench(
        tmp_path, "decision_tb", [CASES / "decision_tb.sv", RTL / "dacq_decision.sv"]
    )
    assert figures.get("checks", 0) >= 124, log
    assert figures["unknown_outputs"] == 0, log
    assert figures["failures"] == 0, log


# COSIMULATION WRAPPER
def test_cosim_wrapper(tmp_path):
    figures, log = run_bench(
        tmp_path,
        "cosim_tb",
        [CASES / "cosim_tb.sv", RTL / "dacq_decision_cosim.sv", RTL / "dacq_decision.sv"],
    )
    assert figures.get("checks", 0) >= 6, log
    assert figures["failures"] == 0, log
