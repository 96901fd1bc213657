import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from loopmodel.loop import IntegralWord, Mash11, agreement_pct, step_offsets
from loopmodel.parameters import DataError, ParameterError, nominal

ROOT = Path(__file__).resolve().parent.parent
WORD_MAX = (1 << 22) - 1

BENCH = """`timescale 1ns/1ps
module tb_model_match;
    logic clk = 0, rst_n = 0;
    logic update = 0, early = 0, ref_first = 0, acquire = 0, freeze = 0, load = 0, double_enable = 0;
    logic [21:0] preset_word = 0;
    logic [15:0] preset_step = 0, track_step = 0;
    logic [5:0] gear_cycles = 0;
    logic [21:0] word;
    logic [15:0] step;
    logic bbpd_sign, tracking, settled;
    logic [7:0] code;
    logic [79:0] stimulus [0:COUNT-1];

    integral u_integral (.clk(clk), .rst_n(rst_n), .update(update), .early(early), .ref_first(ref_first),
        .acquire(acquire), .freeze(freeze), .load(load), .preset_word(preset_word),
        .preset_step(preset_step), .track_step(track_step), .double_enable(double_enable),
        .gear_cycles(gear_cycles), .word(word), .step(step), .bbpd_sign(bbpd_sign), .tracking(tracking),
        .settled(settled));
    dsm u_dsm (.clk(clk), .rst_n(rst_n), .word(word), .code(code));

    always #5 clk = ~clk;

    initial begin
        $readmemh("stimulus.hex", stimulus);
        #12 rst_n = 1;
        for (int n = 0; n < COUNT; n++) begin
            @(negedge clk);
            {gear_cycles, track_step, preset_step, preset_word, double_enable, load, freeze, acquire, ref_first,
             early, update} = stimulus[n][66:0];
            @(posedge clk);
            #1;
            $display("%0d %0d %0d %0d %0d %0d", word, step, code, bbpd_sign, tracking, settled);
        end
        $finish;
    end
endmodule
"""

FIELDS = ("update", "early", "ref_first", "acquire", "freeze", "load", "double_enable")


def stimulus(seed=7):
    """Decisions, loads, freezes and gear settings that reach both saturations."""
    generator = np.random.default_rng(seed)
    cycles = []

    def add(count=1, **values):
        for _ in range(count):
            cycle = dict.fromkeys(FIELDS, 0)
            cycle.update(preset_word=0, preset_step=0, track_step=6, gear_cycles=28)
            cycle.update({key: value() if callable(value) else value for key, value in values.items()})
            cycles.append(cycle)

    def coin():
        return int(generator.integers(2))

    # acquisition with doubling from near the bottom, then handover and gearing down
    add(load=1, acquire=1, double_enable=1, preset_word=(3 << 14) + 100, preset_step=2048)
    add(40, update=1, ref_first=0, double_enable=1, early=coin)
    for run in (12, 12, 9, 15, 12, 12, 3, 20):
        value = coin()
        add(run, update=1, early=value, ref_first=coin, double_enable=1, gear_cycles=5)
    add(30, update=lambda: int(generator.random() < 0.7), early=coin, freeze=lambda: int(generator.random() < 0.2))

    # saturation at the top of the word and the modulator's upper hold
    add(load=1, preset_word=WORD_MAX - 500, preset_step=4096)
    add(60, update=1, early=0)
    # and at the bottom
    add(load=1, acquire=1, preset_word=700, preset_step=8192, double_enable=1)
    add(60, update=1, ref_first=1, double_enable=1)

    # random gear settings and decisions
    for _ in range(40):
        add(load=1, acquire=coin(), double_enable=coin(), preset_word=int(generator.integers(0, WORD_MAX + 1)),
            preset_step=int(generator.integers(0, 1 << 16)), track_step=int(generator.integers(1, 64)))
        track = cycles[-1]["track_step"]
        gear = int(generator.integers(0, 64))
        add(int(generator.integers(20, 80)), update=lambda: int(generator.random() < 0.9), early=coin,
            ref_first=coin, double_enable=coin, freeze=lambda: int(generator.random() < 0.05), track_step=track,
            gear_cycles=gear)
    return cycles


def pack(cycle):
    value = sum(cycle[name] << bit for bit, name in enumerate(FIELDS))
    return (value | cycle["preset_word"] << 7 | cycle["preset_step"] << 29 | cycle["track_step"] << 45
            | cycle["gear_cycles"] << 61)


def python_trace(cycles):
    integral, mash = IntegralWord(), Mash11()
    trace = []
    for cycle in cycles:
        code = mash.clock(integral.word)
        integral.clock(**cycle)
        trace.append((integral.word, integral.step, code, integral.bbpd_sign, integral.tracking(cycle["track_step"]),
                      integral.settled(cycle["track_step"])))
    return trace


