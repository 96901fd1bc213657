import numpy as np
import pytest

from nilpace.simulate import Corner, ngspice
from nilpace.transistor_run import end_after_held
from nilpace.waveform import MeasurementError, read_wrdata


def deck(corner, held_at_s, stop_s, after_s):
    lines = ["run end test",
             f"vheld held 0 pulse(0 {corner.vdd_logic} {held_at_s:.4e} 30p 30p 1 2)",
             "rheld held 0 1k",
             ".control",
             "set num_threads=1",
             "save v(held)",
             *end_after_held(corner, stop_s, after_s),
             "wrdata end.txt v(held)",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture
def corner(tmp_path):
    return Corner(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.5, 1.2, 32)


def last_time(corner):
    time, _ = read_wrdata(corner.folder / "end.txt", ["held"])["held"]
    return time[-1]


def test_run_ends_after_the_held_edge(corner):
    ngspice(corner, "end", deck(corner, 3e-9, 40e-9, 10e-9))
    assert last_time(corner) == pytest.approx(13e-9, abs=0.1e-9)


def test_later_edge_ends_later(corner):
    ngspice(corner, "end", deck(corner, 8e-9, 40e-9, 10e-9))
    assert last_time(corner) == pytest.approx(18e-9, abs=0.1e-9)


def test_run_without_the_edge_ends_at_its_stop(corner):
    ngspice(corner, "end", deck(corner, 60e-9, 20e-9, 10e-9))
    assert last_time(corner) == pytest.approx(20e-9, abs=0.1e-9)


def test_failed_run_still_fails(corner):
    broken = deck(corner, 3e-9, 40e-9, 10e-9).replace("rheld held 0 1k", "rheld held 0 nosuchmodel")
    with pytest.raises(MeasurementError):
        ngspice(corner, "end", broken)
