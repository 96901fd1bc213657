"""Closed-loop run of the whole Nilpace deck in ngspice.

We first measure the ring at this corner, with the blocks that load its nodes
and tails, to pick the band and the integral word that put the output at
N x 100 MHz. A short open-loop run of the whole deck at that preset gives the
feedback edge times, so the reference can be placed 1 ns ahead of them. The
closed-loop run then releases the pump and the PFD at that edge and runs until
the step has settled, and the figures are taken from its last 20 reference
cycles.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import phase, power, spur, stress
from .waveform import MeasurementError, crossings, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_HZ = 100e6
FRACTION_BITS = 14
TRACK_STEP = 6

# 40 steps a cycle at 3.2 GHz. The ring runs, the open loop and the closed
# loop share it, and the preset is corrected from the open loop, so the
# integration's own frequency error cancels.
MAX_STEP = "7.8p"
RATIO_BITS = {28: (0, 0), 30: (1, 0), 32: (0, 1)}
BLOCKS = ("bandgap", "bias", "ring", "replica", "pump", "dac", "pfd", "bbpd",
          "div2", "cml2cmos", "prescaler", "swallow", "outbuf")
RTL = ("rtl/integral.sv", "rtl/dsm.sv", "rtl/integral_path.sv", "benches/loop/integral_cosim.sv")


@dataclass
class Corner:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    vdd_logic: float
    ratio: int
    behavioural: tuple = ()
    alpha_code: int = 4
    phase_step_s: float = 1e-9
    enable_s: float = 110e-9
    settle_cycles: int = 46
    cpu_seconds: list = field(default_factory=list)

    @property
    def target_hz(self):
        return self.ratio * REFERENCE_HZ


def environment(arguments):
    """Corner settings from signoff's variables, or from the command line."""
    def value(name, fallback):
        text = os.environ.get(name) or fallback
        if text is None:
            raise MeasurementError(f"{name} is not set")
        return text

    header = Path(value("SIGNOFF_HEADER", arguments.header))
    netlist = Path(value("SIGNOFF_NETLIST", arguments.netlist))
    folder = Path(value("SIGNOFF_DIR", arguments.folder))
    for path in (header, netlist):
        if not path.is_file():
            raise MeasurementError(f"{path}: no such file")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        vdd = float(value("SIGNOFF_VDD", arguments.vdd))
        vdd_logic = float(value("SIGNOFF_VDD_LOGIC", arguments.vdd_logic))
        ratio = int(value("SIGNOFF_DIVIDE_RATIO", arguments.ratio))
    except ValueError as error:
        raise MeasurementError(f"unreadable corner setting: {error}") from None
    if ratio not in RATIO_BITS:
        raise MeasurementError(f"divide ratio {ratio} is not one of {sorted(RATIO_BITS)}")
    behavioural = tuple(arguments.behavioural.split(",")) if arguments.behavioural else ()
    if behavioural == ("all",):
        behavioural = BLOCKS
    for block in behavioural:
        if block not in BLOCKS:
            raise MeasurementError(f"no behavioural stand-in for {block!r}")
    return Corner(header, netlist, folder, vdd, vdd_logic, ratio, behavioural)


# Ways to reach the operating point, tried in turn. The bandgap has a second,
# dead operating point, and Newton fell into it or failed for some codes and
# decks but not others, so a deck that finds no operating point is run again
# with the next way. The closed loop reuses the open loop's way, so that both
# start from the same point.
OPERATING_POINT = (
    (True, ".options noopiter"),
    (False, ""),
    (True, ""),
    (False, ".options noopiter"),
)
NO_OPERATING_POINT = re.compile(r"initial timepoint|operating point could not|Transient op failed")


def with_operating_point(deck, way, vbg_node):
    nodeset, options = OPERATING_POINT[way]
    lines = [options] if options else []
    if nodeset:
        lines.append(f".nodeset v({vbg_node})=0.81")
    return deck.replace("* operating point\n", "\n".join(lines) + "\n" if lines else "")


