"""Settling run: the ring and dividers behavioural, every other block on transistors."""

import re
from dataclasses import dataclass

import numpy as np

from . import phase
from .simulate import (ALPHA_DEFAULT, REFERENCE_HZ, ROOT, controls, includes, integral_lines, run_deck,
                       static_bit, step_source, supplies)
from .waveform import MeasurementError, crossings, read_wrdata

REPLACED = ("xring", "xdiv2", "xcml2cmos", "xprescaler", "xswallow", "xoutbuf")
ONE_LSB_STEP = 2 ** 14
# Edges take what steps they need, so this only bounds the quiet half of a
# cycle. A 200 ps bound moved no edge offset by more than 3 ps against 20 ps.
MAX_STEP_S = 200e-12


@dataclass
class Oscillator:
    """Stand-in parameters for one band at this corner."""
    f0_hz: float
    i0_a: float
    gamma: float
    holds_v: tuple
    tail_resistance: float
    loads: list
    bias_levels_v: tuple

    def parameters(self, target_hz):
        return (f"f_fit={self.f0_hz:.9e} i_fit={self.i0_a:.9e} gamma={self.gamma:.6f} "
                f"f_nominal={target_hz:.9e} hold0={self.holds_v[0]:.6f} hold1={self.holds_v[1]:.6f} "
                f"hold2={self.holds_v[2]:.6f} r_tail={self.tail_resistance:.4f}")


