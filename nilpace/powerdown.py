"""Power-down and start-up bench: both supply orders, pd held through the ramps."""

import argparse
import re
import sys

from . import stress
from .pool import Pool
from .simulate import ROOT, environment, run_deck, stdcell_files
from .waveform import MeasurementError

TOP = ("xpll vdda vddd 0 pd ref rst_n fb early up_first dn d0 d1 d2 d3 d4 d5 d6 d7 "
       "b0 b1 b2 b3 b4 a0 a1 a2 pump_en r0 r1 en outp outn nilpace")
ORDERS = {"analog_first": ("vdda", "vddd"), "logic_first": ("vddd", "vdda")}
START_S = 1e-6
RAMP_S = 20e-6
GAP_S = 5e-6
HOLD_S = 5e-6
AFTER_S = 0.2e-6
MAX_STEP_S = 20e-9
# a node whose level at the end of the hold differs this much between the orders is undefined
UNDEFINED_V = 0.1
WINDOWS = ("stress", "asserted", "released")


def timing():
    second = START_S + RAMP_S + GAP_S
    release = second + RAMP_S + HOLD_S
    return {"first": START_S, "second": second, "release": release, "stop": release + AFTER_S}


def ramp(start_s, level):
    return f"0 0 {start_s:.6e} 0 {start_s + RAMP_S:.6e} {level}"


def measures(devices, nodes, release_s):
    """Stress of every pair over the whole run, while pd is asserted and after it falls,
    and every node's level just before the release."""
    _, whole = stress.control_lines(devices)
    lines = list(whole)
    for window in WINDOWS[1:]:
        lines += [line.replace("stress_", f"{window}_").replace("vecmax(abs(", f"vecmax({window} * abs(")
                  for line in whole]
    held_s = release_s - 10e-9
    for k, node in enumerate(nodes):
        lines.append(f"meas tran held_{k} find v({node}) at={held_s:.6e}")
    return lines


def deck(corner, order, devices, nodes):
    times = timing()
    first, second = ORDERS[order]
    levels = {"vdda": corner.vdd, "vddd": corner.vdd_logic}
    starts = {first: times["first"], second: times["second"]}
    fields = {
        "INCLUDES": f".include {corner.header}\n.include {corner.netlist}",
        "ROOT": str(ROOT),
        "VDDA_RAMP": ramp(starts["vdda"], levels["vdda"]),
        "VDDD_RAMP": ramp(starts["vddd"], levels["vddd"]),
        "RELEASE_S": f"{times['release']:.6e}",
        "QUIET_FROM_S": f"{times['release'] - HOLD_S / 2:.6e}",
        "STOP_S": f"{times['stop']:.6e}",
        "MAX_STEP_S": f"{MAX_STEP_S:.3e}",
        "SAVED": " ".join(["i(vdda)", "i(vddd)"] + [f"v({n})" for n in nodes]),
        "MEASURES": "\n".join(measures(devices, nodes, times["release"])),
    }
    text = (ROOT / "benches/powerdown.sp").read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise MeasurementError(f"the deck has unfilled fields: {', '.join(sorted(set(left)))}")
    return text


def devices_of(corner):
    text = corner.netlist.read_text() + (ROOT / "circuits/nilpace.spice").read_text()
    for path in stdcell_files(corner):
        text += path.read_text()
    return stress.lv_devices(text, TOP + "\n")


def window_worst(pairs, log_text, window):
    """(volts, pair) of one window's largest stress."""
    lines = re.findall(rf"^{window}_(\d+ = \S+)\s*$", log_text, re.MULTILINE)
    return stress.worst(pairs, "\n".join(f"stress_{line}" for line in lines))


def held_levels(nodes, log_text):
    levels = {}
    for match in re.finditer(r"^held_(\d+)\s*=\s*(\S+)", log_text, re.MULTILINE):
        try:
            levels[int(match.group(1))] = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"unreadable level {match.group(0)!r}") from None
    missing = [nodes[k] for k in range(len(nodes)) if k not in levels]
    if missing:
        raise MeasurementError(f"{len(missing)} of {len(nodes)} nodes printed no level")
    return {nodes[k]: levels[k] for k in range(len(nodes))}


