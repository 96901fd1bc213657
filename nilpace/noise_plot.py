"""Phase noise by source at the output, from one corner's noise runs (doc/plots/phase_noise.png)."""

import argparse
import sys
from pathlib import Path

import numpy as np

from loopmodel import jitter
from loopmodel.jitter import Measurement
from loopmodel.parameters import Parameters

from . import noise_runs
from .simulate import environment
from .waveform import MeasurementError


def plot(result, out_path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    shown = (result.frequency_hz >= jitter.BAND_LOW_HZ) & (result.frequency_hz <= jitter.BAND_HIGH_HZ)
    f = result.frequency_hz[shown]
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=90)
    for source in jitter.SOURCES:
        axes.semilogx(f, result.dbc(source)[shown], lw=1.2,
                      label=f"{source}, {result.by_source_ps[source]:.2f} ps")
    axes.semilogx(f, result.dbc()[shown], "k", lw=2, label=f"total, {result.total_ps:.2f} ps rms, 10 kHz to 50 MHz")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.set_xlim(jitter.BAND_LOW_HZ, jitter.BAND_HIGH_HZ)
    top = np.max(result.dbc()[shown])
    axes.set_ylim(top - 90, top + 10)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(out_path, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("parameters", help="fitted loop parameters (Parameters JSON), for the loop transfer")
    parser.add_argument("--measurement", help="JSON that an earlier run wrote; without it the runs are made")
    parser.add_argument("--band", type=int)
    parser.add_argument("--code", type=int)
    for name in ("header", "netlist", "folder", "vdd", "vdd-logic", "ratio"):
        parser.add_argument(f"--{name}", dest=name.replace("-", "_"))
    parser.add_argument("--out", default="doc/plots/phase_noise.png")
    parser.add_argument("--run", default="", help="the run named under the title")
    arguments = parser.parse_args(argv)
    try:
        if arguments.measurement:
            measurement = Measurement.from_json(Path(arguments.measurement).read_text())
        else:
            if arguments.band is None or arguments.code is None:
                raise MeasurementError("--band and --code are needed to make the runs")
            corner = environment(arguments)
            measurement = noise_runs.measure(corner, arguments.band, arguments.code,
                                             log=lambda message: print(f"# {message}", flush=True))
            (corner.folder / "noise_measurement.json").write_text(measurement.to_json())
        parameters = Parameters.from_json(Path(arguments.parameters).read_text())
        result = jitter.loop_estimate(measurement, parameters)
    except (OSError, ValueError, MeasurementError) as error:
        print(f"noise plot: {error}", file=sys.stderr)
        return 1
    title = f"Phase noise by source at {jitter.OUTPUT_HZ / 1e9:.1f} GHz, estimate\n{arguments.run}"
    plot(result, arguments.out, title)
    for line in result.lines():
        print(f"# {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