def tail_hold(points):
    """Tail holds from ring points of one band: the slope of level with current, and the levels.

    The tails sit a Vbe below the ring's common level, so they fall as the
    sinks pull more, by about Vt over the tail current.
    """
    low, high = points[0], points[-1]
    slopes = [-(vh - vl) / (ih - il) for vl, vh, il, ih in
              zip(low.tail_voltage_v, high.tail_voltage_v, low.tail_current_a, high.tail_current_a)]
    resistance = float(np.mean(slopes))
    if not 0 < resistance < 1e3:
        raise MeasurementError(f"tail level slope {resistance:.1f} ohm: the tails do not fall with "
                               "current as an emitter would")
    middle = points[len(points) // 2]
    holds = tuple(v + resistance * i for v, i in zip(middle.tail_voltage_v, middle.tail_current_a))
    return resistance, holds


@dataclass
class Divider:
    delay_s: float
    rise_s: float


@dataclass
class Timing:
    enable_s: float
    reference_start_s: float
    origin_s: float
    delay_s: float
    stop_s: float


def vpl_loads(netlist_text, level_v, ground):
    """The ring's sg13_lv loads on vpl, their drains held at the ring's mean output level.

    The replica's loop is compensated with these gates on vpl, so the stand-in
    keeps the devices themselves, in the state they have in the running ring.
    """
    match = re.search(r"(?ims)^\.subckt\s+ring\b(.*?)^\.ends", netlist_text)
    if not match:
        raise MeasurementError("the netlist holds no subcircuit ring")
    lines = []
    for line in match.group(1).splitlines():
        tokens = re.split(r"\s[;$]", line, maxsplit=1)[0].split()
        if len(tokens) > 5 and tokens[0].lower().startswith("x") and tokens[2].lower() == "vpl" \
                and tokens[5].lower() == "sg13_lv_pmos":
            sizes = [t for t in tokens[6:] if "=" in t]
            # an extraction may name either end first; the source is the end on the bulk
            source = tokens[1] if tokens[1] == tokens[4] else tokens[3]
            lines.append(f"xvpl_{tokens[0].lower()} vpl_load vpl {source} {tokens[4]} sg13_lv_pmos {' '.join(sizes)}")
    if not lines:
        raise MeasurementError("no sg13_lv_pmos of the ring has its gate on vpl")
    return ["* the ring's load gates on vpl", *lines, f"vvpl_load vpl_load {ground} {level_v:.4f}"]


def top_level(oscillator, divider, target_hz, origin_s, vdd_logic):
    """circuits/nilpace.spice with ring and dividers replaced by their stand-ins."""
    text = (ROOT / "circuits/nilpace.spice").read_text()
    kept = []
    for line in text.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word in REPLACED:
            continue
        if word == ".subckt":
            line = line.replace(".subckt nilpace ", ".subckt nilpace_settling ", 1)
        if word == ".ends":
            # tanh spans 10 to 90% over 2 atanh(0.8)
            sharpness = 2 * np.arctanh(0.8) / (2 * np.pi * REFERENCE_HZ * divider.rise_s)
            div_level, buf_level = oscillator.bias_levels_v
            kept += [
                "* ring and dividers as stand-ins",
                "xoscillator tail0 tail1 tail2 phase frequency vdda vss oscillator",
                f"+ {oscillator.parameters(target_hz)}",
                "xdivider phase r0 r1 fb ib_div vdda vss divider",
                f"+ f_nominal={target_hz:.9e} origin={origin_s:.9e} delay={divider.delay_s:.4e}",
                f"+ sharpness={sharpness:.3f} level={vdd_logic} ib_level={div_level:.4f}",
                "* the output buffer's bias input, held where its diode held it in the ring runs",
                f"vbuf ib_buf vss {buf_level:.4f}",
                *[line.replace(" vpl_load 0 ", " vpl_load vss ") for line in oscillator.loads],
            ]
            line = ".ends nilpace_settling"
        kept.append(line)
    if not any(line.startswith(".subckt nilpace_settling") for line in kept):
        raise MeasurementError("circuits/nilpace.spice holds no .subckt nilpace")
    return "\n".join(kept) + "\n"


def deck(corner, name, band, preset_code, oscillator, divider, enable_s, first_feedback_s, step_s,
         stop_s, alpha_code=ALPHA_DEFAULT):
    vl = corner.vdd_logic
    reference_start = first_feedback_s - step_s
    origin = first_feedback_s - divider.delay_s
    timing = Timing(enable_s, reference_start, origin, divider.delay_s, stop_s)
    top = corner.folder / f"{name}_top.spice"
    top.write_text(top_level(oscillator, divider, corner.target_hz, origin, vl))
    lines = [f"Nilpace settling run at N = {corner.ratio}",
             *includes(corner, stand_ins=("oscillator", "divider")),
             f".include {top}", *supplies(corner), *controls(corner, band, alpha_code)]
    lines += [
        "* reference, 100 MHz, through kit cells behind 50 ohm",
        f"brefsource refsource 0 v = {vl / 2} * (1 + tanh(117 * sin(6.283185307e8 * "
        f"(time - {reference_start:.6e}))))",
        "rrefsource refsource refdrive 50",
        "xrefa refbar refdrive vbench 0 sg13g2_inv_1",
        "xrefb ref refbar vbench 0 sg13g2_inv_2",
        # The PFD runs from the start with the pump off, so that the first-edge
        # flag has passed the logic's two flops when acquisition begins.
        "* loop closes at the enable",
        step_source("pump_en_source", enable_s, rising=True, level=vl),
        step_source("rst_n_source", 0.5e-9, rising=True, level=vl),
        "xpumpen pump_en pump_en_source vbench 0 sg13g2_buf_1",
        "xrstn rst_n rst_n_source vbench 0 sg13g2_buf_1",
        *integral_lines(corner, name, preset_code, reset_s=0.3e-9),
        step_source("load", enable_s, rising=False, level=vl),
        "xpll vdda vddd 0 pd ref rst_n fb early up_first dn d0 d1 d2 d3 d4 d5 d6 d7",
        "+ b0 b1 b2 b3 b4 a0 a1 a2 pump_en r0 r1 en outp outn nilpace_settling",
        ".control",
        "set num_threads=1",
        "save v(ref) v(fb) v(xpll.phase) v(xpll.frequency)",
        f"tran 10p {stop_s:.6e} 0 {MAX_STEP_S:.4e}",
        f"wrdata {name}.txt v(ref) v(fb) v(xpll.phase) v(xpll.frequency)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", timing


def hold_currents(corner, band, oscillator, settings):
    """Current that bias, DAC and pump pull from the held tails, for each (code, pump) setting.

    pump is None for the pump off, or (up, dn). Returns the mean of the three
    tails for each setting.
    """
    name = "tail_hold"
    first_code, first_pump = settings[0]
    up, down = first_pump or (0, 0)
    lines = [f"Nilpace tails held by the ring stand-in at band {band}",
             *includes(corner, stand_ins=("oscillator",)), *supplies(corner), *controls(corner, band)]
    lines += [static_bit(f"d{k}", (first_code >> k) & 1, corner) for k in range(8)]
    lines += [static_bit("pump_en", first_pump is not None, corner), static_bit("up", up, corner),
              static_bit("dn", down, corner)]
    lines += [
        "xbandgap pd vbg vdda 0 bandgap",
        "xbias pd vbg tail0 tail1 tail2 tailr ib_sw ib_amp ib_div ib_buf ib_dac ib_pump vdda 0 bias",
        "xreplica tailr vpl ib_sw ib_amp vdda 0 replica",
        "xpump up dn pump_en a0 a1 a2 ib_pump idac_ref tail0 tail1 tail2 tailr vdda vddd 0 pump",
        "xdac d0 d1 d2 d3 d4 d5 d6 d7 ib_dac idac_ref tail0 tail1 tail2 tailr vdda vddd 0 dac",
        f"xoscillator tail0 tail1 tail2 phase frequency vdda 0 oscillator {oscillator.parameters(corner.target_hz)}",
        *oscillator.loads,
        "* bias inputs of the divide-by-2 and the output buffer, held where their diodes held them",
        f"vdiv ib_div 0 {oscillator.bias_levels_v[0]:.4f}",
        f"vbuf ib_buf 0 {oscillator.bias_levels_v[1]:.4f}",
        ".control",
        "set num_threads=1",
    ]
    level = corner.vdd_logic
    for code, pump in settings:
        up, down = pump or (0, 0)
        lines += [f"alter vd{k} dc = {level if (code >> k) & 1 else 0}" for k in range(8)]
        lines += [f"alter vpump_en dc = {level if pump is not None else 0}",
                  f"alter vup dc = {level if up else 0}", f"alter vdn dc = {level if down else 0}",
                  "op",
                  "echo hold_current = $&v.xoscillator.vsense0#branch $&v.xoscillator.vsense1#branch "
                  "$&v.xoscillator.vsense2#branch"]
    lines += [".endc", ".end"]
    log = run_deck(corner, name, "\n".join(lines) + "\n")
    rows = re.findall(r"^hold_current = (\S+) (\S+) (\S+)\s*$", log, re.MULTILINE)
    if len(rows) != len(settings):
        raise MeasurementError(f"{name}: {len(rows)} of {len(settings)} operating points printed their currents")
    currents = [float(np.mean([float(v) for v in row])) for row in rows]
    if not all(np.isfinite(currents)) or min(currents) <= 0:
        raise MeasurementError(f"{name}: unusable tail currents {currents}")
    return currents


UPDATE = re.compile(r"^integral_update (\S+) (\d+) (\d+) (\d) (\d)\s*$", re.MULTILINE)


def gear_trace(log_text):
    """(time_s, word, step, early, bbpd_sign) of every integral update the logic printed."""
    rows = [(float(t) * 1e-9, int(w), int(s), int(e), int(b)) for t, w, s, e, b in UPDATE.findall(log_text)]
    if not rows:
        raise MeasurementError("the integral path printed no update")
    return rows


@dataclass
class Settling:
    phase_error_ps: float
    phase_step_ps: float
    offsets_s: np.ndarray
    reference_edges: np.ndarray
    reference_delay_s: float
    trace: list


def feedback_edges(time, phase_cycles, f_nominal, origin_s, delay_s, ratio, start_s=0.0):
    """fb rising edges from the oscillator's phase, as the divider stand-in makes them.

    fb rises where f_nominal (t - origin - delay) + phase(t - delay) passes a
    multiple of ratio. The phase is smooth, so the edges are exact whatever
    the time step, where a crossing of the fb node itself is not.
    """
    time = np.asarray(time, dtype=float)
    phase_cycles = np.asarray(phase_cycles, dtype=float)
    grid = np.arange(max(time[0] + delay_s, start_s), time[-1], 1e-12)
    cycles = f_nominal * (grid - origin_s - delay_s) + np.interp(grid - delay_s, time, phase_cycles)
    if np.any(np.diff(cycles) <= 0):
        raise MeasurementError("the oscillator's phase does not advance")
    counts = np.arange(np.ceil(cycles[0] / ratio), np.floor(cycles[-1] / ratio) + 1) * ratio
    return np.interp(counts, cycles, grid)


def node_delay(node_edges, ideal_edges):
    """Median delay of a node's edges behind the ideal edges they follow."""
    node = np.asarray(node_edges, dtype=float)
    ideal = np.asarray(ideal_edges, dtype=float)
    if node.size == 0 or ideal.size == 0:
        raise MeasurementError("no edges to compare")
    index = np.clip(np.searchsorted(ideal, node), 1, ideal.size - 1)
    nearest = np.where(np.abs(ideal[index - 1] - node) <= np.abs(ideal[index] - node),
                       ideal[index - 1], ideal[index])
    return float(np.median(node - nearest))


def figures(corner, name, timing, log_text, cycles=20):
    """Edge offsets at the PLL's ref and fb pins from the enable to the end.

    The ideal edges (the reference source's, and fb from the phase) are moved
    by the median delay of the pins behind them, so the offsets keep a
    picosecond's precision while the time step around an edge is coarse.
    """
    data = read_wrdata(corner.folder / f"{name}.txt", ["ref", "fb", "phase", "frequency"])
    half = corner.vdd_logic / 2
    period = 1 / REFERENCE_HZ
    stop = data["ref"][0][-1]
    ideal_reference = timing.reference_start_s + period * np.arange(
        np.ceil(-timing.reference_start_s / period), np.floor((stop - timing.reference_start_s) / period) + 1)
    ideal_reference = ideal_reference[ideal_reference > 0]
    ideal_feedback = feedback_edges(*data["phase"], corner.target_hz, timing.origin_s, timing.delay_s,
                                    corner.ratio)
    reference_delay = node_delay(crossings(*data["ref"], half), ideal_reference)
    feedback_delay = node_delay(crossings(*data["fb"], half), ideal_feedback)
    reference = ideal_reference + reference_delay
    feedback = ideal_feedback + feedback_delay
    reference = reference[(reference > timing.enable_s) & (reference < stop - 2e-9)]
    if reference.size < cycles + 1:
        raise MeasurementError(f"{reference.size} reference edges after the loop closed, need {cycles + 1}")
    offsets = phase.edge_offsets(reference, feedback)
    error = phase.phase_error_ps(reference, feedback, cycles=cycles)
    return Settling(error, float(offsets[0] * 1e12), offsets, reference, reference_delay, gear_trace(log_text))


def gear_summary(trace, one_lsb=ONE_LSB_STEP):
    """What the gear did: handover time, halvings and the last step, from the update trace."""
    steps = [row[2] for row in trace]
    handover = next((row[0] for row in trace if row[4] == 1), None)
    halvings = sum(1 for a, b in zip(steps, steps[1:]) if b < a)
    return {
        "handover_ns": handover * 1e9 if handover is not None else float("nan"),
        "halvings": halvings,
        "last_step_lsb": steps[-1] / one_lsb,
        "first_step_lsb": steps[0] / one_lsb,
        "updates": len(trace),
    }


def write_offsets(corner, settled, name="settling_offsets.csv"):
    """Edge offset of every cycle after the enable, and the integral's updates beside them."""
    lines = ["cycle,reference_s,offset_ps"]
    lines += [f"{k},{t:.6e},{o * 1e12:.3f}" for k, (t, o) in enumerate(zip(settled.reference_edges,
                                                                          settled.offsets_s))]
    (corner.folder / name).write_text("\n".join(lines) + "\n")
    rows = ["time_s,word,step,early,bbpd_sign"] + [f"{t:.6e},{w},{s},{e},{b}" for t, w, s, e, b in settled.trace]
    (corner.folder / "settling_gear.csv").write_text("\n".join(rows) + "\n")
