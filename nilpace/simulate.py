"""Corner settings, deck pieces and ngspice runs shared by the loop bench."""

import os
import re
import subprocess
import threading
from dataclasses import dataclass, field, replace
from pathlib import Path

from .waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_HZ = 100e6
FRACTION_BITS = 14
RATIO_BITS = {28: (0, 0), 30: (1, 0), 32: (0, 1)}
# the logic's reset code (ALPHA_RESET in rtl/regs.sv)
ALPHA_DEFAULT = 6
STEPS_PER_CYCLE = 50
RTL = ("rtl/integral.sv", "rtl/dsm.sv", "rtl/integral_path.sv", "benches/loop/integral_cosim.sv")
ACCOUNTS = threading.Lock()


@dataclass
class Corner:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    vdd_logic: float
    ratio: int
    cpu_seconds: dict = field(default_factory=dict)

    @property
    def target_hz(self):
        return self.ratio * REFERENCE_HZ

    @property
    def max_step(self):
        """Largest time step, a fiftieth of a period at the target frequency."""
        return 1 / (self.target_hz * STEPS_PER_CYCLE)

    def cpu_minutes(self, prefix=""):
        with ACCOUNTS:
            return sum(v for k, v in self.cpu_seconds.items() if k.startswith(prefix)) / 60

    def cpu_seconds_of(self, prefix):
        with ACCOUNTS:
            return {k: v for k, v in self.cpu_seconds.items() if k.startswith(prefix)}

    def charge(self, name, seconds):
        with ACCOUNTS:
            self.cpu_seconds[name] = self.cpu_seconds.get(name, 0.0) + seconds

    def within(self, folder):
        """The same corner with its runs in another folder, their CPU time still counted here."""
        return replace(self, folder=Path(folder))


def environment(arguments):
    """Corner settings from signoff's variables, or from the command line."""
    def value(name, fallback):
        text = os.environ.get(name) or fallback
        if text is None:
            raise MeasurementError(f"{name} is not set")
        return text

    header = Path(value("SIGNOFF_HEADER", arguments.header))
    netlist = Path(value("SIGNOFF_NETLIST", arguments.netlist))
    folder = Path(value("SIGNOFF_DIR", arguments.folder)).resolve()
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
    return Corner(header.resolve(), netlist.resolve(), folder, vdd, vdd_logic, ratio)


def ring_view(netlist_text):
    """"extracted" where the netlist's ring came from its layout, else "schematic"."""
    return "extracted" if re.search(r"^\* ring, extracted by", netlist_text, re.MULTILINE) else "schematic"


class OperatingPointLost(MeasurementError):
    pass


OPERATING_POINT_LOST = re.compile(r"initial timepoint: trouble|operating point could not be simulated", re.IGNORECASE)
SHUNT = ".options gshunt=1e-12"
SOLVER = ".options klu"
RESISTOR_SHUNT = ".options rshunt=1e12"


def run_deck(corner, name, deck):
    """Run a deck from its plain operating point; return the log.

    At fast the first Newton step of a ring deck can end in NaN in the
    bandgap's self-heating, after which gmin, source and transient stepping all
    fail. Such a deck runs once more with 1e-12 S from every node to ground,
    which carries under 2 pA at the supply, and where that fails too and the
    deck has no .noise (which KLU breaks), once more with the KLU solver. The
    last try adds ngspice's rshunt, 1e12 Ohm from every node to ground, to the
    try before it: a ring point of the loop bench at fast (band 22, code 123,
    on the extracted ring) loses its operating point in the three tries before
    it and is solved with it.
    """
    title, _, body = deck.partition("\n")
    tries = [deck, f"{title}\n{SHUNT}\n{body}"]
    if not re.search(r"^\s*\.?noise\b", deck, re.MULTILINE | re.IGNORECASE):
        tries.append(f"{title}\n{SHUNT}\n{SOLVER}\n{body}")
    head = tries[-1].partition("\n")[2]
    tries.append(f"{title}\n{RESISTOR_SHUNT}\n{head}")
    for attempt, text in enumerate(tries, 1):
        try:
            return ngspice(corner, name, text)
        except OperatingPointLost:
            if attempt == len(tries):
                raise


