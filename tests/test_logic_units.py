import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "rtl"


def run_unit(bench, sources, tmp_path, *plusargs):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    binary = tmp_path / f"{bench}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *(str(RTL / name) for name in sources),
                    str(BENCHES / f"{bench}.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True,
                            check=True, timeout=600)
    return result.stdout


def assert_no_failures(output):
    match = re.search(r"^(\d+) failures$", output, re.MULTILINE)
    assert match, f"the bench printed no failure count:\n{output}"
    assert "FAIL" not in output and match.group(1) == "0", output


def test_band_search_finds_the_nearest_band(tmp_path):
    output = run_unit("tb_band_search", ["band_search.sv"], tmp_path)
    assert_no_failures(output)
    assert "on band 17: band 17 count 64" in output
    assert "fixed band 7: band 7 count 48" in output


def test_lock_detect_rules(tmp_path):
    assert_no_failures(run_unit("tb_lock_detect", ["lock_detect.sv"], tmp_path))


def test_lor_detect_rules(tmp_path):
    assert_no_failures(run_unit("tb_lor_detect", ["lor_detect.sv"], tmp_path))


@pytest.mark.parametrize("fb_half_ns", ["5.0", "9.0"])
def test_regs_write_read_and_refused_ratio(tmp_path, fb_half_ns):
    output = run_unit("tb_regs", ["regs.sv"], tmp_path, f"+fb_half_ns={fb_half_ns}")
    assert_no_failures(output)
    assert f"fb half period {float(fb_half_ns):.2f} ns" in output


def test_regs_bench_fails_when_fb_is_too_slow_for_the_port(tmp_path):
    # at 36 MHz the synchroniser lags a whole sclk bit, so reads must go wrong
    output = run_unit("tb_regs", ["regs.sv"], tmp_path, "+fb_half_ns=14.0")
    match = re.search(r"^(\d+) failures$", output, re.MULTILINE)
    assert match and int(match.group(1)) > 0, output


# sequence of the top around an edge-by-edge test ring

