"""Figures that a deck printed as 'name = number' lines."""

import math
import os
import re
import sys
from pathlib import Path

from .waveform import MeasurementError

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        figures[match.group(1)] = value
    return figures


def run_log():
    """The deck's log in the run folder that signoff names."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such log")
    return path.read_text(errors="replace")


def need(figures, name):
    if name not in figures:
        raise MeasurementError(f"the deck printed no {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    return value


def post(reduce, what):
    """Run a reduction on the deck's log and print its figures; 1 on failure."""
    try:
        result = reduce(read_figures(run_log()))
    except MeasurementError as error:
        print(f"{what} failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0
