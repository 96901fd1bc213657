import numpy as np
import pytest

from nilpace.power import average, power_mw
from nilpace.waveform import MeasurementError


def test_known_supply_currents():
    time = np.linspace(0, 100e-9, 10001)
    # 10 mA from 1.5 V with a ripple, 2 mA from 1.2 V
    analog = -10e-3 - 2e-3 * np.sin(2 * np.pi * 100e6 * time)
    logic = np.full_like(time, -2e-3)
    result = power_mw({"vdda": (1.5, time, analog), "vddd": (1.2, time, logic)}, 0, 100e-9)
    assert result == pytest.approx(15.0 + 2.4, rel=1e-4)


def test_window_outside_run():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasurementError):
        average(time, time, 5e-9, 20e-9)


def test_supply_taking_power_is_an_error():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasurementError, match="takes in"):
        power_mw({"vdda": (1.5, time, np.full_like(time, 1e-3))}, 0, 10e-9)
