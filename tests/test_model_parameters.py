import json

import pytest

from loopmodel.parameters import ParameterError, Parameters, check_ratio, nominal


def test_json_round_trip():
    parameters = nominal(sigma_t_s=2e-12, bbpd_offset_s=-5e-12)
    again = Parameters.from_json(parameters.to_json())
    assert again == parameters
    assert again.band_hz[13] == pytest.approx(3.2e9)


def test_file_round_trip(tmp_path):
    path = tmp_path / "model_test.json"
    nominal().save(path)
    assert Parameters.load(path) == nominal()
    with pytest.raises(ParameterError, match="no such parameter file"):
        Parameters.load(tmp_path / "absent.json")


def test_missing_key_is_named():
    data = json.loads(nominal().to_json())
    del data["dac_tau_s"]
    with pytest.raises(ParameterError, match="lack dac_tau_s"):
        Parameters.from_json(json.dumps(data))


def test_unknown_key_is_named():
    data = json.loads(nominal().to_json())
    data["dac_tau"] = 1e-9
    with pytest.raises(ParameterError, match="unknown parameters dac_tau"):
        Parameters.from_json(json.dumps(data))


def test_garbled_json():
    with pytest.raises(ParameterError, match="not JSON"):
        Parameters.from_json('{"reference_hz": 1e8,')
    with pytest.raises(ParameterError, match="JSON object"):
        Parameters.from_json("[1, 2]")


def test_31_bands_refused():
    with pytest.raises(ParameterError, match="band_hz holds 31 values, need 32"):
        nominal(band_hz=[3e9] * 31)
    with pytest.raises(ParameterError, match="gamma holds 33 values"):
        nominal(gamma=[0.9] * 33)


def test_negative_time_constant_refused():
    with pytest.raises(ParameterError, match="dac_tau_s is a time and must not be negative"):
        nominal(dac_tau_s=-1e-9)
    with pytest.raises(ParameterError, match="pfd_reset_s"):
        nominal(pfd_reset_s=-1e-12)


def test_other_bad_values():
    with pytest.raises(ParameterError, match="fb_duty"):
        nominal(fb_duty=1.2)
    with pytest.raises(ParameterError, match="not a finite number"):
        nominal(gamma=[0.9] * 31 + ["0.9"])
    with pytest.raises(ParameterError, match="alpha_gamma_up must be positive"):
        nominal(alpha_gamma_up=0.0)
    with pytest.raises(ParameterError, match="alpha_default_code"):
        nominal(alpha_default_code=8)


@pytest.mark.parametrize("ratio", [28, 30, 32])
def test_ratios_taken(ratio):
    assert check_ratio(ratio) == ratio


@pytest.mark.parametrize("ratio", [29, 0, 2, 31, "32"])
def test_ratio_refused(ratio):
    with pytest.raises(ParameterError, match="not one of 28, 30, 32"):
        check_ratio(ratio)


def test_ring_law():
    parameters = nominal()
    assert parameters.ring_hz(13, 128) == pytest.approx(3.2e9)
    # one code at 3.2 GHz is about 3.2 MHz
    assert parameters.ring_hz(13, 129) - parameters.ring_hz(13, 128) == pytest.approx(3.23e6, rel=0.01)
    assert parameters.ring_hz(12, 128) > parameters.ring_hz(13, 128)


@pytest.mark.parametrize("name", ["startup_time_s", "startup_share"])
def test_case_file_without_start_up_table_fails(name):
    data = json.loads(nominal().to_json())
    del data[name]
    with pytest.raises(ParameterError, match="lack the start-up table"):
        Parameters.from_json(json.dumps(data))
    data[name] = None
    with pytest.raises(ParameterError, match="lack the start-up table"):
        Parameters.from_json(json.dumps(data))


def test_start_up_table_round_trip():
    parameters = nominal(startup_time_s=[0.0, 2e-8, 3e-6], startup_share=[0.001, 0.3, 1.0])
    again = Parameters.from_json(parameters.to_json())
    assert again.startup_share == [0.001, 0.3, 1.0] and again == parameters
