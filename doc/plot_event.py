#!/usr/bin/env python3
import argparse
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

SIGNALS = ("v(cath)", "v(xdut.qn)", "v(xdut.rch_b)", "v(dout)")
LABELS = ("CATH (V)", "QN (V)", "RCH_B (V)", "DOUT (V)")
WINDOW = (298e-9, 318e-9)  # s, the first photon is at 300 ns


# RERUN
# The channel bench keeps no waveform, so its run folder is simulated again with
# one wrdata line after the transient.
def rerun(folder):
    deck = (folder / "run.sp").read_text()
    marker = "tran 0.2n 360n"
    if deck.count(marker) != 1:
        raise SystemExit(f"{folder}: no single '{marker}' line, not a channel bench run")
    deck = deck.replace(marker, f"{marker}\nwrdata event.txt {' '.join(SIGNALS)}", 1)
    (folder / "event.sp").write_text(deck)
    spiceinit = folder.parents[2] / "spice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SystemExit(f"{spiceinit} is missing")
    shutil.copy(spiceinit, folder / ".spiceinit")
    subprocess.run(["ngspice", "-b", "event.sp"], cwd=folder, check=True, capture_output=True, timeout=1800)
    return read(folder / "event.txt")


def read(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(SIGNALS) or len(data) < 100:
        raise SystemExit(f"{path}: expected {2 * len(SIGNALS)} columns and a waveform, got {data.shape}")
    return data[:, 0], data[:, 1::2]


# PLOT
def plot(runs, output):
    figure, axes = plt.subplots(len(SIGNALS), 1, sharex=True, figsize=(6.4, 6.0))
    for corner, (time, values) in runs.items():
        inside = (time >= WINDOW[0]) & (time <= WINDOW[1])
        for axis, column in zip(axes, values.T):
            axis.plot(time[inside] * 1e9, column[inside], label=corner, linewidth=1.0)
    for axis, label in zip(axes, LABELS):
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=8, loc="lower right")
    axes[-1].set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", nargs="+", type=Path, help="channel bench run folders, one a corner")
    parser.add_argument("--output", type=Path, required=True)
    arguments = parser.parse_args(argv)
    runs = {folder.name: rerun(folder) for folder in arguments.folders}
    plot(runs, arguments.output)


if __name__ == "__main__":
    sys.exit(main())
