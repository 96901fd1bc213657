"""Plots for the datasheet, from the logs and waveforms of finished runs.

    python3 -m nilpace.plots tuning RUN_LOG OUT.png
    python3 -m nilpace.plots lock LOOP_FOLDER OUT.png
"""

import sys
from pathlib import Path

import numpy as np

from .bench_log import read_figures
from .phase import edge_offsets
from .waveform import MeasurementError, crossings, read_wrdata


def tuning(log_path, out_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figures = read_figures(Path(log_path).read_text(errors="replace"))
    currents = [figures[f"itail_c{k}_ma"] for k in range(3)]
    fig, ax = plt.subplots(figsize=(5, 3.6), dpi=100)
    for band in range(32):
        values = [figures[f"f_b{band:02d}_c{k}_ghz"] for k in range(3)]
        ax.plot(currents, values, color="tab:blue", linewidth=0.8, marker=".", markersize=3)
    for level in (2.8, 3.2):
        ax.axhline(level, color="tab:red", linewidth=0.6, linestyle="--")
    ax.set_xlabel("tail current per stage (mA): DAC code 0, 128, 255")
    ax.set_ylabel("ring frequency (GHz)")
    ax.set_title("Ring tuning curves, 32 bands, schematic, typical", fontsize=9)
    fig.tight_layout()
    fig.savefig(out_path)


def lock(folder, out_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = read_wrdata(Path(folder) / "loop.txt", ["ref", "fb", "ckp", "ckn", "ia", "id"])
    level = float(np.max(data["ref"][1])) / 2
    reference = crossings(*data["ref"], level)
    feedback = crossings(*data["fb"], level)
    reference = reference[(reference > feedback[0] + 5e-9) & (reference < data["ref"][0][-1] - 2e-9)]
    offsets = edge_offsets(reference, feedback)
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    ax.plot(reference * 1e9, offsets * 1e12, marker=".", linewidth=0.8)
    ax.axhline(50, color="tab:red", linewidth=0.6, linestyle="--")
    ax.axhline(-50, color="tab:red", linewidth=0.6, linestyle="--")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("fb minus ref edge (ps)")
    ax.set_title("Transistor lock run at typical, N = 32, 1 ns phase step", fontsize=9)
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