def supply_current(log_text, supply):
    match = re.search(rf"^supply_{supply}_a\s*=\s*(\S+)", log_text, re.MULTILINE)
    if not match:
        raise MeasurementError(f"the log holds no {supply} current")
    try:
        # ngspice's source current flows into its positive pin
        return -float(match.group(1))
    except ValueError:
        raise MeasurementError(f"unreadable {supply} current {match.group(0)!r}") from None


def owner(devices, pair):
    """The first device whose terminals hold both nodes of the pair."""
    for path, terminals in devices:
        if pair[0] in terminals and pair[1] in terminals:
            return path
    raise MeasurementError(f"no device holds {pair[0]} and {pair[1]}")


def undefined_nodes(levels_by_order, limit=UNDEFINED_V):
    """[(node, spread)] of nodes whose held level depends on the supply order, worst first."""
    orders = list(levels_by_order)
    if len(orders) < 2:
        raise MeasurementError("the held levels need both supply orders")
    nodes = set(levels_by_order[orders[0]])
    for order in orders[1:]:
        if set(levels_by_order[order]) != nodes:
            raise MeasurementError("the orders held different nodes")
    spread = {n: max(levels_by_order[o][n] for o in orders) - min(levels_by_order[o][n] for o in orders)
              for n in nodes}
    return sorted(((n, s) for n, s in spread.items() if s > limit), key=lambda item: (-item[1], item[0]))


def figures(order, devices, pairs, nodes, log_text):
    result = {"order": order}
    for window in WINDOWS:
        volts, pair = window_worst(pairs, log_text, window)
        result[window] = (volts, pair, owner(devices, pair))
    result["held"] = held_levels(nodes, log_text)
    result["vdda_a"] = supply_current(log_text, "vdda")
    result["vddd_a"] = supply_current(log_text, "vddd")
    return result


def run_order(folder, corner, order, devices, pairs, nodes):
    here = corner.within(folder)
    log = run_deck(here, f"powerdown_{order}", deck(here, order, devices, nodes))
    return figures(order, devices, pairs, nodes, log)


def report(results, cpu_minutes):
    lines = []
    for result in results:
        order = result["order"]
        for window in WINDOWS:
            volts, pair, device = result[window]
            name = "lv_stress" if window == "stress" else f"lv_stress_{window}"
            lines.append(f"# {order} {window}: {volts:.4f} V across {pair[0]} and {pair[1]} at {device}")
            lines.append(f"{name}_{order}_v = {volts:.6g}")
        lines.append(f"pd_current_vdda_{order}_ua = {result['vdda_a'] * 1e6:.6g}")
        lines.append(f"pd_current_vddd_{order}_ua = {result['vddd_a'] * 1e6:.6g}")
    lines.append(f"lv_stress_v = {max(r['stress'][0] for r in results):.6g}")
    undefined = undefined_nodes({r["order"]: r["held"] for r in results})
    for node, spread in undefined:
        levels = ", ".join(f"{r['order']} {r['held'][node]:.3f} V" for r in results)
        lines.append(f"# undefined in power-down: {node} ({levels})")
    lines.append(f"undefined_nodes = {len(undefined)}")
    lines.append(f"cpu_minutes = {cpu_minutes:.4g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    for name in ("header", "netlist", "folder", "vdd", "vdd_logic", "ratio"):
        parser.add_argument(f"--{name.replace('_', '-')}", dest=name)
    arguments = parser.parse_args(argv)
    try:
        if arguments.ratio is None:
            arguments.ratio = "32"
        corner = environment(arguments)
        devices = devices_of(corner)
        pairs, _ = stress.control_lines(devices)
        nodes = sorted({n for _, terminals in devices for n in terminals if n not in stress.GROUND})
        with Pool(corner.folder, workers=2) as pool:
            results = pool.run([(order, run_order, corner, order, devices, pairs, nodes) for order in ORDERS])
        lines = report(results, corner.cpu_minutes())
    except MeasurementError as error:
        print(f"power-down bench failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
