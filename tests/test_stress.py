import pytest

from nilpace.stress import control_lines, lv_devices, worst
from nilpace.waveform import MeasurementError

NETLIST = """
* two levels
.subckt stage in out vdd vss
XM1 out in vss vss sg13_lv_nmos w=1u
+ l=0.13u
XM2 out in vdd vdd sg13_lv_pmos w=2u l=0.13u ; load
XM3 out in mid vss sg13_hv_nmos w=1u l=0.45u
.ends stage
.subckt chain a y vdd vss
x1 a m vdd vss stage
x2 m y vdd vss stage
.ends
"""


def test_flattened_names():
    devices = lv_devices(NETLIST, "xtop in out vdda 0 chain\n")
    names = [path for path, _ in devices]
    assert names == ["xtop.x1.xm1", "xtop.x1.xm2", "xtop.x2.xm1", "xtop.x2.xm2"]
    assert devices[0][1] == ("xtop.m", "in", "0", "0")
    assert devices[3][1] == ("out", "xtop.m", "vdda", "vdda")


def test_pairs_and_worst():
    devices = lv_devices(NETLIST, "xtop in out vdda 0 chain\n")
    pairs, lines = control_lines(devices)
    assert all(a != b for a, b in pairs)
    assert len(lines) == 2 * len(pairs)
    log = "\n".join(f"stress_{k} = {0.1 * (k + 1)}" for k in range(len(pairs)))
    volts, pair = worst(pairs, log)
    assert volts == pytest.approx(0.1 * len(pairs))
    log = "\n".join(f"stress_{k} = {0.1 * (len(pairs) - k)}" for k in range(len(pairs)))
    volts, pair = worst(pairs, log)
    assert pair == pairs[0]


def test_missing_value_fails():
    devices = lv_devices(NETLIST, "xtop in out vdda 0 chain\n")
    pairs, _ = control_lines(devices)
    with pytest.raises(MeasurementError, match="printed no stress"):
        worst(pairs, "stress_0 = 1.0\n")


@pytest.mark.parametrize("text", [".subckt a x\nXM1 x x x sg13_lv_nmos\n.ends\n",
                                  ".subckt a x\n", ".ends\n"])
def test_garbled_netlists(text):
    with pytest.raises(MeasurementError):
        lv_devices(text, "x1 n a\n")
