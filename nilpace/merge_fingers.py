"""Parallel MOS fingers of an extracted netlist merged into one multi-finger device each."""

import argparse
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
KNOWN = {"w", "l", "ad", "as", "pd", "ps", "pre_layout"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(ValueError):
    pass


def number(text):
    """A SPICE number with an optional scale letter, as Magic writes them."""
    body = text.strip().lower()
    scale = 1.0
    if body and body[-1] in SCALE:
        scale = SCALE[body[-1]]
        body = body[:-1]
    try:
        return float(body) * scale
    except ValueError:
        raise NetlistError(f"not a number: {text!r}") from None


def parse_mos(line, number_of_line):
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS_MODELS:
        return None
    name, drain, gate, source, bulk, model = fields[:6]
    values = {}
    for item in fields[6:]:
        key, equals, value = item.partition("=")
        if not equals or key not in KNOWN:
            raise NetlistError(f"line {number_of_line}: {model} parameter {item!r} is not one this merge handles")
        values[key] = value
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"line {number_of_line}: {model} {name} has no {key}")
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk, "model": model,
            "values": values}


def merge(text):
    """Returns the netlist with parallel fingers merged, and the instance counts before and after.

    Magic writes every gate stripe as its own instance, so the ring's band switches
    and loads come out as 210 PSP instances where the schematic has 21, and ngspice
    spends three times as long on the ring. Fingers that join the same nets with
    the same sizes and junctions, in either orientation, become one instance with
    m set to their count, which the kit's model multiplies exactly. Folding them
    into ng fingers instead read the ring 3% fast, because the model splits the
    junction perimeter by finger count.
    """
    lines = text.splitlines()
    out = []
    groups = {}
    order = []
    inside = False
    before = 0
    for index, line in enumerate(lines, 1):
        stripped = line.strip()
        lowered = stripped.lower()
        if lowered.startswith(".subckt"):
            if inside:
                raise NetlistError(f"line {index}: .subckt inside a subcircuit")
            inside = True
        elif lowered.startswith(".ends"):
            if not inside:
                raise NetlistError(f"line {index}: .ends without .subckt")
            out.extend(("__group__", key) for key in order)
            order = []
            inside = False
        elif stripped.startswith("+"):
            raise NetlistError(f"line {index}: continuation lines are not handled")
        mos = parse_mos(stripped, index) if inside and stripped[:1] in "Xx" else None
        if mos is None:
            out.append(line)
            continue
        before += 1
        key = group_key(mos)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(mos)
    if inside:
        raise NetlistError("subcircuit without .ends")

    text_out = []
    after = 0
    for item in out:
        if isinstance(item, tuple) and item[0] == "__group__":
            text_out.append(device(item[1], groups[item[1]]))
            after += 1
        else:
            text_out.append(item)
    return "\n".join(text_out) + "\n", before, after


def group_key(mos):
    """Nets and sizes of a finger, drain first on the lesser net name."""
    values = {key: number(value) for key, value in mos["values"].items() if key != "pre_layout"}
    drain, source = mos["drain"], mos["source"]
    junctions = (values.get("ad", 0.0), values.get("pd", 0.0), values.get("as", 0.0), values.get("ps", 0.0))
    if source < drain:
        drain, source = source, drain
        junctions = junctions[2:] + junctions[:2]
    return (drain, mos["gate"], source, mos["bulk"], mos["model"], values["w"], values["l"], junctions,
            mos["values"].get("pre_layout"))


def device(key, fingers):
    drain, gate, source, bulk, model, width, length, junctions, pre_layout = key
    area_drain, perimeter_drain, area_source, perimeter_source = junctions
    parts = [fingers[0]["name"], drain, gate, source, bulk, model,
             f"ad={area_drain * 1e12:.6g}p", f"pd={perimeter_drain * 1e6:.6g}u",
             f"as={area_source * 1e12:.6g}p", f"ps={perimeter_source * 1e6:.6g}u",
             f"w={width * 1e6:.6g}u", f"l={length * 1e6:.6g}u"]
    if len(fingers) > 1:
        parts.append(f"m={len(fingers)}")
    if pre_layout is not None:
        parts.append(f"pre_layout={pre_layout}")
    return " ".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args(argv)
    try:
        text = arguments.netlist.read_text()
        merged, before, after = merge(text)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    if before == 0:
        print(f"merge_fingers: no MOS instance in {arguments.netlist}", file=sys.stderr)
        return 1
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(merged)
    print(f"merge_fingers: {before} MOS instances into {after} devices, {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