@pytest.fixture(scope="module")
def sequence_binaries(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    folder = tmp_path_factory.mktemp("sequence")
    sources = [str(path) for path in sorted(RTL.glob("*.sv"))] + [str(BENCHES / "tb_sequence.sv")]
    binaries = {}
    for name, defines in (("default", []), ("slow_acquisition", ["-DSLOW_ACQUISITION"])):
        binaries[name] = folder / f"tb_sequence_{name}.vvp"
        subprocess.run(["iverilog", "-g2012", *defines, "-o", str(binaries[name]), *sources], check=True)
    return binaries


def run_sequence(binary, scenario):
    result = subprocess.run(["vvp", "-n", str(binary), f"+scenario={scenario}"], capture_output=True,
                            text=True, check=True, timeout=600)
    return result.stdout


@pytest.mark.parametrize("scenario", ["start", "late", "search", "holdover", "fast", "ratio", "ratio_first",
                                      "alpha_gear", "manual", "unlock"])
def test_sequence(sequence_binaries, scenario):
    assert_no_failures(run_sequence(sequence_binaries["slow_acquisition"], scenario))


@pytest.mark.parametrize("scenario", ["fast", "timeout"])
def test_sequence_failures_with_the_default_time_out(sequence_binaries, scenario):
    assert_no_failures(run_sequence(sequence_binaries["default"], scenario))


def test_holdover_figures(sequence_binaries):
    output = run_sequence(sequence_binaries["slow_acquisition"], "holdover")
    lor = re.search(r"lor ([\d.]+) periods after the last edge, pump off ([\d.]+) periods before it", output)
    assert lor, output
    assert float(lor.group(1)) < 8 and float(lor.group(2)) >= 1.0


def test_ratio_written_before_reset_release_starts_the_first_search(sequence_binaries):
    output = run_sequence(sequence_binaries["default"], "ratio_first")
    assert_no_failures(output)
    lock = re.search(r"lock at N = 28 ([\d.]+) us after rst_n release", output)
    assert lock and float(lock.group(1)) < 10.0, output


def test_start_locks_within_the_time_out(sequence_binaries):
    output = run_sequence(sequence_binaries["default"], "start")
    assert_no_failures(output)
    lock = re.search(r"lock at ([\d.]+) us, ([\d.]+) us after the pump opened", output)
    assert lock, output
    assert float(lock.group(1)) < 10.0 and float(lock.group(2)) < 4.0


def test_gear_count_follows_the_slope_count_and_the_pump_ratio(sequence_binaries):
    from loopmodel.loop import gear_cycles_for

    output = run_sequence(sequence_binaries["slow_acquisition"], "alpha_gear")
    assert_no_failures(output)
    rows = re.findall(r"gear slope_up (\d) mid (\d+) slope (\d+) alpha (\d) cycles (\d+)", output)
    assert len(rows) == 11, output
    for slope_up, mid, slope, alpha, cycles in rows:
        difference = int(slope) - int(mid) if slope_up == "1" else int(mid) - int(slope)
        assert int(cycles) == gear_cycles_for(difference, int(alpha)), (slope_up, mid, slope, alpha, cycles)
    measured = [int(row[4]) for row in rows[:8]]
    assert measured == sorted(measured, reverse=True) and measured[0] > measured[-1]
    # no slope and a slope of the wrong sign give the longest count, a steep one the shortest
    assert int(rows[8][4]) == int(rows[9][4]) == 48
    assert int(rows[10][4]) == gear_cycles_for(15, int(rows[10][3]))


# ceil(640 / ((c + 4) d)) + 14, at most 48: at code 6 and d = 6, 640 / 60 = 10.7 gives 11 + 14
@pytest.mark.parametrize("difference, alpha, cycles", [(8, 4, 24), (5, 4, 30), (6, 4, 28), (16, 4, 20),
                                                       (6, 6, 25), (8, 6, 22), (5, 6, 27), (3, 6, 36),
                                                       (8, 0, 34), (8, 7, 22), (0, 4, 48), (-3, 4, 48),
                                                       (1, 7, 48)])
def test_gear_count_table(difference, alpha, cycles):
    from loopmodel.loop import gear_cycles_for

    assert gear_cycles_for(difference, alpha) == cycles


def rtl_default(path, pattern):
    match = re.search(pattern, (RTL / path).read_text())
    assert match, f"rtl/{path} holds no {pattern!r}"
    return int(match.group(1))


def test_alpha_default_is_the_same_everywhere():
    from loopmodel.loop import GEAR_CYCLES, gear_cycles_for
    from loopmodel.parameters import ALPHA_DEFAULT, Parameters
    from nilpace import simulate

    reset = rtl_default("regs.sv", r"ALPHA_RESET\s*=\s*3'd(\d)")
    assert reset == 6
    assert ALPHA_DEFAULT == simulate.ALPHA_DEFAULT == reset
    fixture = (ROOT / "benches" / "logic" / "harness_fixture.sv").read_text()
    assert re.search(r"assign alpha\s*=\s*3'd(\d);", fixture).group(1) == str(reset)
    assert Parameters.__dataclass_fields__["alpha_default_code"].default == reset
    for deck in ("pulse.sp", "drift.sp", "core_pump.sp"):
        levels = dict(re.findall(r"^va(\d) a\d 0 (\S+)$", (ROOT / "benches" / deck).read_text(),
                                 re.MULTILINE | re.IGNORECASE))
        assert sorted(levels) == ["0", "1", "2"], deck
        assert sum(1 << int(bit) for bit, level in levels.items() if level != "0") == reset, deck
    # the integral's unconnected gear is the table's count at d = 6 and the reset code
    gear = rtl_default("integral_path.sv", r"gear_cycles\s*=\s*6'd(\d+)")
    assert gear == GEAR_CYCLES == gear_cycles_for(6, reset) == 25