def rtl_trace(cycles, folder):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    (folder / "stimulus.hex").write_text("".join(f"{pack(cycle):020x}\n" for cycle in cycles))
    (folder / "tb_model_match.sv").write_text(BENCH.replace("COUNT", str(len(cycles))))
    subprocess.run(["iverilog", "-g2012", "-o", "bench.vvp", str(ROOT / "rtl/integral.sv"), str(ROOT / "rtl/dsm.sv"),
                    "tb_model_match.sv"], cwd=folder, check=True)
    output = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, capture_output=True, text=True, check=True)
    rows = [tuple(int(field) for field in line.split()) for line in output.stdout.splitlines()
            if line and line[0].isdigit()]
    return rows


def test_integral_and_modulator_match_rtl(tmp_path):
    cycles = stimulus()
    expected = rtl_trace(cycles, tmp_path)
    assert len(expected) == len(cycles)
    got = python_trace(cycles)
    for index, (python_row, rtl_row) in enumerate(zip(got, expected)):
        assert python_row == rtl_row, f"cycle {index}: python {python_row}, rtl {rtl_row}"

    # the sequence reaches both saturations and both modulator holds
    words = [row[0] for row in expected]
    codes = [row[2] for row in expected]
    assert 0 in words and WORD_MAX in words
    assert min(codes) == 1 and max(codes) == 253


def test_mash_mean():
    mash = Mash11()
    word = (100 << 14) + 5461
    codes = [mash.clock(word) for _ in range(3 * 16384)]
    assert np.mean(codes[16:]) == pytest.approx(100 + 5461 / 16384, abs=1e-3)
    assert set(codes[16:]) <= set(range(98, 103))


def test_step_response_opposes_step():
    offsets = step_offsets(nominal(), 32, 200e-12, 0.0, 12)
    assert offsets.size == 12
    assert offsets[0] == pytest.approx(200e-12, abs=10e-12)
    # the proportional path takes about alpha*gamma of the offset each cycle
    ratios = offsets[1:6] / offsets[:5]
    assert np.all(ratios < 1 - 0.5 * 0.093) and np.all(ratios > 1 - 2 * 0.102)


def test_step_response_of_a_negative_step():
    offsets = step_offsets(nominal(), 30, -200e-12, 0.0, 8)
    assert offsets[0] == pytest.approx(-200e-12, abs=10e-12)
    assert np.all(np.diff(offsets) > 0)


def test_slip_carries_into_offsets():
    # A ring 0.2% slow at N = 32 slips 20 ps a cycle. Over the three locked
    # cycles the offset grows by 20, 38.1 and 54.6 ps (e += 20 ps - 0.093 e),
    # and then heads for 20 ps / 0.093.
    still = step_offsets(nominal(), 32, 100e-12, 0.0, 10)
    slow = step_offsets(nominal(), 32, 100e-12, 20e-12, 10)
    difference = slow - still
    assert difference[0] == pytest.approx(54.6e-12, rel=0.1)
    assert np.all(np.diff(difference) > 0) and difference[-1] < 215e-12


def test_step_offsets_refuses_bad_input():
    with pytest.raises(ParameterError, match="not one of"):
        step_offsets(nominal(), 31, 200e-12, 0.0, 10)
    with pytest.raises(ParameterError, match="at least one cycle"):
        step_offsets(nominal(), 32, 200e-12, 0.0, 0)


def test_agreement_known_answer_both_orders():
    model = np.array([200.0, 180.0, 160.0, 140.0]) * 1e-12
    transistor = np.array([205.0, 170.0, 168.0, 140.0]) * 1e-12
    assert agreement_pct(model, transistor, 200e-12) == pytest.approx(5.0)
    assert agreement_pct(transistor, model, 200e-12) == pytest.approx(5.0)
    # the worst cycle is found wherever it lies, and the step's sign does not matter
    assert agreement_pct(model[::-1], transistor[::-1], -200e-12) == pytest.approx(5.0)
    assert agreement_pct(model, model, 200e-12) == 0.0


@pytest.mark.parametrize("model, transistor, step, message", [
    ([1e-12, 2e-12], [1e-12], 200e-12, "2 model cycles against 1"),
    ([1e-12, np.nan], [1e-12, 2e-12], 200e-12, "model offset of cycle 1"),
    ([1e-12, 2e-12], [np.inf, 2e-12], 200e-12, "transistor offset of cycle 0"),
    ([], [], 200e-12, "non-empty"),
    ([1e-12], [1e-12], 0.0, "non-zero"),
    ([[1e-12]], [[1e-12]], 200e-12, "one value a cycle"),
])
def test_agreement_refuses_garbled_input(model, transistor, step, message):
    with pytest.raises(DataError, match=message):
        agreement_pct(model, transistor, step)


def test_start_offset_decays_before_the_step():
    # 50 ps at the first locked edge, three cycles of about 9.3% each
    offsets = step_offsets(nominal(), 32, 0.0, 0.0, 4, start_offset_s=50e-12)
    assert offsets[0] == pytest.approx(50e-12 * (1 - 0.093) ** 3, abs=5e-12)
    with pytest.raises(ParameterError, match="half a reference period"):
        step_offsets(nominal(), 32, 0.0, 0.0, 4, start_offset_s=6e-9)
