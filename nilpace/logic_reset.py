"""Reset test of the logic top in Icarus: output bits left x or z by reset."""

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOP = "nilpace_logic"

OUTPUTS = {
    "miso": 1, "band": 5, "code": 8, "alpha": 3, "pump_en": 1, "pfd_reset": 1,
    "ratio": 2, "out_en": 1, "lock": 1, "lor": 1, "cal_fail": 1,
}

# The bench first asserts pd and rst_n with both clocks stopped, as after power-up,
# so only the asynchronous reset can define the outputs. It then starts the clocks,
# releases pd and rst_n in turn, and looks again each time. A bit counts once if it
# is x or z at any look.
BENCH = """`timescale 1ns/1ps
module tb_logic_reset;
    logic fb = 0, ref_clk = 0, rst_n = 1, pd = 0, running = 0;
    logic early = 0, up_first = 0, dn = 0, sclk = 0, csn = 1, mosi = 0;
{declarations}
    {top} dut (.fb(fb), .ref_clk(ref_clk), .rst_n(rst_n), .pd(pd), .early(early),
        .up_first(up_first), .dn(dn), .sclk(sclk), .csn(csn), .mosi(mosi),
{connections});

    always #5 if (running) ref_clk = ~ref_clk;
    initial begin
        #1.3;
        forever #5 if (running) fb = ~fb;
    end

    task automatic look;
{looks}
    endtask

    initial begin
        #1 pd = 1;
        rst_n = 0;
        #50 look;
        running = 1;
        #200 look;
        pd = 0;
        #200 look;
        rst_n = 1;
        #2000 look;
{reports}
        $finish;
    end
endmodule
"""


class ResetTestError(RuntimeError):
    pass


def bench_text():
    declarations = "\n".join(
        f"    wire [{width - 1}:0] {name};\n    logic [{width - 1}:0] {name}_unknown = '0;"
        for name, width in OUTPUTS.items())
    connections = ",\n".join(f"        .{name}({name})" for name in OUTPUTS)
    looks = "\n".join(
        f"        for (int i = 0; i < {width}; i++) if ($isunknown({name}[i])) {name}_unknown[i] = 1;"
        for name, width in OUTPUTS.items())
    reports = "\n".join(
        f'        $display("output {name} unknown_bits %0d", $countones({name}_unknown));'
        for name in OUTPUTS)
    total = " + ".join(f"$countones({name}_unknown)" for name in OUTPUTS)
    reports += f'\n        $display("unknown_bits %0d", {total});'
    return BENCH.format(top=TOP, declarations=declarations, connections=connections,
                        looks=looks, reports=reports)


def parse(output):
    """Total of unknown output bits from the bench's printout, every output accounted for."""
    per_output = dict(re.findall(r"^output (\w+) unknown_bits (\d+)$", output, re.MULTILINE))
    missing = [name for name in OUTPUTS if name not in per_output]
    if missing:
        raise ResetTestError(f"the reset bench printed nothing for {', '.join(missing)}")
    total = re.search(r"^unknown_bits (\d+)$", output, re.MULTILINE)
    if total is None:
        raise ResetTestError("the reset bench printed no total")
    counts = {name: int(value) for name, value in per_output.items()}
    if sum(counts.values()) != int(total.group(1)):
        raise ResetTestError("the reset bench's total does not match its outputs")
    for name, count in counts.items():
        if count > OUTPUTS[name]:
            raise ResetTestError(f"{count} unknown bits reported for the {OUTPUTS[name]}-bit output {name}")
    return int(total.group(1))


def reset_unknowns(sources=None):
    """Output bits of the logic top that are x or z during or after reset.

    Raises ResetTestError when a source is missing, Icarus is absent or the compile
    or run fails.
    """
    sources = [Path(path) for path in (sources if sources is not None else sorted(RTL.glob("*.sv")))]
    if not sources:
        raise ResetTestError("no RTL sources given")
    absent = [str(path) for path in sources if not path.is_file()]
    if absent:
        raise ResetTestError(f"missing RTL source: {', '.join(absent)}")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"Icarus Verilog is not installed ({tool} not found)")

    with tempfile.TemporaryDirectory(prefix="logic_reset_") as folder:
        bench = Path(folder) / "tb_logic_reset.sv"
        bench.write_text(bench_text())
        binary = Path(folder) / "tb_logic_reset.vvp"
        compiled = subprocess.run(
            ["iverilog", "-g2012", "-s", "tb_logic_reset", "-o", str(binary), *map(str, sources), str(bench)],
            capture_output=True, text=True)
        if compiled.returncode != 0:
            raise ResetTestError(f"Icarus could not compile the top:\n{compiled.stderr.strip()}")
        try:
            run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300)
        except subprocess.TimeoutExpired as error:
            raise ResetTestError("the reset bench timed out") from error
        if run.returncode != 0:
            raise ResetTestError(f"the reset bench failed:\n{run.stderr.strip()}")
    return parse(run.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=RTL, help="folder holding the logic's .sv sources")
    arguments = parser.parse_args(argv)
    try:
        count = reset_unknowns(sorted(arguments.rtl.glob("*.sv")))
    except ResetTestError as error:
        print(f"logic reset test failed: {error}", file=sys.stderr)
        return 1
    print(f"reset_unknowns = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
