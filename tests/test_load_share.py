import pytest

from nilpace.noise_runs import LOAD_CURRENTS, load_share
from nilpace.waveform import MeasurementError


def _log(pmos, rppd):
    return (f"Circuit: replica\n{LOAD_CURRENTS['pmos']} = {pmos}\n"
            f"{LOAD_CURRENTS['rppd']} = {rppd}\nNo. of Data Rows : 36\n")


def test_share_of_the_pmos_in_the_load_current():
    share, pmos, rppd = load_share(_log("8.133402e-04", "-1.16495e-03"))
    assert share == pytest.approx(0.8133402 / (0.8133402 + 1.16495), rel=1e-9)
    assert (pmos, rppd) == pytest.approx((8.133402e-4, 1.16495e-3))


def test_pmos_and_rppd_are_not_swapped():
    share, _, _ = load_share(_log("2e-04", "-6e-04"))
    assert share == pytest.approx(0.25)
    share, _, _ = load_share(_log("6e-04", "-2e-04"))
    assert share == pytest.approx(0.75)


@pytest.mark.parametrize("text", [
    "Circuit: replica\n",
    _log("8e-04", "-1e-03").replace(LOAD_CURRENTS["rppd"], "@n.xreplica.xr9.nr1[ibody]"),
    _log("8e-04", "nan(ind)"),
    _log("0", "0"),
    _log("8e-04", "-1e-03") + f"{LOAD_CURRENTS['pmos']} = 9e-04\n",
])
def test_missing_garbled_or_repeated_currents_fail(text):
    with pytest.raises(MeasurementError):
        load_share(text)
