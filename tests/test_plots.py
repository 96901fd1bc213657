import numpy as np
import pytest

from nilpace.plots import read_offsets
from nilpace.waveform import MeasurementError


def test_offsets_file_read(tmp_path):
    path = tmp_path / "offsets.csv"
    path.write_text("cycle,reference_s,offset_ps\n0,4.5e-08,12.5\n1,5.5e-08,-3.0\n# slip_ps,1.0\n")
    time, offsets = read_offsets(path)
    assert np.allclose(time, [45e-9, 55e-9])
    assert np.allclose(offsets, [12.5, -3.0])


def test_offsets_file_missing_or_garbled(tmp_path):
    with pytest.raises(MeasurementError):
        read_offsets(tmp_path / "none.csv")
    path = tmp_path / "offsets.csv"
    path.write_text("cycle,reference_s,offset_ps\n0,soon\n")
    with pytest.raises(MeasurementError):
        read_offsets(path)


def test_ring_source(tmp_path):
    from nilpace.plots import ring_source
    from nilpace.waveform import MeasurementError
    with pytest.raises(MeasurementError, match="cells.spice"):
        ring_source(tmp_path)
    (tmp_path / "cells.spice").write_text(".subckt ring a b\nX1 a b rppd\n.ends ring\n")
    assert ring_source(tmp_path) == "schematic"
    (tmp_path / "cells.spice").write_text("* ring, extracted by the project\n.subckt ring a b\n.ends ring\n")
    assert ring_source(tmp_path) == "extracted ring"
    (tmp_path / "cells.spice").write_text("* bias\n.subckt ring a b\n* not a ring, extracted by hand\n.ends ring\n")
    assert ring_source(tmp_path) == "schematic"
