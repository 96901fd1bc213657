from pathlib import Path

import pytest

from nilpace.node_caps import capacitors, farads, format_table, main, node_caps
from nilpace.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"
SMALL = (CASES / "node_caps_small.spice").read_text()
NODES = ("ckp", "ckn", "tail0")


def test_known_answer():
    caps = node_caps(SMALL, NODES)
    # ckp: 10 to vss, 2 to ckn, 0.5 to tail0, 1.25 to vdda; the self loop counts nothing
    assert caps["ckp"]["ground"] == pytest.approx(10.0)
    assert caps["ckp"]["coupling"] == pytest.approx(3.75)
    assert caps["ckp"]["total"] == pytest.approx(13.75)
    assert caps["ckn"]["total"] == pytest.approx(12.0 + 2.0 + 4.25)
    assert caps["tail0"]["ground"] == pytest.approx(1.5)
    assert caps["tail0"]["total"] == pytest.approx(2.0)


def test_coupling_counts_on_both_nets():
    text = "C0 ckp ckn 3f\nC1 ckp vss 1f\nC2 ckn vss 1f\n"
    caps = node_caps(text, ("ckp", "ckn"))
    assert caps["ckp"]["coupling"] == pytest.approx(3.0)
    assert caps["ckn"]["coupling"] == pytest.approx(3.0)
    assert caps["ckp"]["neighbour"] == "ckn"


def test_largest_neighbour_in_either_order():
    for text in ("C0 ckp ckn 3f\nC1 ckp vdda 5f\n", "C1 ckp vdda 5f\nC0 ckp ckn 3f\n"):
        caps = node_caps(text, ("ckp",))
        assert caps["ckp"]["neighbour"] == "vdda"
        assert caps["ckp"]["neighbour_ff"] == pytest.approx(5.0)


def test_units():
    assert farads("2f") == pytest.approx(2e-15)
    assert farads("2e-15") == pytest.approx(2e-15)
    assert farads("0.002p") == pytest.approx(2e-15)
    assert farads("2fF") == pytest.approx(2e-15)
    assert farads("2p") == pytest.approx(1000 * farads("2f"))
    assert farads("2m") == pytest.approx(2e-3)
    assert farads("2meg") == pytest.approx(2e6)


def test_unit_slip_is_refused():
    with pytest.raises(MeasurementError, match="check the units"):
        node_caps("C0 ckp vss 10p\n", ("ckp",))
    with pytest.raises(MeasurementError, match="check the units"):
        node_caps("C0 ckp vss 10\n", ("ckp",))


def test_missing_node():
    with pytest.raises(MeasurementError, match="ring3p"):
        node_caps(SMALL, ("ckp", "ring3p"))


def test_garbled_line():
    with pytest.raises(MeasurementError, match="line 4"):
        capacitors((CASES / "node_caps_garbled.spice").read_text())
    with pytest.raises(MeasurementError, match="two nets and a value"):
        capacitors("C0 ckp vss\n")


def test_netlist_without_capacitors():
    with pytest.raises(MeasurementError, match="no capacitors"):
        capacitors("Xc1p ckp vss cap_cmim w=12.7u l=12.7u\n")


def test_table_and_command(capsys):
    assert main([str(CASES / "node_caps_small.spice"), "--nodes", *NODES]) == 0
    out = capsys.readouterr().out
    rows = {line.split()[0]: line.split() for line in out.splitlines()[2:]}
    assert rows["ckp"][1:6] == ["10.00", "3.75", "13.75", "ckn", "2.00"]
    assert rows["ckn"][3:6] == ["18.25", "vdda", "4.25"]
    assert format_table(node_caps(SMALL, NODES)).splitlines()[0].startswith("node")
    assert main([str(CASES / "node_caps_garbled.spice"), "--nodes", "ckp"]) == 1
    assert "line 4" in capsys.readouterr().err
    assert main([str(CASES / "missing.spice")]) == 1
