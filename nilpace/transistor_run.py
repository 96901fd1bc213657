"""Whole transistor deck: ten cycles started in lock, and the whole lock run."""

import numpy as np

from . import lock_checks, phase, power, spur, stress
from .settling_run import Divider, node_delay
from .simulate import (REFERENCE_HZ, ROOT, controls, includes, integral_lines, kick, run_deck,
                       stdcell_files, step_source, supplies)
from .waveform import MeasurementError, crossings, read_wrdata, rise_times

TOP = ("xpll vdda vddd 0 pd ref rst_n fb early up_first dn d0 d1 d2 d3 d4 d5 d6 d7 "
       "b0 b1 b2 b3 b4 a0 a1 a2 pump_en r0 r1 en outp outn nilpace")
CYCLES_BEFORE_STEP = 3
CYCLES_AFTER_STEP = 7
STEP_S = 200e-12
PERIOD_S = 1 / REFERENCE_HZ
# the loop closes in the low half of the reference, after the edge it is phased to
CLOSE_AFTER_S = 0.75 * PERIOD_S
STEP_AFTER_S = (CYCLES_BEFORE_STEP + 0.75) * PERIOD_S
# fb edges from here to the close give the divider chain's delay and fb's rise
FREE_FROM_S = 10e-9
DIVIDER_RUN = "divider_timing"
# the divider run goes on this long past the close, so that its last edges before it are whole
DIVIDER_MARGIN_S = 1e-9
SAVED = ["v(ref)", "v(fb)", "v(xpll.ckp)", "v(xpll.ckn)", "i(vdda)", "i(vddd)", "v(start)", "v(stepped)"]
AFTER_HELD_S = (CYCLES_BEFORE_STEP + CYCLES_AFTER_STEP + 0.3) * PERIOD_S


