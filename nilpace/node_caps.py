"""Wiring capacitance of the ring's nodes in an extracted netlist."""

import argparse
import re
import sys
from pathlib import Path

from .waveform import MeasurementError

NODES = ("ckp", "ckn", "bufp", "bufn", "ring3p", "ring3n", "tail0", "tail1", "tail2", "vpl")
GROUND = ("vss", "0", "gnd")

# A ring node carries at most about 0.4 pF of cap_cmim, so wiring above 2 pF on one
# node means a unit slip (fF written as pF, or a bare number in farads).
LARGEST_FF = 2000.0

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?(f?)", re.IGNORECASE)


def farads(text):
    """A SPICE capacitance such as 12.5f, 0.0125p, 1.25e-14 or 12.5fF, in farads."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise MeasurementError(f"{text!r} is not a capacitance")
    mantissa, suffix, _ = match.groups()
    return float(mantissa) * SCALE.get((suffix or "").lower(), 1.0)


def _lines(text):
    """Logical lines with their first physical line number, continuations joined."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"[;$]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise MeasurementError(f"line {number}: continuation with nothing before it")
            joined[-1][1] += " " + line[1:].strip()
        else:
            joined.append([number, line])
    return joined


def capacitors(text):
    """Every C element of a netlist as (line, first net, second net, farads)."""
    found = []
    for number, line in _lines(text):
        if line[0] not in "cC":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise MeasurementError(f"line {number}: capacitor without two nets and a value: {line!r}")
        value = fields[3]
        if "=" in value:
            key, _, value = value.partition("=")
            if key.lower() not in ("c", "cap"):
                raise MeasurementError(f"line {number}: capacitor value expected, got {fields[3]!r}")
        try:
            capacitance = farads(value)
        except MeasurementError as error:
            raise MeasurementError(f"line {number}: {error}: {line!r}") from None
        if capacitance < 0:
            raise MeasurementError(f"line {number}: negative capacitance: {line!r}")
        found.append((number, fields[1].lower(), fields[2].lower(), capacitance))
    if not found:
        raise MeasurementError("no capacitors in the netlist, so it holds no extraction")
    return found


def node_caps(text, nodes=NODES, ground=GROUND):
    """{node: {"ground", "coupling", "total", "neighbour", "neighbour_ff"}} in fF.

    A capacitor between two nets counts fully on each of them.
    """
    ground = {name.lower() for name in ground}
    table = {node.lower(): {"ground": 0.0, "coupling": 0.0, "neighbours": {}} for node in nodes}
    seen = set()
    for _, first, second, capacitance in capacitors(text):
        if first == second:
            continue
        for node, other in ((first, second), (second, first)):
            if node not in table:
                continue
            seen.add(node)
            femto = capacitance * 1e15
            if other in ground:
                table[node]["ground"] += femto
            else:
                table[node]["coupling"] += femto
                table[node]["neighbours"][other] = table[node]["neighbours"].get(other, 0.0) + femto

    missing = [node for node in table if node not in seen]
    if missing:
        raise MeasurementError(f"no capacitor on node {', '.join(missing)}; the extraction may have renamed it")

    result = {}
    for node, entry in table.items():
        total = entry["ground"] + entry["coupling"]
        if total > LARGEST_FF:
            raise MeasurementError(
                f"node {node} has {total:.4g} fF of wiring, over {LARGEST_FF:g} fF; check the units")
        neighbour, largest = max(entry["neighbours"].items(), key=lambda item: item[1], default=("", 0.0))
        result[node] = {"ground": entry["ground"], "coupling": entry["coupling"],
                        "total": total,
                        "neighbour": neighbour, "neighbour_ff": largest}
    return result


def format_table(caps):
    rows = [("node", "to vss fF", "to nets fF", "total fF", "largest neighbour")]
    for node, entry in caps.items():
        neighbour = f"{entry['neighbour']} {entry['neighbour_ff']:.2f} fF" if entry["neighbour"] else "none"
        rows.append((node, f"{entry['ground']:.2f}", f"{entry['coupling']:.2f}", f"{entry['total']:.2f}", neighbour))
    widths = [max(len(row[k]) for row in rows) for k in range(len(rows[0]))]
    lines = ["  ".join(cell.ljust(width) if k in (0, 4) else cell.rjust(width)
                       for k, (cell, width) in enumerate(zip(row, widths))).rstrip() for row in rows]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wiring capacitance of named nodes in an extracted netlist")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--nodes", nargs="+", default=list(NODES))
    parser.add_argument("--ground", nargs="+", default=list(GROUND))
    args = parser.parse_args(argv)
    try:
        if not args.netlist.is_file():
            raise MeasurementError(f"{args.netlist}: no such netlist")
        caps = node_caps(args.netlist.read_text(), args.nodes, args.ground)
    except MeasurementError as error:
        print(f"node_caps: {args.netlist}: {error}", file=sys.stderr)
        return 1
    print(format_table(caps))
    return 0


if __name__ == "__main__":
    sys.exit(main())
