"""Wiring between the logic top (nilpace_logic) and the analog top level (.subckt nilpace)."""

from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP_LEVEL = ROOT / "circuits" / "nilpace.spice"
TOP_SUBCKT = "nilpace"


class WiringError(RuntimeError):
    """A top level that cannot be read, or a port that the wiring needs and does not find."""


@dataclass(frozen=True)
class Connection:
    logic: str
    direction: str
    side: str
    top: tuple
    polarity: str


# side: analog (a logic input driven by the top level), control (a logic output
# into the top level), shared (a chip pin that reaches both), pin (a chip pin
# that only the logic sees). Buses list their top-level ports from the MSB down.
WIRING = (
    Connection("ref_clk", "in", "analog", ("ref",), "same"),
    Connection("fb", "in", "analog", ("fb",), "same"),
    Connection("early", "in", "analog", ("early",), "same"),
    Connection("up_first", "in", "analog", ("up_first",), "same"),
    Connection("dn", "in", "analog", ("dn",), "same"),
    Connection("pd", "in", "shared", ("pd",), "same"),
    Connection("rst_n", "in", "pin", (), "none"),
    Connection("sclk", "in", "pin", (), "none"),
    Connection("csn", "in", "pin", (), "none"),
    Connection("mosi", "in", "pin", (), "none"),
    Connection("miso", "out", "pin", (), "none"),
    Connection("band", "out", "control", ("b4", "b3", "b2", "b1", "b0"), "same"),
    Connection("code", "out", "control", ("d7", "d6", "d5", "d4", "d3", "d2", "d1", "d0"), "same"),
    Connection("alpha", "out", "control", ("a2", "a1", "a0"), "same"),
    Connection("pump_en", "out", "control", ("pump_en",), "same"),
    Connection("pfd_reset", "out", "control", ("rst_n",), "inverted"),
    Connection("ratio", "out", "control", ("r1", "r0"), "same"),
    Connection("out_en", "out", "control", ("en",), "same"),
    Connection("lock", "out", "pin", (), "none"),
    Connection("lor", "out", "pin", (), "none"),
    Connection("cal_fail", "out", "pin", (), "none"),
)


def logical_lines(text):
    """SPICE lines with comments dropped and continuations joined, each with its first line number."""
    lines = []
    control = False
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        keyword = line.split()[0].lower()
        if keyword in (".control", ".endc"):
            control = keyword == ".control"
            continue
        if control:
            continue
        if line.startswith("+"):
            if not lines:
                raise WiringError(f"line {number}: a continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def subckt_ports(text, name=TOP_SUBCKT):
    """Port names of .subckt name in a SPICE text, in order, without its parameters."""
    found = []
    open_at = None
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if open_at is not None:
                raise WiringError(f"line {number}: .subckt inside the .subckt of line {open_at}")
            if len(words) < 2:
                raise WiringError(f"line {number}: .subckt without a name")
            open_at = number
            if words[1].lower() == name.lower():
                ports = [word for word in words[2:] if "=" not in word]
                if not ports or any(not port.replace("_", "").isalnum() for port in ports):
                    raise WiringError(f"line {number}: .subckt {name} has a garbled port list")
                if len(set(port.lower() for port in ports)) != len(ports):
                    raise WiringError(f"line {number}: .subckt {name} names a port twice")
                found.append((number, [port.lower() for port in ports]))
        elif keyword == ".ends":
            if open_at is None:
                raise WiringError(f"line {number}: .ends with no .subckt open")
            open_at = None
    if open_at is not None:
        raise WiringError(f".subckt of line {open_at} has no .ends")
    if not found:
        raise WiringError(f"no .subckt {name}")
    if len(found) > 1:
        raise WiringError(f".subckt {name} is defined {len(found)} times")
    return found[0][1]


def top_ports(path=TOP_LEVEL, name=TOP_SUBCKT):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WiringError(f"cannot read {path}: {error}") from None
    try:
        return subckt_ports(text, name)
    except WiringError as error:
        raise WiringError(f"{path}: {error}") from None


def missing_ports(ports, side):
    """Connections of one side whose top-level ports are not all among ports, as (logic, [missing])."""
    present = {port.lower() for port in ports}
    result = []
    for connection in WIRING:
        if connection.side != side:
            continue
        absent = [port for port in connection.top if port not in present]
        if absent:
            result.append((connection.logic, absent))
    return result


def analog_feeds(ports):
    """Each logic input that the analog side drives, with its top-level port, or None where the top
    level has no such port and a chip built from these views ties the input low."""
    present = {port.lower() for port in ports}
    return {connection.logic: (connection.top[0] if connection.top[0] in present else None)
            for connection in WIRING if connection.side == "analog"}