def whole_deck(corner, name, band, preset_code, controls_lines, stop_s, save, writes, after_held_s=None):
    """Every block of circuits/ on transistors, the integral path in Icarus.

    With after_held_s the run ends that long after the held edge, or at stop_s.
    """
    lines = [f"Nilpace whole deck at N = {corner.ratio}", *includes(corner),
             f".include {ROOT / 'circuits/nilpace.spice'}", *supplies(corner),
             *controls(corner, band),
             *integral_lines(corner, name, preset_code),
             *controls_lines,
             "* reference and controls through kit cells behind 50 ohm",
             "rrefsource refsource refdrive 50",
             "xrefa refbar refdrive vbench 0 sg13g2_inv_1",
             "xrefb ref refbar vbench 0 sg13g2_inv_2",
             "xpumpen pump_en pump_en_source vbench 0 sg13g2_buf_1",
             "xrstn rst_n rst_n_source vbench 0 sg13g2_buf_1",
             TOP[:TOP.index(" b0")],
             "+" + TOP[TOP.index(" b0"):],
             "cloadp outp 0 50f",
             "cloadn outn 0 50f",
             kick("xpll.ckp"),
             ".control",
             "set num_threads=1",
             f"save {' '.join(save + (['v(held)'] if after_held_s else []))}",
             *(end_after_held(corner, stop_s, after_held_s) if after_held_s else
               [f"tran 5p {stop_s:.6e} 0 {corner.max_step:.4e}"]),
             *writes,
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def end_after_held(corner, stop_s, after_held_s):
    """Control lines that pause the run at the held edge and end it after_held_s later.

    The held edge comes up to a period after the arm time. The pause adds no
    node to the circuit, so the operating point stays as it was. The logic's
    flops can settle in either state there, and a change of solver (KLU)
    flipped them at the fast corner, which moved fb by 1.25 ns.
    """
    level = corner.vdd_logic / 2
    return [f"stop when v(held) > {level:.4f}",
            f"tran 5p {stop_s:.6e} 0 {corner.max_step:.4e}",
            "let paused = time[length(time) - 1]",
            f"if paused lt {stop_s - 1e-12:.6e}",
            f"  let finish = paused + {after_held_s:.6e}",
            "  delete all",
            "  stop when time > $&finish",
            "  resume",
            "end"]


def reference_lead(corner, periods=2, max_step_s=20e-12):
    """Delay from the reference source to the ref pin through the bench's kit buffers.

    The pin carries the PFD and the BBPD as its load, with fb and rst_n low.
    Edges take the steps they need, so the bound only spans the flat parts.
    """
    name = "reference_lead"
    vl = corner.vdd_logic
    start = 2e-9
    lines = [f"Nilpace reference buffers into the detectors", *includes(corner), *supplies(corner),
             f"brefsource refsource 0 v = {vl / 2} * (1 + tanh(117 * sin({2 * np.pi * REFERENCE_HZ:.9e} * "
             f"(time - {start:.6e}))))",
             "rrefsource refsource refdrive 50",
             "xrefa refbar refdrive vbench 0 sg13g2_inv_1",
             "xrefb ref refbar vbench 0 sg13g2_inv_2",
             "vfb fb 0 0",
             "vrst_n rst_n 0 0",
             "xpfd ref fb rst_n up dn up_first dn_logic vddd 0 pfd",
             "xbbpd ref fb early vddd 0 bbpd",
             ".control",
             "set num_threads=1",
             "save v(ref)",
             f"tran 5p {start + periods * PERIOD_S:.6e} 0 {max_step_s:.4e}",
             f"wrdata {name}.txt v(ref)",
             ".endc",
             ".end"]
    run_deck(corner, name, "\n".join(lines) + "\n")
    time, ref = read_wrdata(corner.folder / f"{name}.txt", ["ref"])["ref"]
    edges = crossings(time, ref, vl / 2)
    if edges.size < periods:
        raise MeasurementError(f"{name}: {edges.size} ref edges in {periods} periods")
    return node_delay(edges, start + PERIOD_S * np.arange(periods + 1))


def sequence_lines(corner, arm_s, step_s, lead_s, step_after_s=STEP_AFTER_S):
    """Reference, pump, PFD reset and logic load, all timed from the first fb edge after arm_s.

    The sine and cosine of the reference phase are tracked while fb is low
    and held from that edge on, so the reference's next rising edge comes one
    period after it. The source leads by lead_s, the delay of the bench's
    buffers to the ref pin. Flops clocked by fb then start the reference, the
    pump and the logic in the low half that follows, and advance the
    reference by step_s after step_after_s.
    """
    vl = corner.vdd_logic
    omega = 2 * np.pi * REFERENCE_HZ

    def flop(name, delay):
        return (f".model {name}_flop d_dff(clk_delay={delay:.4e} set_delay=10p reset_delay=10p "
                "rise_delay=10p fall_delay=10p)")

    return [
        "* sequence from the first fb edge after the arm time",
        step_source("arm", arm_s, rising=True, level=vl),
        "aarm [arm] [darm] todigital",
        flop("held", 10e-12),
        flop("release", CLOSE_AFTER_S - 2e-9),
        flop("start", CLOSE_AFTER_S),
        flop("stepped", step_after_s),
        "aheld darm dfb NULL NULL dheld NULL held_flop",
        "arelease darm dfb NULL NULL drelease NULL release_flop",
        "astart darm dfb NULL NULL dstart NULL start_flop",
        "astepped darm dfb NULL NULL dstepped NULL stepped_flop",
        "asequence [dheld drelease dstart dstepped] [held release start stepped] toanalog",
        "* reference phase tracked while fb is low, held from the edge",
        f"btrack track 0 v = 0.5 * (1 - tanh((v(fb) - {vl / 2}) / 0.02)) * (1 - v(held) / {vl})",
        f"bsine_hold 0 sine_held i = v(track) * (sin({omega:.9e} * time) - v(sine_held))",
        f"bcosine_hold 0 cosine_held i = v(track) * (cos({omega:.9e} * time) - v(cosine_held))",
        "csine sine_held 0 1p",
        "ccosine cosine_held 0 1p",
        "rsine sine_held 0 1e12",
        "rcosine cosine_held 0 1e12",
        f"bshift shift 0 v = {lead_s:.4e} + {step_s:.4e} * v(stepped) / {vl}",
        f"brefsource refsource 0 v = {vl / 2} * (1 + tanh(117 * (sin({omega:.9e} * (time + v(shift))) * "
        f"v(cosine_held) - cos({omega:.9e} * (time + v(shift))) * v(sine_held)))) * v(start) / {vl}",
        "bpump_en_source pump_en_source 0 v = v(start)",
        "brst_n_source rst_n_source 0 v = v(release)",
        f"bload load 0 v = {vl} - v(start)",
    ]


def held_edge(feedback_edges, arm_s):
    """The fb edge that the reference is phased to: the first after the arm time."""
    later = np.asarray(feedback_edges)[np.asarray(feedback_edges) > arm_s]
    if later.size == 0:
        raise MeasurementError(f"no fb edge after the arm time {arm_s * 1e9:.1f} ns")
    return float(later[0])


def ten_cycles(corner, band, word, arm_s, lead_s):
    """Run the whole deck from the trimmed word and close the loop in lock."""
    name = "ten_cycles"
    subcircuits = corner.netlist.read_text() + (ROOT / "circuits/nilpace.spice").read_text()
    for path in stdcell_files(corner):
        subcircuits += path.read_text()
    devices = stress.lv_devices(subcircuits, TOP + "\n")
    pairs, stress_lines = stress.control_lines(devices)
    # the stress is taken over the locked cycles before the step
    window = f"let window = (v(start) gt {corner.vdd_logic / 2}) * (v(stepped) lt {corner.vdd_logic / 2})"
    stress_lines = [line.replace("vecmax(abs(", "vecmax(window * abs(") for line in stress_lines]
    nodes = sorted({n for _, terminals in devices for n in terminals if n not in stress.GROUND})
    save = SAVED + [f"v({n})" for n in nodes]
    deck = ten_cycle_deck(corner, name, band, word, arm_s, lead_s, save, [window, *stress_lines], AFTER_HELD_S)
    log = run_deck(corner, name, deck)
    return log, pairs


def ten_cycle_deck(corner, name, band, word, arm_s, lead_s, save, measures, after_held_s):
    """The ten-cycle deck, ended after_held_s after the held edge.

    Only the saved vectors, the measures and the end differ between the
    ten-cycle run and the divider run, and none of them moves a time step, so
    both follow the same solution up to the end of the shorter.
    """
    code = round(word / 2 ** 14)
    sequence = sequence_lines(corner, arm_s, STEP_S, lead_s)
    return whole_deck(corner, name, band, code, sequence, arm_s + PERIOD_S + AFTER_HELD_S, save,
                      [f"wrdata {name}.txt v(ref) v(fb) v(xpll.ckp)-v(xpll.ckn) i(vdda) i(vddd)", *measures],
                      after_held_s=after_held_s)


def divider_run(corner, band, word, arm_s, lead_s):
    """The ten-cycle deck run only to just past the loop's close, for the divider chain's timing."""
    run_deck(corner, DIVIDER_RUN, ten_cycle_deck(corner, DIVIDER_RUN, band, word, arm_s, lead_s, SAVED, [],
                                                  CLOSE_AFTER_S + DIVIDER_MARGIN_S))


def ten_cycle_divider(corner, arm_s, name="ten_cycles"):
    """The divider chain's timing from the free-running part of a ten-cycle deck's waveform, on its own."""
    data = read_wrdata(corner.folder / f"{name}.txt", ["ref", "fb", "ring", "ia", "id"])
    half = corner.vdd_logic / 2
    feedback = crossings(*data["fb"], half)
    close = held_edge(feedback, arm_s) + CLOSE_AFTER_S
    return divider_timing(data["fb"], crossings(*data["ring"], 0.0), feedback, half, FREE_FROM_S, close)


def ten_cycle_figures(corner, arm_s, log, pairs):
    data = read_wrdata(corner.folder / "ten_cycles.txt", ["ref", "fb", "ring", "ia", "id"])
    half = corner.vdd_logic / 2
    reference = crossings(*data["ref"], half)
    feedback = crossings(*data["fb"], half)
    ring = crossings(*data["ring"], 0.0)
    edge = held_edge(feedback, arm_s)
    close = edge + CLOSE_AFTER_S
    reference = reference[reference > close]
    total = CYCLES_BEFORE_STEP + CYCLES_AFTER_STEP
    if reference.size < total:
        raise MeasurementError(f"{reference.size} reference edges after the loop closed, need {total}")
    reference = reference[:total]
    result = {"reference": reference, "close_s": close}

    # free-running slip from the ring over the reference period before the loop closed
    before = ring[(ring > close - PERIOD_S) & (ring < close)]
    result["ring_hz"] = lock_checks.frequency_hz(before)
    result["slip_s"] = lock_checks.slip_per_cycle(result["ring_hz"], corner.ratio, REFERENCE_HZ)
    result["divider"] = divider_timing(data["fb"], ring, feedback, half, FREE_FROM_S, close)

    # count over every fb period that ends after the loop closed
    closed = feedback[feedback > close - PERIOD_S]
    result["count_errors"], result["counts"] = lock_checks.count_errors(ring, closed, corner.ratio)

    # Offsets and the sign of each correction after the step. A cycle without
    # its fb edge within half a period is a slip: it counts as a sign error,
    # and the offsets stop there.
    offsets = nearest_offsets(reference, feedback)
    result["offsets"] = offsets
    after = offsets[CYCLES_BEFORE_STEP:]
    good = after[np.isfinite(after)]
    if good.size >= 2:
        errors, result["corrections"] = lock_checks.sign_errors(good, result["slip_s"])
    else:
        errors, result["corrections"] = 0, np.array([])
    result["sign_errors"] = errors + int(np.count_nonzero(~np.isfinite(after)))

    # spur and power over the whole cycles before the step
    start, end = reference[0], reference[CYCLES_BEFORE_STEP - 1]
    first = int(np.searchsorted(ring, start))
    ring_window = ring[first:first + int(round((end - start) * result["ring_hz"])) + 1]
    result["spur_dbc"] = spur.spur_from_edges_dbc(ring_window, REFERENCE_HZ)
    result["power_mw"] = power.power_mw({"vdda": (corner.vdd, *data["ia"]),
                                         "vddd": (corner.vdd_logic, *data["id"])}, start, end)
    result["lv_stress_v"], result["lv_stress_pair"] = stress.worst(pairs, log)
    return result


def divider_timing(fb, ring_edges, feedback_edges, half, start_s, stop_s):
    """The divider chain's delay and fb's 10-90% rise, from the free-running cycles between start_s and stop_s.

    The delay is read modulo a ring period, from the ring edge before each fb
    edge, and one period is added: the divide-by-2, converter, prescaler, flop
    and buffer take more than one, and a delay line shorter than the settling
    run's time step stalled it. A period more or less moves fb by its share of
    a frequency change, a few ps over an acquisition.
    """
    ring = np.asarray(ring_edges, dtype=float)
    feedback = np.asarray(feedback_edges, dtype=float)
    free = feedback[(feedback > start_s) & (feedback < stop_s)]
    ring = ring[(ring > start_s - 1e-9) & (ring < stop_s)]
    if free.size < 2 or ring.size < 3:
        raise MeasurementError(f"{free.size} fb edges and {ring.size} ring edges between "
                               f"{start_s * 1e9:.1f} and {stop_s * 1e9:.1f} ns, the divider is not running")
    before = ring[np.clip(np.searchsorted(ring, free) - 1, 0, None)]
    delay = float(np.median(free - before)) + 1 / lock_checks.frequency_hz(ring)
    time, value = fb
    window = (time > start_s) & (time < stop_s)
    rise = float(np.median(rise_times(time[window], value[window], 0.2 * half, 1.8 * half)))
    return Divider(delay, rise)


def nearest_offsets(reference_edges, feedback_edges):
    """fb minus ref at each reference edge, nan where no fb edge lies within half a period.

    Once an edge is missing the loop has slipped, so every later offset is nan too.
    """
    reference = np.asarray(reference_edges, dtype=float)
    feedback = np.asarray(feedback_edges, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise MeasurementError("no edges to pair")
    index = np.clip(np.searchsorted(feedback, reference), 1, max(feedback.size - 1, 1))
    before, after = feedback[index - 1], feedback[np.minimum(index, feedback.size - 1)]
    nearest = np.where(np.abs(before - reference) <= np.abs(after - reference), before, after)
    offsets = nearest - reference
    slipped = np.abs(offsets) >= PERIOD_S / 2
    # an fb edge shared by two reference edges is a slip too
    shared = np.concatenate([[False], np.diff(nearest) == 0])
    lost = np.cumsum(slipped | shared) > 0
    offsets[lost] = np.nan
    return offsets


def write_offsets(corner, result, name="ten_cycle_offsets.csv"):
    """Edge offset and correction of every cycle, for the comparison with the model."""
    lines = ["cycle,reference_s,offset_ps,correction_ps,after_step"]
    offsets, reference = result["offsets"], result["reference"]
    corrections = np.full(offsets.size, np.nan)
    corrections[CYCLES_BEFORE_STEP:CYCLES_BEFORE_STEP + result["corrections"].size] = result["corrections"]
    for k, (time, offset) in enumerate(zip(reference, offsets)):
        lines.append(f"{k},{time:.6e},{offset * 1e12:.3f},{corrections[k] * 1e12:.3f},"
                     f"{int(k >= CYCLES_BEFORE_STEP)}")
    lines.append(f"# slip_ps,{result['slip_s'] * 1e12:.4f}")
    (corner.folder / name).write_text("\n".join(lines) + "\n")


def whole_lock(corner, band, word, arm_s, cycles, step_s, lead_s):
    """The whole deck closed from the preset with the reference step_s ahead, acquiring."""
    name = "whole_lock"
    stop = arm_s + PERIOD_S + (cycles + 0.3) * PERIOD_S
    deck = whole_deck(corner, name, band, round(word / 2 ** 14),
                      sequence_lines(corner, arm_s, step_s, lead_s, step_after_s=0.25 * PERIOD_S),
                      stop, ["v(ref)", "v(fb)"], [f"wrdata {name}.txt v(ref) v(fb)"])
    log = run_deck(corner, name, deck)
    data = read_wrdata(corner.folder / f"{name}.txt", ["ref", "fb"])
    half = corner.vdd_logic / 2
    reference = crossings(*data["ref"], half)
    feedback = crossings(*data["fb"], half)
    reference = reference[(reference > held_edge(feedback, arm_s) + CLOSE_AFTER_S) & (reference < stop - 2e-9)]
    return phase.edge_offsets(reference, feedback), phase.phase_error_ps(reference, feedback), log