def kick(node):
    """A short current pulse that starts the ring from its balanced operating point.

    An initial condition on the ring's outputs holds the bases of the next
    stages a volt above their emitters while gmin is stepped, and the
    operating point then fails at some corners.
    """
    return f"ikick {node} 0 pulse(0 200u 20p 10p 10p 50p)"


def initial_solution(log_text):
    """Node voltages of the initial transient solution that ngspice printed."""
    match = re.search(r"Initial Transient Solution\s*\n-+\s*\n\s*Node\s+Voltage\s*\n-+\s+-+\s*\n(.*?)\n\s*\n",
                      log_text, re.DOTALL)
    if not match:
        raise MeasurementError("the log holds no initial transient solution")
    solution = {}
    for line in match.group(1).splitlines():
        parts = line.split()
        if len(parts) == 2 and "#" not in parts[0]:
            try:
                solution[parts[0]] = float(parts[1])
            except ValueError:
                continue
    if not solution:
        raise MeasurementError("the initial transient solution lists no node")
    return solution


def ngspice(corner, name, deck):
    """Run one deck in the corner's folder; return its log text."""
    path = corner.folder / f"{name}.sp"
    path.write_text(deck)
    log = corner.folder / f"{name}.log"
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        environment["SPICE_USERINIT_DIR"] = str(spice_init(corner.folder))
    # ngspice's notes on stderr would otherwise land inside printed lines
    errors = corner.folder / f"{name}.err"
    with open(log, "w") as stream, open(errors, "w") as error_stream:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=corner.folder, env=environment,
                                   stdout=stream, stderr=error_stream)
        seconds, returncode = reap(process)
    corner.charge(name, seconds)
    text = log.read_text(errors="replace")
    both = text + "\n" + errors.read_text(errors="replace")
    # a run that a stop condition of the deck ended was interrupted on purpose
    stopped = re.search(r"condition met: stop", both)
    if returncode != 0 or re.search(r"^Error|aborted|timestep too small", both, re.MULTILINE | re.IGNORECASE) \
            or (not stopped and re.search(r"simulation interrupted", both, re.IGNORECASE)):
        tail = "\n".join(text.splitlines()[-8:] + errors.read_text(errors="replace").splitlines()[-8:])
        lost = OPERATING_POINT_LOST.search(both)
        failure = OperatingPointLost if lost else MeasurementError
        reason = f"{lost.group(0)}\n" if lost else ""
        raise failure(f"ngspice failed on {path.name} (exit {returncode}):\n{reason}{tail}")
    return text


def reap(process):
    """Wait for one child; returns its own CPU seconds and exit code.

    The usage comes from wait4 on that child alone. RUSAGE_CHILDREN before and
    after would also take in whatever runs other workers reaped meanwhile.
    """
    try:
        _, status, usage = os.wait4(process.pid, 0)
    except BaseException:
        process.kill()
        process.wait()
        raise
    process.returncode = os.waitstatus_to_exitcode(status)
    return usage.ru_utime + usage.ru_stime, process.returncode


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


def includes(corner, stand_ins=()):
    """Include lines for a deck: the corner header, the cells and any stand-ins."""
    lines = [f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / 'benches/behavioural' / (stand_in + '.spice')}" for stand_in in stand_ins]
    return lines


def supplies(corner):
    return [f"vdda vdda 0 {corner.vdd}",
            f"vddd vddd 0 {corner.vdd_logic}",
            f"vbench vbench 0 {corner.vdd_logic}"]


def static_bit(name, level, corner):
    return f"v{name} {name} 0 {corner.vdd_logic if level else 0}"


def band_bits(band):
    return [(band >> k) & 1 for k in range(5)]


