import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from nilpace.metal_space import LayoutError, check_gds, main, rule_values

ROOT = Path(__file__).resolve().parents[1]
METAL2, METAL5 = (10, 0), (67, 0)


def gds(tmp_path, boxes, name="case.gds"):
    """A one-cell GDS of (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for (number, datatype), *corners in boxes:
        x1, y1, x2, y2 = (int(round(value * 1000)) for value in corners)
        cell.shapes(layout.layer(number, datatype)).insert(db.Box(x1, y1, x2, y2))
    path = tmp_path / name
    layout.write(str(path))
    return path


def plates(tmp_path, gap, lower=14.0, upper=17.0, run=14.0):
    """Two plates one above the other, widths lower and upper, sharing run um of x."""
    return gds(tmp_path, [(METAL5, 0, 0, max(run, lower), lower),
                          (METAL5, 0, lower + gap, run, lower + gap + upper)])


def test_kit_values():
    values = rule_values()
    assert values["Mn_f"] == (0.6, 10.0, 10.0)
    assert values["Mn_e"] == (0.24, 0.39, 1.0)
    assert values["M1_e"] == (0.22, 0.3, 1.0)


@pytest.mark.parametrize("gap, count", [(0.4, 1), (0.5, 1), (0.6, 0), (0.8, 0)])
def test_space_limit(tmp_path, gap, count):
    # both plates wide: the pair that a layer-against-its-wide-part check does not report
    faults = check_gds(plates(tmp_path, gap))["M5.f"]
    assert len(faults) == count
    if count:
        x, y, space = faults[0]
        assert space == pytest.approx(gap)
        assert y == pytest.approx(14.0 + gap / 2)
        assert 0 < x < 14


@pytest.mark.parametrize("lower, upper", [(14.0, 6.0), (6.0, 14.0)])
def test_one_wide_plate_is_enough_in_either_place(tmp_path, lower, upper):
    faults = check_gds(plates(tmp_path, 0.4, lower, upper))
    assert len(faults["M5.f"]) == 1
    assert faults["M5.e"] == []


def test_two_narrow_plates_are_not_held_to_the_wide_rule(tmp_path):
    # 9 um wide plates 0.4 apart over 14 um: only Mn.e (0.24) applies, and 0.4 meets it
    faults = check_gds(plates(tmp_path, 0.4, 9.0, 9.0))
    assert faults["M5.f"] == [] and faults["M5.e"] == []


@pytest.mark.parametrize("run, count", [(9.5, 0), (10.5, 1)])
def test_parallel_run(tmp_path, run, count):
    faults = check_gds(plates(tmp_path, 0.4, 14.0, 17.0, run))
    assert len(faults["M5.f"]) == count


def test_run_counts_only_along_the_wide_part(tmp_path):
    # a wide plate 6 um long in x with a 0.3 um line running on from it: the line faces
    # the upper plate over 14 um, the wide part over 6 um only
    path = gds(tmp_path, [(METAL5, 0, 0, 6, 14), (METAL5, 6, 13.7, 14, 14),
                          (METAL5, 0, 14.4, 14, 31.4)])
    assert len(check_gds(path)["M5.f"]) == 1          # the upper plate is wide over 14 um
    path = gds(tmp_path, [(METAL5, 0, 0, 6, 14), (METAL5, 6, 13.7, 14, 14),
                          (METAL5, 0, 14.4, 14, 20.4)], "narrow_upper.gds")
    assert check_gds(path)["M5.f"] == []


def test_notch_of_one_wide_shape(tmp_path):
    # two 11 um arms of one polygon, 0.4 um apart over 12 um
    path = gds(tmp_path, [(METAL5, 0, 0, 12, 11), (METAL5, 0, 11.4, 12, 22.4),
                          (METAL5, 12, 0, 14, 22.4)])
    assert len(check_gds(path)["M5.f"]) == 1


@pytest.mark.parametrize("length, count", [(0.8, 0), (2.0, 1)])
def test_metal2_beside_a_half_micron_line(tmp_path, length, count):
    path = gds(tmp_path, [(METAL2, 0, 0, length, 0.5), (METAL2, 0, 0.72, length, 0.92)])
    faults = check_gds(path)
    assert len(faults["M2.e"]) == count
    assert faults["M5.e"] == [] and faults["M2.f"] == []


def test_missing_and_garbled_inputs(tmp_path):
    with pytest.raises(LayoutError, match="not found"):
        check_gds(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(LayoutError):
        check_gds(garbled)
    with pytest.raises(LayoutError, match="rule table not found"):
        check_gds(plates(tmp_path, 0.8), pdk_root=tmp_path)
    table = tmp_path / "kit" / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    table.parent.mkdir(parents=True)
    table.write_text('{"drc_rules": {"Mn_f": 0.6}}')
    with pytest.raises(LayoutError, match="missing"):
        check_gds(plates(tmp_path, 0.8), pdk_root=tmp_path / "kit")


def test_command_exit_status(tmp_path, capsys):
    assert main([str(plates(tmp_path, 0.4))]) == 1
    assert "FAIL M5.f" in capsys.readouterr().out
    assert main([str(plates(tmp_path, 0.8))]) == 0
    assert main([str(tmp_path / "absent.gds")]) == 2


def test_drawn_ring(tmp_path):
    # the ring drawn afresh from layout/ring.py, every rule of the check
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    path = tmp_path / "ring.gds"
    subprocess.run([python, str(ROOT / "layout" / "ring.py"), str(path)], check=True, cwd=ROOT)
    faults = check_gds(path)
    assert {name: found for name, found in faults.items() if found} == {}
