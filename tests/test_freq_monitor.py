import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "rtl" / "tb_freq_monitor.sv"


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    path = tmp_path_factory.mktemp("freq_monitor") / "tb_freq_monitor.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path), *map(str, sorted((ROOT / "rtl").glob("*.sv"))),
                    str(BENCH)], check=True)
    return path


def run(binary, **plusargs):
    arguments = [f"+{name}={value}" for name, value in plusargs.items()]
    result = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True,
                            check=True, timeout=600)
    windows = [(float(t), int(c), int(v)) for t, c, v in
               re.findall(r"^window at ([\d.]+) us: count (\d+) valid (\d)$", result.stdout, re.MULTILINE)]
    register = re.search(r"^register: count (\d+) valid (\d)$", result.stdout, re.MULTILINE)
    assert register, f"no register read in the output:\n{result.stdout}"
    return windows, (int(register.group(1)), int(register.group(2))), result.stdout


@pytest.mark.parametrize("period_ns, expected", [
    (10.0, 1024),                 # N = 32 at 3.2 GHz
    (32 / 3.0, 960),              # N = 32 at 3.0 GHz
    (28 / 4.2, 1536),             # N = 28 at 4.2 GHz, the search's fastest trial
    (20.0, 512),                  # a slow band
])
def test_count_over_1024_reference_cycles(binary, period_ns, expected):
    windows, register, output = run(binary, fb_period_ns=f"{period_ns:.12f}")
    assert len(windows) == 3, output
    assert all(count == expected and valid == 1 for _, count, valid in windows), output
    assert register == (expected, 1)


def test_reference_stopped_mid_window(binary):
    # the first window ends near 10.5 us, the reference stops in the second
    windows, register, output = run(binary, stop_ns="16000", run_us="25")
    assert [count for _, count, _ in windows] == [1024], output
    assert register == (1024, 0), output
    drop = re.search(r"^valid at ([\d.]+) us: 0, count 1024$", output, re.MULTILINE)
    assert drop and 16.0 < float(drop.group(1)) < 16.5, output


def test_reference_returns(binary):
    windows, register, output = run(binary, stop_ns="16000", back_ns="18000", run_us="40")
    assert [count for _, count, _ in windows] == [1024, 1024, 1024], output
    # a whole window after the return, and none during the gap
    assert 28.0 < windows[1][0] < 29.0, output
    assert register == (1024, 1)
