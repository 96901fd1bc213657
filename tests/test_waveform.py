import numpy as np
import pytest

from nilpace.waveform import MeasurementError, crossings, read_wrdata


def test_crossings_of_a_sine_give_its_period():
    time = np.linspace(0, 10e-9, 20001)
    value = 0.6 + 0.6 * np.sin(2 * np.pi * 1e9 * time)
    rising = crossings(time, value, 0.6, rising=True)
    falling = crossings(time, value, 0.6, rising=False)
    assert np.allclose(np.diff(rising), 1e-9, rtol=1e-6)
    # the sample at t = 0 sits on the level, so the first rising edge found is at 1 ns
    assert rising[0] == pytest.approx(1e-9, abs=1e-15)
    assert falling[0] == pytest.approx(0.5e-9, abs=1e-15)


def test_read_wrdata_pairs_columns(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0 5\n1e-9 2 1e-9 6\n")
    data = read_wrdata(path, ["a", "b"])
    assert list(data["b"][1]) == [5, 6]
    assert list(data["a"][1]) == [1, 2]


@pytest.mark.parametrize("text", ["", "0 1 0\n1 2 1\n", "0 x 0 1\n1 2 1 2\n", "0 nan 0 1\n1 1 1 1\n"])
def test_read_wrdata_refuses_bad_files(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["a", "b"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such"):
        read_wrdata(tmp_path / "none.txt", ["a"])


def test_rise_times_of_a_ramp_clock():
    from nilpace.waveform import rise_times
    time = np.arange(0, 40e-9, 1e-12)
    period, rise = 10e-9, 100e-12
    phase = time % period
    value = np.clip(phase / rise, 0, 1) * (phase < period / 2) + \
        np.clip(1 - (phase - period / 2) / rise, 0, 1) * (phase >= period / 2)
    times = rise_times(time, 1.2 * value, 0.12, 1.08)
    assert times.size == 4
    assert np.allclose(times, 80e-12, atol=2e-12)
    with pytest.raises(MeasurementError):
        rise_times(time, 1.2 * value, 1.08, 0.12)
    with pytest.raises(MeasurementError):
        rise_times(time, 0.5 * value, 0.12, 1.08)