def run_deck(corner, name, deck, vbg_node, ways=None):
    """Run a deck, trying the ways to its operating point; return (log, way)."""
    failures = []
    for way in (range(len(OPERATING_POINT)) if ways is None else ways):
        try:
            return ngspice(corner, name, with_operating_point(deck, way, vbg_node)), way
        except MeasurementError:
            log = (corner.folder / f"{name}.log").read_text(errors="replace")
            if not NO_OPERATING_POINT.search(log):
                raise
            failures.append(str(way))
    raise MeasurementError(f"{name}: no operating point in any of the ways tried ({', '.join(failures)})")


def ngspice(corner, name, deck):
    """Run one deck in the corner's folder; return its log text."""
    path = corner.folder / f"{name}.sp"
    path.write_text(deck)
    log = corner.folder / f"{name}.log"
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        environment["SPICE_USERINIT_DIR"] = str(spice_init(corner.folder))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder, env=environment,
                                stdout=stream, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    corner.cpu_seconds.append(after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^Error|simulation interrupted|aborted", text,
                                           re.MULTILINE | re.IGNORECASE):
        tail = "\n".join(text.splitlines()[-15:])
        raise MeasurementError(f"ngspice failed on {path.name} (exit {result.returncode}):\n{tail}")
    return text


def spice_init(folder):
    """A .spiceinit loading the kit's compiled models, for runs outside signoff."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    models = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    missing = [name for name in models if not (kit / name).is_file()]
    if missing:
        raise MeasurementError(f"the kit's compiled models are missing from {kit}: {', '.join(missing)}")
    init = folder / "spiceinit"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                     + "".join(f"osdi {kit / name}\n" for name in models))
    return init


def includes(corner):
    cells = corner.folder / "cells_used.spice"
    cells.write_text(netlist_text(corner))
    lines = [f".include {corner.header}", f".include {cells}"]
    if corner.behavioural:
        lines.append(f".include {ROOT / 'benches/behavioural/digital_models.spice'}")
    for block in corner.behavioural:
        lines.append(f".include {ROOT / 'benches/behavioural' / (block + '.spice')}")
    return "\n".join(lines)


def netlist_text(corner):
    """Cells as signoff gives them, with behavioural stand-ins swapped in."""
    text = corner.netlist.read_text()
    for block in corner.behavioural:
        text = re.sub(rf"(?ims)^\.subckt\s+{block}\b.*?^\.ends\b[^\n]*\n?", "", text)
    return text


def supplies(corner):
    # rshunt lets the operating point converge at the cold corners
    return (".options rshunt=1e12\n"
            f"vdda vdda 0 {corner.vdd}\n"
            f"vddd vddd 0 {corner.vdd_logic}\n"
            f"vbench vbench 0 {corner.vdd_logic}\n")


def static_bit(name, level, corner):
    return f"v{name} {name} 0 {corner.vdd_logic if level else 0}"


def band_bits(band):
    return [(band >> k) & 1 for k in range(5)]


# ring measurement

def ring_deck(corner, band, code, stop_s):
    """Ring with everything on its nodes and tails, band and code static."""
    bits = band_bits(band)
    lines = [f"Nilpace ring at band {band}, code {code}", includes(corner), supplies(corner)]
    lines += [static_bit(f"b{k}", bits[k], corner) for k in range(5)]
    lines += [static_bit(f"d{k}", (code >> k) & 1, corner) for k in range(8)]
    lines += [static_bit(f"a{k}", (corner.alpha_code >> k) & 1, corner) for k in range(3)]
    lines += [static_bit("pd", 0, corner), static_bit("pump_en", 0, corner),
              static_bit("up", 0, corner), static_bit("dn", 0, corner), static_bit("en", 1, corner)]
    lines += [
        "xbandgap pd vbg vdda 0 bandgap",
        "xbias pd vbg tail0 tail1 tail2 tailr ib_sw ib_amp ib_div ib_buf ib_dac ib_pump vdda 0 bias",
        "xring tail0 tail1 tail2 vpl b0 b1 b2 b3 b4 ckp ckn bufp bufn vdda 0 ring",
        "xreplica tailr vpl ib_sw ib_amp vdda 0 replica",
        "xpump up dn pump_en a0 a1 a2 ib_pump idac_ref tail0 tail1 tail2 tailr vdda vddd 0 pump",
        "xdac d0 d1 d2 d3 d4 d5 d6 d7 ib_dac idac_ref tail0 tail1 tail2 tailr vdda vddd 0 dac",
        "xdiv2 ckp ckn d2p d2n ib_div vdda 0 div2",
        "xcml2cmos d2p d2n ck vdda vddd 0 cml2cmos",
        "xoutbuf bufp bufn en outp outn ib_buf vdda vddd 0 outbuf",
        "cloadp outp 0 50f",
        "cloadn outn 0 50f",
        "* operating point",
        ".ic v(ckp)=1.5 v(ckn)=1.2",
        ".control",
        "set num_threads=1",
        "save v(ckp) v(ckn)",
        f"tran 5p {stop_s:.4g} 0 {MAX_STEP}",
        "wrdata ring.txt v(ckp) v(ckn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ring_frequency(corner, band, code, stop_s=10e-9):
    text = ring_deck(corner, band, code, stop_s)
    run_deck(corner, f"ring_b{band:02d}_c{code:03d}", text, "vbg")
    data = read_wrdata(corner.folder / "ring.txt", ["ckp", "ckn"])
    time_s, positive = data["ckp"]
    _, negative = data["ckn"]
    difference = positive - negative
    edges = crossings(time_s, difference, 0.0)
    edges = edges[edges > 3.5e-9]
    # a start-up ring-down crosses zero too, so ask for a sustained swing
    swing = np.ptp(difference[time_s > stop_s - 2e-9])
    if edges.size < 10 or swing < 0.04:
        raise MeasurementError(f"ring at band {band} code {code}: {edges.size} edges and "
                               f"{swing * 1e3:.1f} mV of differential swing, not oscillating")
    return (edges.size - 1) / (edges[-1] - edges[0])


def choose_preset(corner, log):
    """Band and integral word for the target frequency, from ring runs at this corner."""
    target = corner.target_hz
    measured = {}

    def measure(band, code):
        if (band, code) not in measured:
            measured[band, code] = ring_frequency(corner, band, code)
            log(f"ring band {band:2d} code {code:3d}: {measured[band, code] / 1e9:.4f} GHz")
        return measured[band, code]

    # which end of the band code runs faster
    fast_band, slow_band = (31, 0) if measure(31, 128) > measure(0, 128) else (0, 31)
    if not measure(slow_band, 128) < target < measure(fast_band, 128):
        raise MeasurementError(
            f"{target / 1e9:.3f} GHz lies outside the bands at mid code "
            f"({measure(slow_band, 128) / 1e9:.3f} to {measure(fast_band, 128) / 1e9:.3f} GHz)")

    # binary search on the band, then the nearer neighbour
    slow, fast = slow_band, fast_band
    while abs(fast - slow) > 1:
        middle = (slow + fast) // 2
        if measure(middle, 128) < target:
            slow = middle
        else:
            fast = middle
    band = min((slow, fast), key=lambda b: abs(measure(b, 128) - target))

    # slope from two codes; the open loop corrects what is left
    f_low, f_high = measure(band, 64), measure(band, 192)
    if not f_low < f_high:
        raise MeasurementError(f"band {band}: frequency does not rise with DAC code")
    code = 64 + 128 * (target - f_low) / (f_high - f_low)
    if not 8 <= code <= 246:
        raise MeasurementError(f"band {band} needs code {code:.1f}, too near the end of the DAC")
    return band, int(round(code * 2 ** FRACTION_BITS)), measured


# whole deck

def loop_deck(corner, band, word, reference_start_s, stop_s, closed):
    """Whole deck; the reference starts at reference_start_s, the loop closes at enable_s."""
    bits = band_bits(band)
    r0, r1 = RATIO_BITS[corner.ratio]
    enable = corner.enable_s
    release = enable - 2e-9
    vl = corner.vdd_logic
    lines = [f"Nilpace loop at N = {corner.ratio}", includes(corner),
             f".include {ROOT / 'circuits/nilpace.spice'}", supplies(corner)]
    lines += [static_bit(f"b{k}", bits[k], corner) for k in range(5)]
    lines += [static_bit(f"a{k}", (corner.alpha_code >> k) & 1, corner) for k in range(3)]
    lines += [static_bit("pd", 0, corner), static_bit("en", 1, corner),
              static_bit("r0", r0, corner), static_bit("r1", r1, corner)]
    # Sources are smooth functions of time, so they put no breakpoint on the
    # time axis. With pulse and pwl corners the bridges' events collapsed the
    # time step at the kit cells' supply ("timestep too small").
    if closed:
        lines += [
            f"brefsource refsource 0 v = {vl / 2} * (1 + tanh(117 * sin(6.283185307e8 * "
            f"(time - {reference_start_s:.6e}))))",
            step_source("pump_en_source", enable, rising=True, level=vl),
            step_source("rst_n_source", release, rising=True, level=vl),
        ]
    else:
        lines += ["vrefsource refsource 0 0", "vpumpen pump_en_source 0 0", "vrstn rst_n_source 0 0"]
    lines += [
        "* reference and controls through kit cells behind 50 ohm",
        "rrefsource refsource refdrive 50",
        "xrefa refbar refdrive vbench 0 sg13g2_inv_1",
        "xrefb ref refbar vbench 0 sg13g2_inv_2",
        "xpumpen pump_en pump_en_source vbench 0 sg13g2_buf_1",
        "xrstn rst_n rst_n_source vbench 0 sg13g2_buf_1",

        "* integral path in Icarus",
        step_source("intrst", 5e-9, rising=True, level=vl),
        step_source("load", enable, rising=False, level=vl),
        f".model todigital adc_bridge(in_low={vl * 0.4:.3f} in_high={vl * 0.6:.3f} "
        "rise_delay=10p fall_delay=10p)",
        f".model toanalog dac_bridge(out_low=0 out_high={vl} t_rise=30p t_fall=30p)",
        ".model integral d_cosim simulation=\"ivlng\" sim_args=[\"integral.vvp\"]",
        # The logic takes the reference from the source side: a bridge on the
        # kit inverter's output collapsed the time step at the bench supply.
        "atodigital [fb refsource early intrst load] [dfb dref dearly drst dload] todigital",
        "aintegral [dfb dref drst dearly dload] [q7 q6 q5 q4 q3 q2 q1 q0] integral",
        "atoanalog [q7 q6 q5 q4 q3 q2 q1 q0] [e7 e6 e5 e4 e3 e2 e1 e0] toanalog",
    ]
    # The code bits reach the DAC through 500 ohm. Kit buffers behind the
    # bridge collapsed the time step at their supply in long runs.
    lines += [f"rcode{k} e{k} d{k} 500" for k in range(8)]
    lines += [
        "xpll vdda vddd 0 pd ref rst_n fb early up_first d0 d1 d2 d3 d4 d5 d6 d7",
        "+ b0 b1 b2 b3 b4 a0 a1 a2 pump_en r0 r1 en outp outn nilpace",
        "cloadp outp 0 50f",
        "cloadn outn 0 50f",
        # Hold the prescaler clock low for the operating point: the converter's
        # self-biased output sits at the TSPC's trip point, where Newton fails.
        "* operating point",
        ".ic v(xpll.ckp)=1.5 v(xpll.ckn)=1.2 v(xpll.ck)=0",
    ]
    return lines


def step_source(node, at_s, rising, level):
    """A 30 ps step with no corners."""
    sign = "" if rising else "-"
    return f"b{node} {node} 0 v = {level / 2} * (1 + tanh({sign}(time - {at_s:.6e}) / 15e-12))"


def compile_integral(corner, word):
    binary = corner.folder / "integral.vvp"
    command = ["iverilog", "-g2012", f"-Pintegral_cosim.PRESET_WORD={word}",
               f"-Pintegral_cosim.PRESET_STEP={TRACK_STEP}", f"-Pintegral_cosim.TRACK_STEP={TRACK_STEP}",
               "-o", str(binary)] + [str(ROOT / source) for source in RTL]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"iverilog failed:\n{result.stderr}")


def open_loop(corner, band, word):
    """First feedback edge after the loop would close, and the settled ring frequency."""
    stop = corner.enable_s + 14e-9
    lines = loop_deck(corner, band, word, 0.0, stop, closed=False)
    lines += [".control", "set num_threads=1", "save v(fb) v(xpll.ckp) v(xpll.ckn)",
              f"tran 5p {stop:.4e} 0 {MAX_STEP}", "wrdata open.txt v(fb) v(xpll.ckp) v(xpll.ckn)",
              ".endc", ".end"]
    _, way = run_deck(corner, "open_loop", "\n".join(lines) + "\n", "xpll.vbg")
    data = read_wrdata(corner.folder / "open.txt", ["fb", "ckp", "ckn"])
    edges = crossings(*data["fb"], corner.vdd_logic / 2)
    later = edges[edges > corner.enable_s + 2e-9]
    if later.size == 0:
        raise MeasurementError("no feedback edge after the loop would close: the divider is not running")
    time_s, positive = data["ckp"]
    _, negative = data["ckn"]
    ring = crossings(time_s, positive - negative, 0.0)
    ring = ring[(ring > corner.enable_s - 30e-9) & (ring <= corner.enable_s)]
    if ring.size < 20:
        raise MeasurementError(f"{ring.size} ring edges before the loop closes: not oscillating")
    return later[0], (ring.size - 1) / (ring[-1] - ring[0]), way


def corrected_word(corner, word, frequency_hz, slope_hz_per_code):
    """Word that moves the settled ring onto the target, by the DAC slope."""
    code = word / 2 ** FRACTION_BITS + (corner.target_hz - frequency_hz) / slope_hz_per_code
    if not 2 <= code <= 251:
        raise MeasurementError(f"corrected preset code {code:.2f} is outside the modulator's range")
    return int(round(code * 2 ** FRACTION_BITS))


def closed_loop(corner, band, word, first_feedback_s, way):
    """Run the closed loop; return the log and the waveforms."""
    reference_start = first_feedback_s - corner.phase_step_s
    stop = reference_start + corner.settle_cycles * 10e-9 + 1e-9
    lines = loop_deck(corner, band, word, reference_start, stop, closed=True)
    text = "\n".join(lines) + "\n"
    subcircuits = netlist_text(corner) + (ROOT / "circuits/nilpace.spice").read_text()
    for path in stdcell_files(corner):
        subcircuits += path.read_text()
    top = "xpll vdda vddd 0 pd ref rst_n fb early up_first d0 d1 d2 d3 d4 d5 d6 d7 " \
          "b0 b1 b2 b3 b4 a0 a1 a2 pump_en r0 r1 en outp outn nilpace\n"
    devices = stress.lv_devices(subcircuits, top)
    pairs, stress_lines = stress.control_lines(devices)
    nodes = sorted({n for _, terminals in devices for n in terminals if n not in stress.GROUND})
    save = " ".join(["v(ref)", "v(fb)", "v(xpll.ckp)", "v(xpll.ckn)", "i(vdda)", "i(vddd)"]
                    + [f"v({n})" for n in nodes])
    text += "\n".join([
        ".control", "set num_threads=1", f"save {save}", f"tran 5p {stop:.6e} 0 {MAX_STEP}",
        "wrdata loop.txt v(ref) v(fb) v(xpll.ckp) v(xpll.ckn) i(vdda) i(vddd)",
        *stress_lines, ".endc", ".end"]) + "\n"
    log, _ = run_deck(corner, "closed_loop", text, "xpll.vbg", ways=[way])
    return log, pairs, reference_start, stop


def stdcell_files(corner):
    paths = []
    for line in corner.header.read_text().splitlines():
        match = re.match(r'\s*\.include\s+"?([^"\s]+)"?', line, re.IGNORECASE)
        if match and "stdcell" in match.group(1):
            paths.append(Path(match.group(1)))
    if not paths:
        raise MeasurementError(f"{corner.header} includes no standard-cell netlist")
    return paths


def figures(corner, log, pairs, reference_start, stop):
    data = read_wrdata(corner.folder / "loop.txt", ["ref", "fb", "ckp", "ckn", "ia", "id"])
    half = corner.vdd_logic / 2
    reference_edges = crossings(*data["ref"], half)
    feedback_edges = crossings(*data["fb"], half)
    reference_edges = reference_edges[reference_edges > reference_start - 1e-9]
    if reference_edges.size < 21 or feedback_edges.size < 21:
        raise MeasurementError(f"{reference_edges.size} reference and {feedback_edges.size} feedback edges")
    result = {}
    nearest = feedback_edges[np.argmin(np.abs(feedback_edges - reference_edges[0]))]
    result["phase_step_ps"] = float((nearest - reference_edges[0]) * 1e12)
    result["phase_error_ps"] = phase.phase_error_ps(reference_edges, feedback_edges, cycles=20,
                                                    end_time=stop - 2e-9)
    window = reference_edges[reference_edges <= stop - 2e-9][-20:]
    offsets = phase.edge_offsets(window, feedback_edges)
    result["static_offset_ps"] = float(np.mean(offsets) * 1e12)

    # spur over a whole number of reference periods
    time_s, positive = data["ckp"]
    _, negative = data["ckn"]
    ring_edges = crossings(time_s, positive - negative, 0.0)
    periods = len(window) - 2
    ring_edges = ring_edges[(ring_edges >= window[0]) & (ring_edges < window[0] + periods / REFERENCE_HZ)]
    result["spur_dbc"] = spur.spur_from_edges_dbc(ring_edges, REFERENCE_HZ)

    start, end = window[0], window[-1]
    result["power_mw"] = power.power_mw({"vdda": (corner.vdd, *data["ia"]),
                                         "vddd": (corner.vdd_logic, *data["id"])}, start, end)
    volts, pair = stress.worst(pairs, log)
    result["lv_stress_v"] = volts
    result["lv_stress_nodes"] = f"{pair[0]} {pair[1]}"
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--folder")
    parser.add_argument("--vdd")
    parser.add_argument("--vdd-logic", dest="vdd_logic")
    parser.add_argument("--ratio")
    parser.add_argument("--behavioural", help="blocks to run as behavioural stand-ins, comma separated")
    arguments = parser.parse_args(argv)
    started = time.time()

    def log(message):
        print(f"# {message}", flush=True)

    try:
        corner = environment(arguments)
        band, word, measured = choose_preset(corner, log)
        log(f"preset band {band}, word {word} ({word / 2 ** FRACTION_BITS:.4f} LSB)")
        compile_integral(corner, word)
        first_feedback, settled, way = open_loop(corner, band, word)

        # The short ring runs end before the tails and the replica have
        # settled, so the word is corrected from the whole deck's ring
        # frequency just before the loop closes. The feedback edge moves by
        # about the frequency change times the time since the DAC took the word.
        slope = (measured[band, 192] - measured[band, 64]) / 128
        new_word = corrected_word(corner, word, settled, slope)
        shift = (settled - corner.target_hz) / corner.target_hz * (first_feedback - 25e-9)
        log(f"ring settled at {settled / 1e9:.5f} GHz, word corrected to {new_word} "
            f"({new_word / 2 ** FRACTION_BITS:.4f} LSB), feedback edge moved by {shift * 1e12:.0f} ps")
        word = new_word
        compile_integral(corner, word)
        run_log, pairs, reference_start, stop = closed_loop(corner, band, word, first_feedback + shift, way)
        result = figures(corner, run_log, pairs, reference_start, stop)
    except MeasurementError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    log(f"largest sg13_lv stress across {result.pop('lv_stress_nodes')}")
    result["preset_band"] = band
    result["preset_code"] = word / 2 ** FRACTION_BITS
    result["settled_ghz"] = settled / 1e9
    result["cpu_minutes"] = sum(corner.cpu_seconds) / 60
    result["wall_minutes"] = (time.time() - started) / 60
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
