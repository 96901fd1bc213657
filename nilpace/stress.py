"""Largest voltage across the terminals of any sg13_lv device.

The netlist is flattened to find every sg13_lv_nmos and sg13_lv_pmos with
the nodes on its drain, gate, source and bulk, as ngspice names them. A
control script then takes the largest |v(a) - v(b)| over the run for every
terminal pair, and the figure is the largest of those.
"""

import re

from .waveform import MeasurementError

LV_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
GROUND = {"0", "gnd"}


def logical_lines(text):
    """SPICE lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasurementError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def _instance(line):
    tokens = [t for t in line.split() if "=" not in t]
    if len(tokens) < 2:
        raise MeasurementError(f"instance with no subcircuit: {line!r}")
    return tokens[0], tokens[1:-1], tokens[-1].lower()


def parse_subcircuits(text):
    """{name: (ports, [instance lines])} and the top-level instance lines."""
    subcircuits = {}
    top = []
    current = None
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            tokens = [t for t in line.split()[1:] if "=" not in t]
            if not tokens:
                raise MeasurementError(f"subcircuit with no name: {line!r}")
            if current is not None:
                raise MeasurementError(f"nested .subckt {tokens[0]}")
            current = tokens[0].lower()
            subcircuits[current] = ([p.lower() for p in tokens[1:]], [])
        elif word == ".ends":
            if current is None:
                raise MeasurementError(".ends with no .subckt")
            current = None
        elif word.startswith("x"):
            (subcircuits[current][1] if current else top).append(line)
    if current is not None:
        raise MeasurementError(f"subcircuit {current} has no .ends")
    return subcircuits, top


def lv_devices(text, top_lines=None):
    """[(path, (drain, gate, source, bulk))] of every sg13_lv device, flattened."""
    subcircuits, top = parse_subcircuits(text)
    if top_lines is not None:
        top = [line for line in logical_lines(top_lines) if line.split()[0].lower().startswith("x")]
    found = []

    def walk(lines, prefix, mapping, depth):
        if depth > 20:
            raise MeasurementError("subcircuits nest deeper than 20 levels")
        for line in lines:
            name, nodes, kind = _instance(line)
            name = name.lower()
            path = prefix + name
            nets = [n.lower() for n in nodes]
            resolved = [n if n in GROUND else mapping.get(n, (prefix + n) if prefix else n) for n in nets]
            if kind in LV_DEVICES:
                if len(resolved) != 4:
                    raise MeasurementError(f"{path}: {kind} needs four nodes, has {len(resolved)}")
                found.append((path, tuple(resolved)))
            elif kind in subcircuits:
                ports, body = subcircuits[kind]
                if len(ports) != len(resolved):
                    raise MeasurementError(
                        f"{path}: {kind} has {len(ports)} ports, instance gives {len(resolved)}")
                walk(body, path + ".", dict(zip(ports, resolved)), depth + 1)

    walk(top, "", {}, 0)
    return found


def _voltage(node):
    return "0" if node in GROUND else f"v({node})"


def control_lines(devices):
    """ngspice control lines printing stress_<k> = largest |v(a) - v(b)| per node pair."""
    pairs = []
    seen = set()
    for _, nodes in devices:
        for i in range(4):
            for j in range(i + 1, 4):
                a, b = sorted((nodes[i], nodes[j]))
                if a == b or (a in GROUND and b in GROUND) or (a, b) in seen:
                    continue
                seen.add((a, b))
                pairs.append((a, b))
    lines = []
    for k, (a, b) in enumerate(pairs):
        if a in GROUND:
            a, b = b, a
        expression = _voltage(a) if b in GROUND else f"{_voltage(a)}-{_voltage(b)}"
        lines.append(f"let stress_{k} = vecmax(abs({expression}))")
        lines.append(f"echo stress_{k} = $&stress_{k}")
    return pairs, lines


def worst(pairs, log_text):
    """(volts, pair) of the largest printed stress; every pair must have printed."""
    values = {}
    for match in re.finditer(r"^stress_(\d+) = (\S+)\s*$", log_text, re.MULTILINE):
        try:
            values[int(match.group(1))] = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"unreadable stress value {match.group(0)!r}") from None
    missing = [k for k in range(len(pairs)) if k not in values]
    if missing:
        raise MeasurementError(f"{len(missing)} of {len(pairs)} terminal pairs printed no stress")
    if not pairs:
        raise MeasurementError("no sg13_lv device found")
    k = max(values, key=values.get)
    return values[k], pairs[k]
