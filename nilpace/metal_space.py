"""Space beside wide metal (SG13G2 rules M1.e, M1.f, Mn.e and Mn.f) on a drawn GDS.

Each rule sets a minimum space between two metal shapes where at least one of them is
wider than a width W over a parallel run longer than a length R. The kit's KLayout deck
checks the space between a layer and the layer's own wide parts; a pair of shapes that
are both wide is in both inputs of that check and is not reported. This check takes
every space under the limit on the merged layer (notches too), keeps the part of each
facing edge that lies on the boundary of a wide part, and reports the pair where that
part faces the other edge over more than R. Rule values are read from the kit.
"""

import argparse
import json
import os
import sys
from pathlib import Path

import klayout.db as db

RULE_FILE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
# rule name, its key in the kit's table, layer (GDS layer, datatype)
RULES = [("M1.e", "M1_e", "Metal1", (8, 0)), ("M1.f", "M1_f", "Metal1", (8, 0))]
for _number, _layer in ((2, 10), (3, 30), (4, 50), (5, 67)):
    RULES += [(f"M{_number}.e", "Mn_e", f"Metal{_number}", (_layer, 0)),
              (f"M{_number}.f", "Mn_f", f"Metal{_number}", (_layer, 0))]


class LayoutError(ValueError):
    pass


def rule_values(pdk_root=None):
    """{key: (space, width, run)} in um for every key of RULES, from the kit's rule table."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / RULE_FILE
    if not path.is_file():
        raise LayoutError(f"kit rule table not found: {path}")
    table = json.loads(path.read_text()).get("drc_rules")
    if not isinstance(table, dict):
        raise LayoutError(f"{path}: no drc_rules table")
    values = {}
    for _, key, _, _ in RULES:
        try:
            values[key] = tuple(float(table[name]) for name in (key, key + "_w", key + "_cr"))
        except (KeyError, TypeError, ValueError):
            raise LayoutError(f"{path}: rule {key} or its _w/_cr entries missing or not numbers") from None
    return values


def facing_run(part, other):
    """Length over which a segment faces another edge (its projection onto that edge)."""
    dx, dy = other.dx(), other.dy()
    length2 = dx * dx + dy * dy
    if length2 == 0:
        return 0.0
    t1 = ((part.p1.x - other.p1.x) * dx + (part.p1.y - other.p1.y) * dy) / length2
    t2 = ((part.p2.x - other.p1.x) * dx + (part.p2.y - other.p1.y) * dy) / length2
    low, high = max(0.0, min(t1, t2)), min(1.0, max(t1, t2))
    return max(0.0, high - low) * length2 ** 0.5


def wide_space_faults(region, space, width, run, dbu):
    """Edge pairs (as (x, y, space) in um) where a wide part stands closer than space.

    region holds one layer's shapes in database units; space, width and run are in um.
    """
    merged = region.merged()
    half = int(round(width / 2 / dbu))
    wide_edges = merged.sized(-half).sized(half).edges()
    limit = int(round(space / dbu))
    min_run = int(round(run / dbu))
    pairs = merged.space_check(limit, False, db.Metrics.Euclidian, None, min_run + 1, None)
    faults = []
    for pair in pairs.each():
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            on_wide = db.Edges([edge]) & wide_edges
            if any(facing_run(part, other) > min_run for part in on_wide.each()):
                centre = pair.bbox().center()
                faults.append((centre.x * dbu, centre.y * dbu, pair.distance() * dbu))
                break
    return faults


def check_gds(path, pdk_root=None):
    """{rule: [(x, y, space), ...]} for the top cell of a GDS, every rule of RULES."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"layout not found: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a readable layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, one expected")
    values = rule_values(pdk_root)
    result = {}
    for name, key, _, (number, datatype) in RULES:
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(tops[0].begin_shapes_rec(index))
        space, width, run = values[key]
        result[name] = wide_space_faults(region, space, width, run, layout.dbu)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        result = check_gds(args.gds)
    except LayoutError as error:
        print(f"metal_space: {error}", file=sys.stderr)
        return 2
    values = rule_values()
    failed = 0
    for name, key, layer, _ in RULES:
        space, width, run = values[key]
        faults = result[name]
        where = ", ".join(f"({x:.2f}, {y:.2f}) {gap:.3f} um" for x, y, gap in faults[:4])
        more = f" and {len(faults) - 4} more" if len(faults) > 4 else ""
        verdict = "FAIL" if faults else "pass"
        print(f"{verdict} {name}: {layer} space {space:g} um beside a part wider than {width:g} um "
              f"over more than {run:g} um: {len(faults)} faults{': ' + where + more if faults else ''}")
        failed += bool(faults)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
