import pytest

from nilpace import powerdown
from nilpace.stress import control_lines, lv_devices
from nilpace.waveform import MeasurementError

NETLIST = """
.subckt cell a y vdd vss
XM1 y a vss vss sg13_lv_nmos w=1u l=0.13u
XM2 y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends cell
"""
DEVICES = lv_devices(NETLIST, "x1 in out vdda 0 cell\n")
PAIRS, _ = control_lines(DEVICES)
NODES = ["in", "out", "vdda"]


def log(values, held=(0.0, 1.2, 1.5), vdda=-3e-6, vddd=-2e-7):
    lines = [f"supply_vdda_a = {vdda}", f"supply_vddd_a = {vddd}"]
    for window in powerdown.WINDOWS:
        lines += [f"{window}_{k} = {value}" for k, value in enumerate(values)]
    lines += [f"held_{k} = {level}" for k, level in enumerate(held)]
    return "\n".join(lines) + "\n"


def rising():
    return [0.1 * (k + 1) for k in range(len(PAIRS))]


def test_known_answer():
    result = powerdown.figures("analog_first", DEVICES, PAIRS, NODES, log(rising()))
    volts, pair, device = result["stress"]
    assert volts == pytest.approx(0.1 * len(PAIRS))
    assert pair == PAIRS[-1]
    assert device in {path for path, _ in DEVICES}
    assert result["vdda_a"] == pytest.approx(3e-6)
    assert result["vddd_a"] == pytest.approx(2e-7)


def test_worst_in_both_orders():
    ascending = powerdown.figures("a", DEVICES, PAIRS, NODES, log(rising()))["stress"]
    descending = powerdown.figures("b", DEVICES, PAIRS, NODES, log(rising()[::-1]))["stress"]
    assert ascending[1] == PAIRS[-1]
    assert descending[1] == PAIRS[0]
    assert ascending[0] == descending[0]


def test_windows_read_apart():
    text = log(rising()).replace(f"released_0 = 0.1", "released_0 = 9.0")
    result = powerdown.figures("a", DEVICES, PAIRS, NODES, text)
    assert result["released"][0] == pytest.approx(9.0)
    assert result["asserted"][0] == pytest.approx(0.1 * len(PAIRS))


def test_missing_log_fails():
    with pytest.raises(MeasurementError):
        powerdown.figures("a", DEVICES, PAIRS, NODES, "")
    text = "\n".join(line for line in log(rising()).splitlines() if not line.startswith("held_1"))
    with pytest.raises(MeasurementError, match="printed no level"):
        powerdown.figures("a", DEVICES, PAIRS, NODES, text)
    text = "\n".join(line for line in log(rising()).splitlines() if "vddd" not in line)
    with pytest.raises(MeasurementError, match="vddd"):
        powerdown.figures("a", DEVICES, PAIRS, NODES, text)


@pytest.mark.parametrize("bad", ["stress_0 = nan-ish", "held_0 = 1.2.3", "supply_vdda_a = abc"])
def test_garbled_log_fails(bad):
    name = bad.split(" =")[0]
    text = "\n".join(bad if line.startswith(name + " ") else line for line in log(rising()).splitlines())
    with pytest.raises(MeasurementError):
        powerdown.figures("a", DEVICES, PAIRS, NODES, text)


def test_undefined_nodes_both_orders():
    first = {"n1": 0.0, "n2": 1.2, "n3": 0.6}
    second = {"n1": 0.05, "n2": 0.4, "n3": 1.0}
    found = powerdown.undefined_nodes({"a": first, "b": second})
    assert [node for node, _ in found] == ["n2", "n3"]
    assert found[0][1] == pytest.approx(0.8)
    assert powerdown.undefined_nodes({"b": second, "a": first}) == found
    with pytest.raises(MeasurementError):
        powerdown.undefined_nodes({"a": first})


def test_deck_fields_filled():
    class Corner:
        header = "header.spice"
        netlist = "cells.spice"
        vdd = 1.5
        vdd_logic = 1.2

    text = powerdown.deck(Corner, "logic_first", DEVICES, NODES)
    assert "@" not in text.split(".control")[0]
    times = powerdown.timing()
    assert f"{times['first'] + powerdown.RAMP_S:.6e} 1.2" in text
    assert f"{times['second'] + powerdown.RAMP_S:.6e} 1.5" in text
