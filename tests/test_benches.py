import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ".param vdd=1.08 vddh=3.0\n"

# a stand-in cell with known digital delays: the bench must report them by edge
DELAY_CELL = """
.subckt {name} {ports}
aadc [A] [ad] adc1
.model adc1 adc_bridge(in_low=0.539 in_high=0.541 rise_delay=1e-15 fall_delay=1e-15)
abuf ad dd buf1
.model buf1 d_buffer(rise_delay={rise} fall_delay={fall})
adac [dd] [X] dac1
.model dac1 dac_bridge(out_low={low} out_high={high} t_rise=10p t_fall=10p)
.ends
"""

CELLS = {
    "lsup_delay.sp": ("zs_lsup_1", "A X VDD VDDH VSS", "lsup"),
    "levelup_delay.sp": ("sg13g2_LevelUp", "A VDDH X VDD VSS", "levelup"),
}


def run_bench(bench, cell, tmp_path):
    text = (ROOT / "benches" / bench).read_text().splitlines()
    deck = "\n".join([text[0], PARAMS, cell] + text[1:]) + "\n"
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def delay_cell(name, ports, rise, fall, low=0.0, high=3.0):
    return DELAY_CELL.format(name=name, ports=ports, rise=rise, fall=fall, low=low, high=high)


@pytest.mark.parametrize("bench", sorted(CELLS))
@pytest.mark.parametrize("rise,fall", [(300e-12, 600e-12), (600e-12, 300e-12)])
def test_delay_bench_reports_each_edge(bench, rise, fall, tmp_path):
    name, ports, prefix = CELLS[bench]
    figures = run_bench(bench, delay_cell(name, ports, rise, fall), tmp_path)

    # the buffer delay, plus half of the 10 ps output edge and about 1 ps of threshold crossing
    assert figures[f"{prefix}_rise_ps"] == pytest.approx(rise * 1e12 + 6, abs=3)
    assert figures[f"{prefix}_fall_ps"] == pytest.approx(fall * 1e12 + 6, abs=3)


def test_delay_bench_prints_nothing_for_a_stuck_output(tmp_path):
    stuck = delay_cell("zs_lsup_1", "A X VDD VDDH VSS", 300e-12, 300e-12, low=0.0, high=0.0)
    figures = run_bench("lsup_delay.sp", stuck, tmp_path)
    assert "lsup_rise_ps" not in figures
    assert "lsup_fall_ps" not in figures


@pytest.mark.parametrize("low,high", [(0.003, 2.995), (0.007, 2.999)])
def test_swing_bench_reports_gap_and_low_level(low, high, tmp_path):
    cell = delay_cell("zs_lsup_1", "A X VDD VDDH VSS", 100e-12, 100e-12, low=low, high=high)
    figures = run_bench("swing.sp", cell, tmp_path)
    assert figures["lsup_high_gap_mv"] == pytest.approx((3.0 - high) * 1e3, abs=0.05)
    assert figures["lsup_low_mv"] == pytest.approx(low * 1e3, abs=0.05)
