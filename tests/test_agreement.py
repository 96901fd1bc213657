import numpy as np
import pytest

from loopmodel.loop import step_offsets
from nilpace import agreement
from nilpace.oscillator_fit import PowerLaw
from nilpace.waveform import MeasurementError

RING = open("circuits/ring.spice").read()
BAND = 13


def parameters(up=0.116, dn=0.118, delay=565e-12):
    # mid-code frequencies on a smooth law through the four bands the loop bench reads
    mid_code = {0: 5.33e9, 13: 3.216e9, 14: 3.113e9, 31: 1.996e9}
    law = PowerLaw(3.2148e9, 2.072e-3, 0.866, 0.0)
    held = {96: 2.019e-3, 113: 2.058e-3, 128: 2.097e-3, 160: 2.174e-3}
    return agreement.loop_parameters("tt", RING, mid_code, BAND, law, held, (up, dn), delay)


def test_parameters_follow_the_measurements():
    p = parameters()
    assert p.alpha_gamma_up == pytest.approx(1.116 ** 0.866 - 1)
    assert p.alpha_gamma_dn == pytest.approx(1 - 0.882 ** 0.866)
    assert p.dac_lsb_a == pytest.approx(2.41e-6, rel=0.03)
    assert p.band_hz[BAND] == pytest.approx(3.216e9, rel=0.005)
    assert p.divider_delay_s == 565e-12


def test_model_against_itself_agrees_and_an_offset_shows():
    p = parameters()
    before = 3
    model = step_offsets(p, 32, 200e-12, 0.5e-12, 7, start_offset_s=1e-12, before=before, band=BAND)
    transistor = np.concatenate([[1e-12, 0.0, -1e-12], model])
    _, share = agreement.compare(p, 32, BAND, 200e-12, 0.5e-12, transistor, before)
    assert share == pytest.approx(0.0, abs=0.5)

    # 20 ps off in one cycle is 10% of the step
    transistor[before + 4] += 20e-12
    _, share = agreement.compare(p, 32, BAND, 200e-12, 0.5e-12, transistor, before)
    assert share == pytest.approx(10.0, abs=0.5)


def test_a_stronger_pump_pulls_the_model_in_faster():
    slow, fast = parameters(up=0.08, dn=0.08), parameters(up=0.16, dn=0.16)
    a = step_offsets(slow, 32, 200e-12, 0.0, 7, band=BAND)
    b = step_offsets(fast, 32, 200e-12, 0.0, 7, band=BAND)
    assert a[-1] > b[-1] > 0


def test_garbled_or_short_offsets_fail():
    p = parameters()
    with pytest.raises(MeasurementError):
        agreement.compare(p, 32, BAND, 200e-12, 0.0, [1e-12, 2e-12, 3e-12], 3)
    with pytest.raises(MeasurementError):
        agreement.compare(p, 32, BAND, 200e-12, 0.0, [0, 0, 0, np.nan, 1e-10, 1e-10, 1e-10, 1e-10, 1e-10, 1e-10], 3)


def test_missing_band_or_pump_fails():
    law = PowerLaw(3.2148e9, 2.072e-3, 0.866, 0.0)
    held = {96: 2.019e-3, 160: 2.174e-3}
    with pytest.raises(MeasurementError):
        agreement.loop_parameters("tt", RING, {0: 5.3e9, 14: 3.1e9, 31: 2e9, 20: 2.7e9}, BAND, law, held,
                                  (0.1, 0.1), 5e-10)
    with pytest.raises(MeasurementError):
        agreement.loop_parameters("tt", RING, {0: 5.33e9, 13: 3.216e9, 14: 3.113e9, 31: 1.996e9}, BAND, law,
                                  held, (0.1, -0.1), 5e-10)
