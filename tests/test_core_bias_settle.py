import math
import re
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "core_bias.sp"
START = "* tail currents after pd falls at 30.05 us"
END = "* largest sg13_lv terminal span"

# tail0 rises as 1 - exp(-t/0.2 us); tailr falls from 105% as 1 + 0.05 exp(-t/0.3 us)
TAIL0 = "1.6m*(time > 30.05u ? 1 - exp(-(time - 30.05u)/0.2u) : 0)"
TAILR = "1.5m*(time > 30.05u ? 1 + 0.05*exp(-(time - 30.05u)/0.3u) : 0)"


def settle_block():
    text = BENCH.read_text()
    start = text.index(START)
    return text[start:text.index(END, start)]


def run(tmp_path, stop="45u", tail0=TAIL0, tailr=TAILR):
    deck = "\n".join([
        "settle measures on known waveforms",
        "vt0 t0 0 0",
        "vtr tr 0 0",
        f"b0 t0 0 i = {tail0}",
        f"br tr 0 i = {tailr}",
        ".control",
        f"tran 20n {stop} 0 20n",
        settle_block(),
        ".endc",
        ".end",
        "",
    ])
    (tmp_path / "settle.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "settle.sp"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        found = re.match(r"(tail[0r]_\w+) =\s*(\S*)\s*$", line)
        if found:
            figures[found.group(1)] = float(found.group(2)) if found.group(2) else None
    return figures


def test_rising_and_overshooting_tails(tmp_path):
    figures = run(tmp_path)
    assert len(figures) == 14

    expected = {
        "tail0_settle_1pct_us": 0.2*math.log(100),
        "tail0_settle_0p1pct_us": 0.2*math.log(1000),
        "tail0_settle_0p05pct_us": 0.2*math.log(2000),
        "tailr_settle_1pct_us": 0.3*math.log(5),
        "tailr_settle_0p1pct_us": 0.3*math.log(50),
        "tailr_settle_0p05pct_us": 0.3*math.log(100),
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=0.02), name

    for at, name in ((0.5, "0p5us"), (1.0, "1p0us"), (1.5, "1p5us"), (2.0, "2p0us")):
        assert figures[f"tail0_share_{name}_pct"] == pytest.approx(100*(1 - math.exp(-at/0.2)), abs=0.01)
        assert figures[f"tailr_share_{name}_pct"] == pytest.approx(100 + 5*math.exp(-at/0.3), abs=0.01)


def test_swapped_sign_leaves_the_lines_empty(tmp_path):
    figures = run(tmp_path, tail0=f"-{TAIL0}")
    assert figures["tail0_settle_1pct_us"] is None
    assert figures["tailr_settle_1pct_us"] == pytest.approx(0.3*math.log(5), rel=0.02)


def test_short_run_leaves_the_lines_empty(tmp_path):
    figures = run(tmp_path, stop="40u")
    assert len(figures) == 14
    assert all(value is None for value in figures.values())