def controls(corner, band, alpha_code=ALPHA_DEFAULT):
    """Static band, pump ratio, divide ratio and enables."""
    r0, r1 = RATIO_BITS[corner.ratio]
    lines = [static_bit(f"b{k}", bit, corner) for k, bit in enumerate(band_bits(band))]
    lines += [static_bit(f"a{k}", (alpha_code >> k) & 1, corner) for k in range(3)]
    lines += [static_bit("pd", 0, corner), static_bit("en", 1, corner),
              static_bit("r0", r0, corner), static_bit("r1", r1, corner)]
    return lines


def step_source(node, at_s, rising, level, width_s=15e-12):
    """A step with no corners, so it puts no breakpoint on the time axis."""
    sign = "" if rising else "-"
    return f"b{node} {node} 0 v = {level / 2} * (1 + tanh({sign}(time - {at_s:.6e}) / {width_s:.3e}))"


def compile_integral(corner, name, word, preset_step, track_step, acquire):
    """The integral path with its preset, built for d_cosim in the run folder."""
    binary = corner.folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", f"-Pintegral_cosim.PRESET_WORD={word}",
               f"-Pintegral_cosim.PRESET_STEP={preset_step}",
               f"-Pintegral_cosim.TRACK_STEP={track_step}",
               f"-Pintegral_cosim.ACQUIRE={int(acquire)}",
               "-o", str(binary)] + [str(ROOT / source) for source in RTL]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"iverilog failed:\n{result.stderr}")
    return binary


def integral_lines(corner, name, preset_code, reset_s=2e-9):
    """Integral path in Icarus behind bridges, its code into the DAC through 500 ohm.

    The deck drives the node load. d_cosim drives no code for the operating
    point, so each code line blends from the preset bit to the bridge over
    the first 0.3 ns. Without it the DAC started at code 0 and took 50 ns to
    reach the preset.
    """
    vl = corner.vdd_logic
    lines = [
        "* integral path in Icarus",
        step_source("intrst", reset_s, rising=True, level=vl),
        # One threshold: a time point between two thresholds gives an unknown
        # state, which the logic counted as a second rising edge.
        f".model todigital adc_bridge(in_low={vl / 2:.4f} in_high={vl / 2:.4f} "
        "rise_delay=10p fall_delay=10p)",
        f".model toanalog dac_bridge(out_low=0 out_high={vl} t_rise=30p t_fall=30p)",
        f".model integral d_cosim simulation=\"ivlng\" sim_args=[\"{name}.vvp\"]",
        # The logic takes the reference from the source side: a bridge on the
        # kit inverter's output collapsed the time step at the bench supply.
        "atodigital [fb refsource early intrst load up_first] [dfb dref dearly drst dload dfirst] todigital",
        "aintegral [dfb dref drst dearly dload dfirst] [q7 q6 q5 q4 q3 q2 q1 q0] integral",
        "atoanalog [q7 q6 q5 q4 q3 q2 q1 q0] [e7 e6 e5 e4 e3 e2 e1 e0] toanalog",
        "* code lines",
    ]
    # Kit buffers behind the bridge collapsed the time step at their supply in long runs.
    for k in range(8):
        bit = vl if (preset_code >> k) & 1 else 0
        lines += [f"bcode{k} c{k} 0 v = {bit} + (v(e{k}) - {bit}) * 0.5 * (1 + tanh((time - 0.3e-9) / 50e-12))",
                  f"rcode{k} c{k} d{k} 500"]
    return lines


def stdcell_files(corner):
    paths = []
    for line in corner.header.read_text().splitlines():
        match = re.match(r'\s*\.include\s+"?([^"\s]+)"?', line, re.IGNORECASE)
        if match and "stdcell" in match.group(1):
            paths.append(Path(match.group(1)))
    if not paths:
        raise MeasurementError(f"{corner.header} includes no standard-cell netlist")
    return paths
