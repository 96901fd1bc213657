import pytest

from nilpace.ring_points import RingPoint, drift_scaled, preset_code
from nilpace.waveform import MeasurementError

CODES = [96, 128, 160]


def test_preset_code_on_a_line():
    frequencies = [3.0e9 + 3e6 * (c - 96) for c in CODES]
    code, slope = preset_code(3.1e9, CODES, frequencies)
    assert code == pytest.approx(96 + 100 / 3)
    assert slope == pytest.approx(3e6)


def test_preset_code_takes_the_segment_of_the_target():
    frequencies = [3.0e9, 3.1e9, 3.3e9]
    assert preset_code(3.2e9, CODES, frequencies) == pytest.approx((144, 6.25e6))
    assert preset_code(3.05e9, CODES, frequencies) == pytest.approx((112, 3.125e6))


def test_preset_code_extends_the_nearer_segment():
    frequencies = [3.0e9, 3.1e9, 3.3e9]
    assert preset_code(2.95e9, CODES, frequencies)[0] == pytest.approx(80)
    assert preset_code(3.4e9, CODES, frequencies)[0] == pytest.approx(176)


@pytest.mark.parametrize("codes, frequencies", [
    ([96, 160], [3.1e9, 3.0e9]),
    ([160, 96], [3.0e9, 3.1e9]),
    ([96], [3.0e9]),
    ([96, 128, 160], [3.0e9, 3.1e9]),
])
def test_preset_code_refuses_bad_points(codes, frequencies):
    with pytest.raises(MeasurementError):
        preset_code(3.05e9, codes, frequencies)


def _point(code, frequency):
    return RingPoint(13, code, frequency, (2e-3,) * 3, (0.6,) * 3, 0.09, 2e-9, f"ring_b13_c{code:03d}")


def test_drift_scales_frequency_only():
    points = [_point(96, 3.1e9), _point(160, 3.3e9)]
    early, settled = _point(130, 3.2e9), _point(130, 3.168e9)
    scaled = drift_scaled(points, early, settled)
    assert [p.frequency_hz for p in scaled] == pytest.approx([3.069e9, 3.267e9])
    assert scaled[0].tail_current_a == points[0].tail_current_a
    assert points[0].frequency_hz == 3.1e9


def test_drift_scaled_refuses_a_dead_reading():
    with pytest.raises(MeasurementError):
        drift_scaled([_point(96, 3.1e9)], _point(130, 0.0), _point(130, 3.1e9))


def test_preset_search_logs_in_serial_order_and_gives_each_run_its_folder(tmp_path, monkeypatch):
    import threading
    from pathlib import Path

    from nilpace import ring_points
    from nilpace.pool import Pool
    from nilpace.simulate import Corner

    # mid-code frequency falls with the band, 0.2% a code; band 13 sits just above 3.2 GHz
    def frequency(band, code):
        return 5.4e9 / (1 + 0.05286 * band) * (1 + 0.002 * (code - 128))

    # band 0 and code 96 end only after their partners, band 31 and code 160
    partners = {(0, 128): (31, 128), (13, 96): (13, 160)}
    ended = {key: threading.Event() for key in partners.values()}
    folders = []

    def measure(corner, band, code, expected_hz, afters, periods=None):
        folders.append(corner.folder)
        if (band, code) in partners:
            assert ended[partners[band, code]].wait(10)
        points = [RingPoint(band, code, frequency(band, code) * (1 - 0.001 * k), (2e-3,) * 3, (0.6,) * 3, 0.09,
                            after, ring_points.point_name(band, code), 0.9, corner.folder)
                  for k, after in enumerate(afters)]
        if (band, code) in ended:
            ended[band, code].set()
        return points

    monkeypatch.setattr(ring_points, "measure", measure)
    lines = []
    corner = Corner(Path("header"), Path("cells"), tmp_path, 1.5, 1.2, 32)
    with Pool(tmp_path, workers=4) as pool:
        band, word, in_band, slope, settled, drift, mid_code = ring_points.choose_preset(corner, lines.append, pool)

    read = [tuple(int(x) for x in line.split(":")[0].split()[2::2]) for line in lines]
    assert read[:2] == [(0, 128), (31, 128)]
    assert read.index((13, 96)) == read.index((13, 160)) - 1
    assert band == 13 and settled.code == 128
    assert settled.folder.name == "ring_b13_c128_settled"
    assert len(set(folders)) == len(folders)
    assert drift == pytest.approx(-0.001)
