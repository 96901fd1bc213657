from pathlib import Path

import pytest

from nilpace.merge_fingers import NetlistError, main, merge, number

CASE = Path(__file__).parent / "cases" / "merge_fingers_small.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and fields[5].startswith("sg13"):
            found[fields[0]] = (fields[1:6], dict(item.split("=") for item in fields[6:]))
    return found


def test_numbers():
    assert number("0.342p") == pytest.approx(0.342e-12)
    assert number("4.28u") == pytest.approx(4.28e-6)
    assert number("1.5e-15") == pytest.approx(1.5e-15)
    with pytest.raises(NetlistError):
        number("0.3x")


def test_fingers_in_either_orientation_join():
    text, before, after = merge(CASE.read_text())
    assert (before, after) == (6, 5)
    found = devices(text)
    # X0 and X1 are one finger pair turned round: the wide junction stays on net a
    nets, values = found["X0"]
    assert nets == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    assert values["m"] == "2"
    assert number(values["ad"]) == pytest.approx(0.612e-12)
    assert number(values["as"]) == pytest.approx(0.342e-12)
    assert number(values["pd"]) == pytest.approx(4.28e-6)
    assert number(values["w"]) == pytest.approx(1.8e-6)
    assert "X1" not in found
    # the inner finger has other junctions, so it stays a device of its own
    assert "m" not in found["X2"][1]


def test_other_gate_or_width_stays_apart():
    found = devices(merge(CASE.read_text())[0])
    assert {"X3", "X4", "X5"} <= set(found)
    assert found["X4"][0][1] == "vss"
    assert number(found["X5"][1]["w"]) == pytest.approx(2e-6)


def test_other_lines_copied():
    text = merge(CASE.read_text())[0]
    assert "X6 vdda out vss rppd l=2.4u w=2u b=0" in text
    assert "C0 a b 1.5e-15" in text
    assert text.index(".ends cell") > text.index("X0 a g b")


def test_unknown_parameter_fails():
    bad = CASE.read_text().replace("pre_layout=0\nX1", "nrd=2 pre_layout=0\nX1")
    with pytest.raises(NetlistError, match="nrd"):
        merge(bad)


def test_garbled_netlists_fail():
    with pytest.raises(NetlistError, match="not a number"):
        merge(CASE.read_text().replace("w=1.8u l=0.13u pre_layout=0\nX1", "w=1.8q l=0.13u pre_layout=0\nX1"))
    with pytest.raises(NetlistError, match=".ends"):
        merge(CASE.read_text().replace(".ends cell\n", ""))
    with pytest.raises(NetlistError, match="no w"):
        merge(CASE.read_text().replace(" w=4u l=0.13u pre_layout=0\nX4", " l=0.13u pre_layout=0\nX4"))


def test_command(tmp_path, capsys):
    out = tmp_path / "merged.spice"
    assert main([str(CASE), str(out)]) == 0
    assert "6 MOS instances into 5 devices" in capsys.readouterr().out
    assert main([str(tmp_path / "missing.spice"), str(out)]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt x a\nR0 a 0 1k\n.ends x\n")
    assert main([str(empty), str(out)]) == 1
