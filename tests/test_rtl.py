import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / name for name in ("integral.sv", "dsm.sv", "integral_path.sv")]
COSIM = ROOT / "benches" / "loop" / "integral_cosim.sv"


def run_bench(name, tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    binary = tmp_path / f"{name}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES), str(COSIM),
                    str(ROOT / "tests" / "rtl" / f"{name}.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    return result.stdout


@pytest.mark.parametrize("bench", ["tb_integral", "tb_dsm", "tb_integral_path", "tb_integral_cosim"])
def test_rtl_bench(bench, tmp_path):
    output = run_bench(bench, tmp_path)
    match = re.search(r"(\d+) failures", output)
    assert match, f"{bench} printed no failure count:\n{output}"
    assert "FAIL" not in output and match.group(1) == "0", output


def test_update_rate_is_once_per_reference_cycle(tmp_path):
    output = run_bench("tb_integral_path", tmp_path)
    assert "1024 updates" in output
