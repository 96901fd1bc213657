"""Plots for the datasheet, from the logs and run folders of finished runs.

    python3 -m nilpace.plots tuning RUN_LOG OUT.png
    python3 -m nilpace.plots lock LOOP_FOLDER OUT.png
"""

import sys
from pathlib import Path

import numpy as np

from .bench_log import read_figures
from .simulate import ring_view
from .waveform import MeasurementError


def ring_source(folder):
    """Whether the run beside its cell netlist held the extracted ring or its schematic."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise MeasurementError(f"{cells} is missing, so the plot cannot say which ring it shows")
    return "extracted ring" if ring_view(cells.read_text(errors="replace")) == "extracted" else "schematic"


def tuning(log_path, out_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figures = read_figures(Path(log_path).read_text(errors="replace"))
    corner = Path(log_path).parent.name
    fig, ax = plt.subplots(figsize=(5, 3.6), dpi=100)
    for band in range(32):
        currents = [figures[f"i_b{band:02d}_c{k}_ma"] for k in range(2)]
        values = [figures[f"f_b{band:02d}_c{k}_ghz"] for k in range(2)]
        ax.plot(currents, values, color="tab:blue", linewidth=0.8, marker=".", markersize=3)
    for level in (2.8, 3.2):
        ax.axhline(level, color="tab:red", linewidth=0.6, linestyle="--")
    ax.set_xlabel("tail current per stage (mA), least and greatest DAC code")
    ax.set_ylabel("ring frequency (GHz)")
    ax.set_title(f"Ring tuning curves, 32 bands, {ring_source(Path(log_path).parent)}, {corner}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out_path)


def read_offsets(path):
    """(reference time, offset in ps) columns of an offsets file the loop bench wrote."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such offsets file")
    rows = [line.split(",") for line in path.read_text().splitlines()[1:] if line and not line.startswith("#")]
    try:
        return np.array([float(r[1]) for r in rows]), np.array([float(r[2]) for r in rows])
    except (IndexError, ValueError):
        raise MeasurementError(f"{path}: unreadable offsets") from None


def lock(folder, out_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (settle, ten) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    time, offsets = read_offsets(Path(folder) / "settling_offsets.csv")
    settle.plot(time * 1e9, offsets, marker=".", linewidth=0.8)
    settle.set_title("Settling run, 1 ns step", fontsize=9)
    time, offsets = read_offsets(Path(folder) / "ten_cycle_offsets.csv")
    ten.plot(time * 1e9, offsets, marker=".", linewidth=0.8)
    ten.set_title("Ten cycles on transistors, 200 ps step", fontsize=9)
    for ax in (settle, ten):
        ax.axhline(50, color="tab:red", linewidth=0.6, linestyle="--")
        ax.axhline(-50, color="tab:red", linewidth=0.6, linestyle="--")
        ax.set_xlabel("time (ns)")
    settle.set_ylabel("fb minus ref edge (ps)")
    fig.tight_layout()
    fig.savefig(out_path)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3 or argv[0] not in ("tuning", "lock"):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        (tuning if argv[0] == "tuning" else lock)(argv[1], argv[2])
    except (MeasurementError, KeyError, OSError) as error:
        print(f"plot failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
