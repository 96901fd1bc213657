"""ngspice runs behind the jitter estimate: kicks, steps and .noise of the ring deck."""

import re

import numpy as np

from loopmodel.jitter import HARMONICS, TAILS, Measurement, fourier_fit

from .pool import Pool
from .ring_points import ring_deck
from .simulate import initial_solution, run_deck
from .waveform import MeasurementError, crossings, read_wrdata

# ring nodes held at the points of the cycle, by their names in the ring deck
HELD = {"ckp": "ckp", "ckn": "ckn", "bufp": "bufp", "bufn": "bufn",
        "ring3p": "xring.ring3p", "ring3n": "xring.ring3n",
        "tail0": "ringtail0", "tail1": "ringtail1", "tail2": "ringtail2", "vpl": "vpl"}

# charge kicks
KICK_CHARGE_C = 2e-15
KICK_RISE_S = 2e-12
KICK_FLAT_S = 2e-12
KICK_PLAN = (("output", 1, 14), ("tail", 1, 14), ("output", 2, 4), ("tail", 2, 3))
KICK_NODES = {"output": "ckp", "tail": "ringtail0"}
# Each kind steps its own target phase by the golden ratio of a cycle, which
# spreads any number of kicks evenly over the cycle.
GOLDEN = (np.sqrt(5) - 1) / 2
LEAST_SPACING_CYCLES = 1.5
FIRST_KICK_S = 2.5e-9
# The shift after a kick settles within 3% in a cycle, then creeps by about
# 2% a cycle as the bias network recovers. Each step is read from the edges
# of the last 0.6 cycle before the next kick.
SETTLED_CYCLES = 0.6
STEPS_PER_CYCLE = 50
# a double kick may miss the single kicks' fit by this share of the fit's peak
LINEARITY_TOLERANCE = 0.2

# sensitivity steps after the kicks, in the reference run only
SEGMENT_S = 1.2e-9
SETTLE_S = 0.4e-9
VPL_STEP_A = 20e-6
TAIL_STEP_A = 40e-6

# the replica's load: its PMOS and its rppd, by their names in the netlist
LOAD_CURRENTS = {"pmos": "@n.xreplica.xm0.nsg13_lv_pmos[ids]", "rppd": "@n.xreplica.xrp.nr1[ibody]"}

# .noise
HELD_POINTS = 8
NOISE_POINTS_PER_DECADE = 5
NOISE_START_HZ = 1e3
NOISE_STOP_HZ = 1e10


def kick_schedule(frequency_hz):
    """Kick times, kinds and charges, the kinds interleaved evenly in time.

    Each kick lands at its kind's next target phase, at least
    LEAST_SPACING_CYCLES after the one before, counted on the nominal period.
    """
    order = []
    for kind, size, count in KICK_PLAN:
        order += [((k + 0.5) / count, kind, size) for k in range(count)]
    order.sort()
    period = 1 / frequency_hz
    taken = {}
    schedule = []
    cycle = 0.0
    for _, kind, size in order:
        offset = 0.25 if size == 1 else 0.6
        target = (offset + taken.get((kind, size), 0) * GOLDEN) % 1.0
        taken[kind, size] = taken.get((kind, size), 0) + 1
        at = np.floor(cycle) + target
        if schedule:
            while at < cycle + LEAST_SPACING_CYCLES:
                at += 1
        cycle = at
        schedule.append((FIRST_KICK_S + at * period, kind, size * KICK_CHARGE_C))
    return schedule


def kick_source(name, node, kicks):
    """One PWL current source into node for all kicks of that node; amplitude 0 keeps the breakpoints."""
    points = [(0.0, 0.0)]
    for at, charge in kicks:
        level = charge / (KICK_RISE_S + KICK_FLAT_S)
        start = at - KICK_FLAT_S / 2 - KICK_RISE_S
        points += [(start, 0.0), (start + KICK_RISE_S, level), (start + KICK_RISE_S + KICK_FLAT_S, level),
                   (start + 2 * KICK_RISE_S + KICK_FLAT_S, 0.0)]
    body = " ".join(f"{t:.6e} {v:.6e}" for t, v in points)
    return f"i{name} 0 {node} pwl({body})"


