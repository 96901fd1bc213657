import pytest

from nilpace import wiring

CASES = wiring.ROOT / "tests" / "cases"
SMALL_PORTS = ["vddd", "vss", "ref", "fb", "early", "up_first", "b1", "b0", "en"]


def test_small_case_ports():
    assert wiring.top_ports(CASES / "wiring_small.spice") == SMALL_PORTS


def test_small_case_other_cell():
    assert wiring.top_ports(CASES / "wiring_small.spice", "inverter") == ["a", "y", "vddd", "vss"]
    assert wiring.top_ports(CASES / "wiring_small.spice", "nilpace_other") == ["dn", "vddd", "vss"]


def test_missing_subckt_fails():
    with pytest.raises(wiring.WiringError, match="no .subckt nokit"):
        wiring.top_ports(CASES / "wiring_small.spice", "nokit")


def test_missing_file_fails():
    with pytest.raises(wiring.WiringError, match="cannot read"):
        wiring.top_ports(CASES / "no_such_top.spice")


def test_garbled_file_fails():
    with pytest.raises(wiring.WiringError, match="no .ends"):
        wiring.top_ports(CASES / "wiring_garbled.spice")


@pytest.mark.parametrize("text, message", [
    ("+ vddd vss\n.subckt nilpace a\n.ends\n", "continuation"),
    (".subckt nilpace a b a\n.ends\n", "twice"),
    (".subckt nilpace\n.ends\n", "garbled"),
    (".subckt nilpace a (b)\n.ends\n", "garbled"),
    (".subckt nilpace a\n.ends\n.subckt nilpace b\n.ends\n", "2 times"),
    (".subckt nilpace a\n.subckt inner b\n.ends\n.ends\n", "inside"),
    (".ends\n", "no .subckt open"),
])
def test_garbled_texts_fail(text, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.subckt_ports(text)


def test_missing_ports_names_each_gap():
    assert wiring.missing_ports(SMALL_PORTS, "analog") == [("dn", ["dn"])]
    controls = dict(wiring.missing_ports(SMALL_PORTS, "control"))
    assert controls["band"] == ["b4", "b3", "b2"]
    assert controls["pfd_reset"] == ["rst_n"]
    assert "out_en" not in controls


def test_feeds_tie_a_missing_port_low():
    feeds = wiring.analog_feeds(SMALL_PORTS)
    assert feeds == {"ref_clk": "ref", "fb": "fb", "early": "early", "up_first": "up_first", "dn": None}
    assert wiring.analog_feeds(SMALL_PORTS + ["dn"])["dn"] == "dn"


def test_every_logic_port_once():
    text = (wiring.ROOT / "rtl" / "nilpace_logic.sv").read_text()
    header = text[text.index("module nilpace_logic"):text.index(");")]
    names = [connection.logic for connection in wiring.WIRING]
    assert len(names) == len(set(names))
    for name in names:
        assert f" {name},\n" in header or f" {name}\n" in header, name
    assert header.count("input ") + header.count("output ") == len(names)


def test_polarities():
    by_name = {connection.logic: connection for connection in wiring.WIRING}
    assert by_name["pfd_reset"].polarity == "inverted"
    assert by_name["ratio"].top == ("r1", "r0")
    assert by_name["code"].top[0] == "d7" and by_name["band"].top[-1] == "b0"
    assert {connection.logic for connection in wiring.WIRING if connection.side == "analog"} == \
        {"ref_clk", "fb", "early", "up_first", "dn"}


def datasheet_rows():
    """Rows of the datasheet's Logic connections table, continuation lines dropped."""
    lines = (wiring.ROOT / "doc" / "datasheet.rst").read_text().splitlines()
    start = lines.index("Logic connections")
    borders = [index for index in range(start, len(lines)) if lines[index].startswith("=====")][:3]
    assert len(borders) == 3, "the Logic connections table is not whole"
    spans, column = [], 0
    for width in map(len, lines[borders[0]].split(" ")):
        spans.append((column, column + width))
        column += width + 1
    rows = []
    for line in lines[borders[1] + 1:borders[2]]:
        cells = [line[begin:end].strip() if index < len(spans) - 1 else line[begin:].strip()
                 for index, (begin, end) in enumerate(spans)]
        if cells[0]:
            rows.append(cells)
    return rows


def test_datasheet_table_matches_the_wiring():
    rows = datasheet_rows()
    assert [row[0] for row in rows] == [connection.logic for connection in wiring.WIRING]
    for row, connection in zip(rows, wiring.WIRING):
        assert row[1] == connection.direction, connection.logic
        assert row[2] == (" ".join(connection.top) or "none"), connection.logic
        assert row[3] == connection.polarity, connection.logic
