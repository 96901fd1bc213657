import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from nilpace import logic_reset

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


# reset test of the top

TOP_SOURCE = ROOT / "rtl" / "nilpace_logic.sv"


def copy_rtl(tmp_path, drop_line=None):
    folder = tmp_path / "rtl"
    folder.mkdir()
    for source in (ROOT / "rtl").glob("*.sv"):
        (folder / source.name).write_text(source.read_text())
    if drop_line is not None:
        top = folder / TOP_SOURCE.name
        text = top.read_text()
        assert drop_line in text, f"{drop_line!r} is no longer in the top"
        top.write_text(text.replace(drop_line, ""))
    return folder


def test_reset_leaves_no_unknown_output():
    assert logic_reset.reset_unknowns() == 0


@pytest.mark.parametrize("drop_line, expected", [
    ("    assign pump_en   = sequencer_pump_en && !cut;\n", 1),
    ("    assign code      = code_select ? modulator_code : trial_code;\n", 8),
])
def test_reset_counts_an_undriven_output(tmp_path, drop_line, expected):
    folder = copy_rtl(tmp_path, drop_line)
    assert logic_reset.reset_unknowns(sorted(folder.glob("*.sv"))) == expected


def test_reset_fails_on_a_missing_source(tmp_path):
    folder = copy_rtl(tmp_path)
    with pytest.raises(logic_reset.ResetTestError, match="missing RTL source"):
        logic_reset.reset_unknowns([*sorted(folder.glob("*.sv")), folder / "absent.sv"])
    (folder / "dsm.sv").unlink()
    with pytest.raises(logic_reset.ResetTestError, match="could not compile"):
        logic_reset.reset_unknowns(sorted(folder.glob("*.sv")))


def test_reset_command_fails_without_printing_a_count(tmp_path):
    folder = copy_rtl(tmp_path)
    (folder / "regs.sv").unlink()
    result = subprocess.run([sys.executable, "-m", "nilpace.logic_reset", "--rtl", str(folder)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "reset_unknowns" not in result.stdout
    assert "regs" in result.stderr


def test_reset_command_prints_the_count():
    result = subprocess.run([sys.executable, "-m", "nilpace.logic_reset"], capture_output=True,
                            text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "reset_unknowns = 0"


def test_reset_fails_without_icarus(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic_reset.ResetTestError, match="not installed"):
        logic_reset.reset_unknowns()


def test_reset_bench_output_must_be_complete():
    complete = "\n".join(f"output {name} unknown_bits 0" for name in logic_reset.OUTPUTS)
    assert logic_reset.parse(complete + "\nunknown_bits 0\n") == 0
    with pytest.raises(logic_reset.ResetTestError, match="lock"):
        logic_reset.parse(complete.replace("output lock unknown_bits 0", "") + "\nunknown_bits 0\n")
    with pytest.raises(logic_reset.ResetTestError, match="total"):
        logic_reset.parse(complete)
    with pytest.raises(logic_reset.ResetTestError, match="does not match"):
        logic_reset.parse(complete.replace("output band unknown_bits 0", "output band unknown_bits 2")
                          + "\nunknown_bits 0\n")


# synthesis of the top

def synthesise(sources, top, tmp_path):
    if shutil.which("yosys") is None:
        pytest.fail("Yosys is not installed")
    script = (f"read_slang {' '.join(map(str, sources))} --top {top}; synth -top {top}; check -assert; "
              "select -assert-none t:$dlatch t:$adlatch t:$_DLATCH_*")
    return subprocess.run(["yosys", "-q", "-l", str(tmp_path / "yosys.log"), "-p", script],
                          capture_output=True, text=True, timeout=600)


def test_top_synthesises_without_latches(tmp_path):
    result = synthesise(sorted((ROOT / "rtl").glob("*.sv")), "nilpace_logic", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr


def test_synthesis_check_refuses_a_latch(tmp_path):
    source = tmp_path / "latch.sv"
    source.write_text("module latch (input logic enable, input logic d, output logic q);\n"
                      "    always_latch if (enable) q = d;\nendmodule\n")
    result = synthesise([source], "latch", tmp_path)
    assert result.returncode != 0
    assert "selection is not empty" in result.stdout + result.stderr