def smooth_pulse(name, node, start_s, stop_s, current_a, width_s=50e-12):
    """A current pulled from node between start and stop, with tanh edges and no breakpoint."""
    return (f"b{name} {node} 0 i = {current_a / 2:.4e} * (tanh((time - {start_s:.6e}) / {width_s:.2e})"
            f" - tanh((time - {stop_s:.6e}) / {width_s:.2e}))")


def deck_body(corner, name, band, code):
    """The ring deck of the ring bench without its control section."""
    text = ring_deck(corner, name, band, code, 1e-9)
    body, _, _ = text.partition(".control")
    if not body.strip():
        raise MeasurementError("the ring deck holds no circuit")
    return body


SAVED = ["difference", *HELD, "sense0", "sense1", "sense2"]


def transient(corner, name, band, code, frequency_hz, kicks, sensitivity, stop_s):
    """The free-running ring with kicks (amplitude 0 in the reference) and, in the reference, the steps."""
    lines = [deck_body(corner, name, band, code)]
    for kind, node in KICK_NODES.items():
        lines.append(kick_source(f"kick_{kind}", node,
                                 [(at, charge if kicks else 0.0) for at, k, charge in kick_schedule(frequency_hz)
                                  if k == kind]))
    if sensitivity:
        start = sensitivity_start(frequency_hz)
        lines.append(smooth_pulse("vplstep", "vpl", start + SEGMENT_S, start + 2 * SEGMENT_S, -VPL_STEP_A))
        for k in range(TAILS):
            lines.append(smooth_pulse(f"tailstep{k}", f"tail{k}", start + 3 * SEGMENT_S,
                                      start + 4 * SEGMENT_S, TAIL_STEP_A))
    vectors = ["v(ckp)-v(ckn)"] + [f"v({node})" for node in HELD.values()] + \
              [f"i(vsense{k})" for k in range(TAILS)]
    step = 1 / (frequency_hz * STEPS_PER_CYCLE)
    lines += [".control", "set num_threads=1",
              f"tran {step / 4:.4e} {stop_s:.4e} 0 {step:.4e}",
              f"wrdata {name}.txt {' '.join(vectors)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sensitivity_start(frequency_hz):
    last, _, _ = kick_schedule(frequency_hz)[-1]
    return last + 2 * LEAST_SPACING_CYCLES / frequency_hz


def kick_phases(edges, times, frequency_hz):
    """Phase of each time after the last rising edge before it."""
    index = np.searchsorted(edges, times) - 1
    if np.any(index < 0):
        raise MeasurementError("a kick comes before the ring's first rising edge")
    period = 1 / frequency_hz
    return 2 * np.pi * ((times - edges[index]) / period % 1.0)


def edge_shifts(reference, kicked):
    """Time shift of each kicked edge against the nearest reference edge of the same direction."""
    shifts = []
    for rising in (True, False):
        r = crossings(*reference, 0.0, rising=rising)
        k = crossings(*kicked, 0.0, rising=rising)
        if r.size < 4 or k.size < 4:
            raise MeasurementError("the ring does not run in the kick transients")
        nearest = np.clip(np.searchsorted(r, k), 1, r.size - 1)
        nearest = np.where(np.abs(r[nearest - 1] - k) < np.abs(r[nearest] - k), nearest - 1, nearest)
        shifts.append(np.column_stack([k, k - r[nearest]]))
    shifts = np.vstack(shifts)
    return shifts[np.argsort(shifts[:, 0])]


def phase_steps(shifts, kick_times, frequency_hz, stop_s):
    """Excess phase that each kick adds, from the edge shifts in the last cycle before the next kick.

    Returns the steps in radians and the shift before the first kick, which is
    the numerical floor of the pair of runs.
    """
    period = 1 / frequency_hz
    ends = list(kick_times[1:]) + [stop_s]
    margin = KICK_RISE_S * 2 + KICK_FLAT_S

    def settled(end):
        window = (shifts[:, 0] > end - SETTLED_CYCLES * period - margin) & (shifts[:, 0] < end - margin)
        if not np.any(window):
            raise MeasurementError(f"no ring edge in the settled window before {end * 1e9:.3f} ns")
        return float(np.mean(shifts[window, 1]))

    floor = settled(kick_times[0])
    levels = np.array([floor] + [settled(end) for end in ends])
    return -2 * np.pi * frequency_hz * np.diff(levels), floor


def check_linearity(single_phase, single, double_phase, double, harmonics, kind):
    """Double kicks per unit charge against the single kicks' fit at their phases."""
    fit = fourier_fit(single_phase, single, harmonics)
    peak = np.max(np.abs(fit(np.linspace(0, 2 * np.pi, 256))))
    miss = np.max(np.abs(np.asarray(double) - fit(double_phase))) / peak
    if miss > LINEARITY_TOLERANCE:
        raise MeasurementError(f"{kind} kicks of two sizes disagree by {miss:.0%} of the peak "
                               "sensitivity, so the response is not linear")
    return miss


def segment_frequency(edges, start, stop):
    """Frequency from the rising and falling crossings in a segment, half a period apart."""
    inside = edges[(edges > start + SETTLE_S) & (edges < stop)]
    if inside.size < 4:
        raise MeasurementError(f"fewer than four ring crossings between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return (inside.size - 1) / (2 * (inside[-1] - inside[0]))


def segment_mean(time, value, start, stop):
    window = (time > start + SETTLE_S) & (time < stop)
    return float(np.trapezoid(value[window], time[window]) / (time[window][-1] - time[window][0]))


def sensitivities(data, frequency_hz):
    """df/dVpl and df/dI from five segments: base, vpl step, base, tail step, base.

    A quadratic in time through the base segments removes the ring's slow drift.
    """
    time, difference = data["difference"]
    edges = np.sort(np.concatenate([crossings(time, difference, 0.0, rising=rising) for rising in (True, False)]))
    start = sensitivity_start(frequency_hz)
    bounds = [(start + k * SEGMENT_S, start + (k + 1) * SEGMENT_S) for k in range(5)]
    middle = np.array([(a + b) / 2 for a, b in bounds])
    frequency = np.array([segment_frequency(edges, a, b) for a, b in bounds])
    vpl = np.array([segment_mean(*data["vpl"], a, b) for a, b in bounds])
    current = np.array([np.mean([segment_mean(*data[f"sense{k}"], a, b) for k in range(TAILS)]) for a, b in bounds])

    def step(values, k):
        base = np.polyfit(middle[[0, 2, 4]], values[[0, 2, 4]], 2)
        return values[k] - np.polyval(base, middle[k])

    # each step moves both vpl and the tail current a little, so solve for both slopes
    moves = np.array([[step(vpl, 1), step(current, 1)], [step(vpl, 3), step(current, 3)]])
    if abs(moves[0, 0]) < 1e-4:
        raise MeasurementError(f"the vpl step moved vpl by only {moves[0, 0] * 1e3:.3f} mV")
    if abs(moves[1, 1]) < 0.5 * TAIL_STEP_A:
        raise MeasurementError(f"the tail step moved the tail current by only {moves[1, 1] * 1e6:.2f} uA")
    df_dvpl, df_dtail = np.linalg.solve(moves, [step(frequency, 1), step(frequency, 3)])
    return float(df_dvpl), float(df_dtail), float(vpl[0]), float(current[0])


def held_deck(corner, name, band, code, levels, nodeset, vpl_free):
    """The ring deck with its nodes held at the points of its cycle, for .noise.

    Each point is a noise run of its own, so every held level is altered
    between runs. KLU gives wrong .noise results, so the deck selects the
    sparse solver.
    """
    held = {k: v for k, v in HELD.items() if not (vpl_free and k == "vpl")}
    lines = [deck_body(corner, name, band, code)]
    lines += [f".nodeset v({node})={value:.6f}" for node, value in nodeset.items()]
    lines += [f"vhold_{key} {node} 0 dc {levels[0][key]:.6f}" for key, node in held.items()]
    # The sinks' current reaches the held tail through vsense0, so the sum of
    # the two is what the ring's own devices put into the tail node.
    lines += ["hout nout 0 vhold_ckp 1", "bring nring 0 v = i(vhold_tail0) + i(vsense0)",
              "bsum nsum 0 v = i(vsense0) + i(vsense1) + i(vsense2)",
              "* .noise needs an input source with an AC value, though only output noise is read",
              "vnoise_input noise_input 0 dc 0 ac 1"]
    return lines, held


def noise_line(output, point):
    """One .noise run; its spectrum is the plot before the integrated one that ngspice leaves current."""
    return (f"noise v({output}) vnoise_input dec {NOISE_POINTS_PER_DECADE} {NOISE_START_HZ:.0e} "
            f"{NOISE_STOP_HZ:.0e}\nsetplot previous\nwrdata noise_{output}_{point:02d}.txt onoise_spectrum\n"
            "destroy all")


def operating_start(corner, band, code, levels, nodeset):
    """The nodesets if the held deck's operating point solves directly with them, else none.

    At tt and fast the nodesets save seconds a run, and at fast the point is
    not found without them. At slow the direct solution from them meets a NaN
    in an HBT's self-heating, and gmin stepping from the nodesets took four
    times as long as from no nodesets at all.
    """
    trials = [("noise_probe", nodeset), ("noise_probe_free", {})]
    for name, start in trials:
        lines, _ = held_deck(corner, name, band, code, levels[:1], start, vpl_free=False)
        lines += [".options sparse", ".control", "set num_threads=1", "op", "print v(vpl)", ".endc", ".end"]
        try:
            text = run_deck(corner, name, "\n".join(lines) + "\n")
        except MeasurementError:
            continue
        if "gmin stepping" not in text or not start:
            return start
    return nodeset


def held_noise(corner, name, band, code, levels, nodeset):
    """Noise at the held points into the output node and from the ring's own devices into the tail.

    Every .noise run finds its operating point afresh, which is most of its
    time, so the deck keeps to two runs a point.
    """
    clear_spectra(corner.folder)
    lines, held = held_deck(corner, name, band, code, levels, nodeset, vpl_free=False)
    lines += [".options sparse", ".control", "set num_threads=1"]
    for point, values in enumerate(levels):
        lines += [f"alter vhold_{key} dc = {values[key]:.6f}" for key in held]
        for output in ("nout", "nring"):
            lines.append(noise_line(output, point))
    lines.append(noise_line("nsum", 0))
    lines += [".endc", ".end"]
    run_deck(corner, name, "\n".join(lines) + "\n")
    read = lambda output, point: noise_spectrum(corner.folder / f"noise_{output}_{point:02d}.txt")
    frequency = read("nout", 0)[0]
    spectra = {output: [read(output, p)[1] for p in range(len(levels))] for output in ("nout", "nring")}
    return frequency, spectra, read("nsum", 0)[1]


def replica_noise(corner, name, band, code, levels, nodeset, df_dvpl, df_dtail):
    """vpl with the replica loop closed and the ring held, and the frequency noise of vpl and the sinks together.

    The frequency node weights vpl and the sum of the tail sinks by the
    ring's sensitivities, so .noise keeps their correlation.
    """
    clear_spectra(corner.folder, ("vpl", "nfrequency"))
    lines, _ = held_deck(corner, name, band, code, levels[:1], nodeset, vpl_free=True)
    lines += [f"bfrequency nfrequency 0 v = {df_dvpl:.6e} * v(vpl) + {df_dtail / TAILS:.6e} * "
              "(i(vsense0) + i(vsense1) + i(vsense2))",
              ".options sparse", ".control", "set num_threads=1",
              "op", f"print {' '.join(LOAD_CURRENTS.values())}",
              noise_line("vpl", 0), noise_line("nfrequency", 0), ".endc", ".end"]
    text = run_deck(corner, name, "\n".join(lines) + "\n")
    frequency, vpl = noise_spectrum(corner.folder / "noise_vpl_00.txt")
    _, combined = noise_spectrum(corner.folder / "noise_nfrequency_00.txt")
    return frequency, vpl, combined, load_share(text)


def load_share(log_text):
    """PMOS share s of the replica load's current at the operating point.

    The replica loop sheds a dn pulse at the lowest DAC code from the PMOS
    alone, because the rppd's current is fixed by the swing, so s is the
    headroom of the proportional path. It is read from the op that the
    replica's noise run prints before its .noise.
    """
    currents = {}
    for key, vector in LOAD_CURRENTS.items():
        found = re.findall(rf"^{re.escape(vector)} = (\S+)$", log_text, re.MULTILINE)
        if len(found) != 1:
            raise MeasurementError(f"the replica noise run printed {vector} {len(found)} times, not once")
        try:
            currents[key] = abs(float(found[0]))
        except ValueError:
            raise MeasurementError(f"unreadable {vector}: {found[0]!r}") from None
    total = currents["pmos"] + currents["rppd"]
    if not (np.isfinite(total) and total > 0):
        raise MeasurementError("the replica load carries no current")
    return currents["pmos"] / total, currents["pmos"], currents["rppd"]


def clear_spectra(folder, outputs=("nout", "nring", "nsum")):
    """Remove spectra of an earlier run, so that a run that writes none cannot pass on old ones."""
    for output in outputs:
        for path in folder.glob(f"noise_{output}_*.txt"):
            path.unlink()


def noise_spectrum(path):
    """Frequency and power density (the square of what ngspice writes) of one noise run."""
    data = read_wrdata(path, ["spectrum"])
    frequency, density = data["spectrum"]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise MeasurementError(f"{path}: not a noise spectrum")
    return frequency, density ** 2


def held_levels(data, edges, before_s, frequency_hz):
    """Node voltages at HELD_POINTS evenly spaced points of the last whole cycle before before_s."""
    start = edges[edges < before_s - 1 / frequency_hz]
    if start.size < 2:
        raise MeasurementError("no whole ring cycle before the first kick")
    begin, end = start[-2], start[-1]
    times = begin + (end - begin) * np.arange(HELD_POINTS) / HELD_POINTS
    return [{key: float(np.interp(t, *data[key])) for key in HELD} for t in times], \
        list(2 * np.pi * np.arange(HELD_POINTS) / HELD_POINTS)


def nodesets(log_text):
    """Node voltages of the reference run's operating point, as nodesets for the held decks.

    The held decks found their operating point in a tenth of the time with them.
    """
    solution = initial_solution(log_text)
    return {node: value for node, value in solution.items()
            if re.fullmatch(r"[a-z0-9_.]+", node) and node not in HELD.values()}


def measure(corner, band, code, expected_hz=None, log=lambda message: None, pool=None):
    """Every run of the estimate at one corner, band and code, each in its own folder under the corner's.

    Without a pool the runs take one of their own.
    """
    if pool is None:
        with Pool(corner.folder) as own:
            return measure(corner, band, code, expected_hz, log, own)
    frequency = expected_hz or corner.target_hz
    kicks_end = sensitivity_start(frequency)
    stop = kicks_end + 5 * SEGMENT_S

    # reference and kicked transients
    reference_log, _ = pool.run([
        ("noise_reference", transient_run, corner, band, code, frequency, False, True, stop),
        ("noise_kicked", transient_run, corner, band, code, frequency, True, False, kicks_end)])
    return from_transients(corner, band, code, frequency, reference_log, log, pool)


def transient_run(folder, corner, band, code, frequency_hz, kicks, sensitivity, stop_s):
    """One of the pair of transients, named after its folder."""
    name = folder.name
    return run_deck(corner.within(folder), name,
                    transient(corner, name, band, code, frequency_hz, kicks, sensitivity, stop_s))


def from_transients(corner, band, code, frequency, reference_log, log, pool):
    """The figures of the kick pair and the steps, then the .noise runs."""
    schedule = kick_schedule(frequency)
    kicks_end = sensitivity_start(frequency)
    reference = read_wrdata(pool.folder / "noise_reference" / "noise_reference.txt", SAVED)
    kicked = read_wrdata(pool.folder / "noise_kicked" / "noise_kicked.txt", SAVED)

    time, difference = reference["difference"]
    edges = crossings(time, difference, 0.0)
    kick_times = np.array([at for at, _, _ in schedule])
    window = edges[(edges > FIRST_KICK_S / 2) & (edges < kicks_end)]
    if window.size < 10:
        raise MeasurementError("the reference ring does not run before the kicks")
    measured_hz = (window.size - 1) / (window[-1] - window[0])
    if abs(measured_hz / frequency - 1) > 0.1:
        raise MeasurementError(f"ring at {measured_hz / 1e9:.3f} GHz, over 10% from the "
                               f"{frequency / 1e9:.3f} GHz that the kicks were spaced for")

    kicked_time, kicked_difference = kicked["difference"]
    kicked_edges = crossings(kicked_time, kicked_difference, 0.0)
    shifts = edge_shifts((time, difference), (kicked_time, kicked_difference))
    steps, floor = phase_steps(shifts, kick_times, measured_hz, kicks_end)
    phases = kick_phases(kicked_edges, kick_times, measured_hz)

    kick_phase, kick_sensitivity, double_phase, double_sensitivity = {}, {}, {}, {}
    for kind in KICK_NODES:
        single = [k for k, (_, what, charge) in enumerate(schedule) if what == kind and charge == KICK_CHARGE_C]
        double = [k for k, (_, what, charge) in enumerate(schedule) if what == kind and charge > KICK_CHARGE_C]
        charge = np.array([c for _, _, c in schedule])
        kick_phase[kind] = phases[single].tolist()
        kick_sensitivity[kind] = (steps[single] / charge[single]).tolist()
        double_phase[kind] = phases[double].tolist()
        double_sensitivity[kind] = (steps[double] / charge[double]).tolist()
        miss = check_linearity(kick_phase[kind], kick_sensitivity[kind], double_phase[kind],
                               double_sensitivity[kind], HARMONICS[kind], kind)
        log(f"{kind} kicks: {len(single)} of {KICK_CHARGE_C * 1e15:.1f} fC and {len(double)} of "
            f"{2 * KICK_CHARGE_C * 1e15:.1f} fC, the larger within {miss:.1%} of the peak")
    log(f"kick pair: ring at {measured_hz / 1e9:.4f} GHz, edge shift before the first kick "
        f"{floor * 1e15:.1f} fs")

    # sensitivities from the reference run's steps
    df_dvpl, df_dtail, vpl, tail = sensitivities(reference, measured_hz)
    log(f"df/dVpl {df_dvpl / 1e9:.3f} GHz/V at vpl {vpl:.4f} V, df/dI {df_dtail / 1e9:.3f} MHz/mA "
        f"(every ring tail together) at {tail * 1e3:.3f} mA a tail")

    # noise at the held points, then the replica
    levels, point_phase = held_levels(reference, edges, FIRST_KICK_S, measured_hz)
    start = pool.call("noise_probe", lambda folder: operating_start(corner.within(folder), band, code, levels,
                                                                    nodesets(reference_log)))
    (noise_frequency, spectra, sink_sum), (_, vpl_noise, combined, share) = pool.run([
        ("noise_held", lambda folder: held_noise(corner.within(folder), "noise_held", band, code, levels, start)),
        ("noise_replica", lambda folder: replica_noise(corner.within(folder), "noise_replica", band, code, levels,
                                                       start, df_dvpl, df_dtail))])

    log(f"replica load: PMOS share s = {share[0]:.3f} of its current ({share[1] * 1e3:.3f} mA PMOS, "
        f"{share[2] * 1e3:.3f} mA rppd)")
    cpu = corner.cpu_seconds_of("noise_")
    log(f"noise runs: {sum(cpu.values()) / 60:.2f} CPU minutes")
    return Measurement(band, code, measured_hz, kick_phase, kick_sensitivity, double_phase, double_sensitivity,
                       point_phase, noise_frequency.tolist(), [s.tolist() for s in spectra["nout"]],
                       [s.tolist() for s in spectra["nring"]], sink_sum.tolist(), vpl_noise.tolist(),
                       combined.tolist(), float(df_dvpl), float(df_dtail), float(vpl), float(tail), float(floor), cpu,
                       name=str(corner.folder), load_share=float(share[0]))
