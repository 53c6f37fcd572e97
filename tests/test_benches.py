import re
import shutil
import subprocess
from pathlib import Path

import pytest
from stand_ins import flop, switch_and

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ".param vdd=1.08 vddh=3.0\n"
VDD = 1.08
VDDH = 3.0
LSUP_PORTS = "A X VDD VDDH VSS"
LSUPEN_PORTS = "A EN X VDD VDDH VSS"
ISOLO_PORTS = "A ISO_N X VDD VDDH VSS"
HVISOLO_PORTS = "A EN X VDD VDDH VSS"
AND2_PORTS = "X A B VDD VSS"

# a stand-in cell with known digital delays: the bench must report them by edge
DELAY_CELL = """
.subckt {name} {ports}
aadc [A] [ad] adc1
.model adc1 adc_bridge(in_low={in_low} in_high={in_high} rise_delay=1e-15 fall_delay=1e-15)
abuf ad dd buf1
.model buf1 d_buffer(rise_delay={rise} fall_delay={fall})
adac [dd] [X] dac1
.model dac1 dac_bridge(out_low={low} out_high={high} t_rise=10p t_fall=10p)
.ends
"""

# X = A & EN, with EN at VDDH level
AND_CELL = """
.subckt zs_lsupen_1 A EN X VDD VDDH VSS
ainput [A] [ad] core
.model core adc_bridge(in_low=0.539 in_high=0.541)
aenable [EN] [ed] high
.model high adc_bridge(in_low=1.49 in_high=1.51)
aand [ad ed] dd gate
.model gate d_and(rise_delay=100p fall_delay=100p)
adac [dd] [X] level
.model level dac_bridge(out_low={low} out_high={high} t_rise=10p t_fall=10p)
{extra}
.ends
"""

# the state is 1 after a ramp slower than 1 ms and stays unknown (-1) until shortly before the ramp is
# measured. It sets X and steps the current drawn from VDDH. A negative conductance stands for a cell
# that feeds VDDH, and a voltage on the inputs or VDD shows up in X.
POWERUP_CELL = """
.subckt {name} {ports}
astart [VDDH] [start] start
.model start adc_bridge(in_low=0.29 in_high=0.31)
adone [VDDH] [done] done
.model done adc_bridge(in_low=2.69 in_high=2.71)
alate start late late
.model late d_buffer(rise_delay=1m fall_delay=1m)
aearly late early invert
.model invert d_inverter
afast done fast fast
.model fast d_buffer(rise_delay=0.95m fall_delay=0.95m)
aslow done slow slow
.model slow d_buffer(rise_delay=1.95m fall_delay=1.95m)
afastclock [early fast] fastclock both
.model both d_and
aclock [fastclock slow] clock either
.model either d_or
astore late clock NULL NULL stored NULL store
.model store d_dff(ic=2)
astate [stored] [state] unit
.model unit dac_bridge(out_low=0 out_high=1 out_undef=-1 t_rise=1u t_fall=1u)
BX X VSS V = {x_fast} + {x_step} * v(state) + {inputs}
GDRAW VDDH VSS VDDH VSS {conductance}
GSTEP VDDH VSS state 0 {step}
{extra}
.ends
"""

# ngspice aborts the transient when the square root turns negative, at the given time
ABORT = "BABORT abort 0 V = sqrt({at} - time)\nRABORT abort 0 1"

# cell, ports, figure prefix, level of A, level of X
CELLS = {
    "lsup_delay.sp": ("zs_lsup_1", LSUP_PORTS, "lsup", VDD, VDDH),
    "lsupen_delay.sp": ("zs_lsupen_1", LSUPEN_PORTS, "lsupen", VDD, VDDH),
    "levelup_delay.sp": ("sg13g2_LevelUp", "A VDDH X VDD VSS", "levelup", VDD, VDDH),
    "isolo_delay.sp": ("zs_isolo_1", ISOLO_PORTS, "isolo", VDD, VDD),
    "hvisolo_delay.sp": ("zs_hvisolo_1", HVISOLO_PORTS, "hvisolo", VDDH, VDDH),
    "and2_delay.sp": ("sg13g2_and2_1", AND2_PORTS, "and2", VDD, VDD),
}
GATES = ["isolo_delay.sp", "hvisolo_delay.sp", "and2_delay.sp"]


def run_bench(bench, cells, tmp_path):
    text = (ROOT / "benches" / bench).read_text().splitlines()
    deck = "\n".join([text[0], PARAMS, cells] + text[1:]) + "\n"
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def delay_cell(name, ports, rise, fall, low=0.0, high=3.0, threshold=VDD / 2):
    return DELAY_CELL.format(name=name, ports=ports, rise=rise, fall=fall, low=low, high=high,
                             in_low=threshold - 0.001, in_high=threshold + 0.001)


def and_cell(low, high, extra=""):
    return AND_CELL.format(low=low, high=high, extra=extra)


def powerup_cell(name, ports, x_fast, x_slow, current_fast, current_slow, extra=""):
    inputs = " + ".join(f"v({port})" for port in ports.split() if port in ("A", "EN", "VDD"))
    return POWERUP_CELL.format(name=name, ports=ports, x_fast=x_fast, x_step=x_slow - x_fast, inputs=inputs,
                               conductance=current_fast / VDDH, step=current_slow - current_fast, extra=extra)


def abort_at(time):
    return ABORT.format(at=time)


@pytest.mark.parametrize("bench", sorted(CELLS))
@pytest.mark.parametrize("rise,fall", [(300e-12, 600e-12), (600e-12, 300e-12)])
def test_delay_bench_reports_each_edge(bench, rise, fall, tmp_path):
    name, ports, prefix, a, x = CELLS[bench]
    figures = run_bench(bench, delay_cell(name, ports, rise, fall, high=x, threshold=a / 2), tmp_path)

    # the buffer delay, plus half of the 10 ps output edge and about 1 ps of threshold crossing
    assert figures[f"{prefix}_rise_ps"] == pytest.approx([rise * 1e12 + 6], abs=3)
    assert figures[f"{prefix}_fall_ps"] == pytest.approx([fall * 1e12 + 6], abs=3)


def test_delay_bench_prints_nothing_for_a_stuck_output(tmp_path):
    stuck = delay_cell("zs_lsup_1", LSUP_PORTS, 300e-12, 300e-12, low=0.0, high=0.0)
    figures = run_bench("lsup_delay.sp", stuck, tmp_path)
    assert "lsup_rise_ps" not in figures
    assert "lsup_fall_ps" not in figures


@pytest.mark.parametrize("bench", GATES)
def test_gate_bench_prints_no_delay_for_a_stuck_output(bench, tmp_path):
    name, ports, prefix, a, x = CELLS[bench]
    figures = run_bench(bench, delay_cell(name, ports, 300e-12, 300e-12, high=0.0, threshold=a / 2), tmp_path)
    assert f"{prefix}_rise_ps" not in figures
    assert f"{prefix}_fall_ps" not in figures


# the enable pin and its level, and the supply of X
ENABLES = {"isolo_delay.sp": ("ISO_N", VDDH, "VDD"), "hvisolo_delay.sp": ("EN", VDDH, "VDDH"),
           "and2_delay.sp": ("B", VDD, "VDD")}


def switch_cell(bench, extra=""):
    name, ports, _, a, _ = CELLS[bench]
    enable, level, supply = ENABLES[bench]
    return switch_and(name, ports, supply, enable, a, level, extra)


@pytest.mark.parametrize(
    "bench,extra,energies",
    [
        # the 10 fF load charged once a period from X's own supply, C V^2
        ("isolo_delay.sp", "", {"vdd": 10e-15 * VDD ** 2, "vddh": 0}),
        ("hvisolo_delay.sp", "", {"vddh": 10e-15 * VDDH ** 2}),
        ("and2_delay.sp", "", {"vdd": 10e-15 * VDD ** 2}),
        # with 1 MOhm on VDDH for the 20 ns period as well
        ("isolo_delay.sp", "RH VDDH VSS 1meg", {"vdd": 10e-15 * VDD ** 2, "vddh": VDDH ** 2 / 1e6 * 20e-9}),
    ],
)
def test_gate_bench_energy_matches_a_hand_calculation(bench, extra, energies, tmp_path):
    prefix = CELLS[bench][2]
    figures = run_bench(bench, switch_cell(bench, extra), tmp_path)
    for supply, energy in energies.items():
        assert figures[f"{prefix}_energy_{supply}_fj"] == pytest.approx([energy * 1e15], rel=0.02, abs=0.01)
    assert {name for name in figures if "energy" in name and name.endswith("_fj")} == \
        {f"{prefix}_energy_{supply}_fj" for supply in energies}


# a current for each supply that tells which inputs are high: 1 nA from VDD with both low, 2 nA more with A high,
# 4 nA more with the enable high, and ten times that from VDDH
LEAKY = """
RX X VSS 1meg
BVDD VDD VSS I = 1n + 2n * u(v(A) - {a}) + 4n * u(v({enable}) - {half_enable})
BVDDH VDDH VSS I = 10n + 20n * u(v(A) - {a}) + 40n * u(v({enable}) - {half_enable})
"""

LEAKAGE = {
    "isolo_delay.sp": {"vdd": "isolo_leak_vdd_{state}_na", "vddh": "isolo_leak_vddh_{state}_na",
                       "states": ("a0_ison0", "a0_ison1", "a1_ison0", "a1_ison1")},
    "hvisolo_delay.sp": {"vddh": "hvisolo_leak_vddh_{state}_na", "states": ("a0_en0", "a0_en1", "a1_en0", "a1_en1")},
    "and2_delay.sp": {"vdd": "and2_leak_vdd_{state}_na", "states": ("a0_b0", "a0_b1", "a1_b0", "a1_b1")},
}


@pytest.mark.parametrize("bench", GATES)
def test_gate_bench_reports_leakage_in_each_state(bench, tmp_path):
    name, ports, _, a, x = CELLS[bench]
    enable, level, _ = ENABLES[bench]
    extra = LEAKY.format(a=a / 2, enable=enable, half_enable=level / 2)
    if "VDDH" not in ports:
        extra = extra.split("BVDDH")[0]
    cell = delay_cell(name, ports, 300e-12, 300e-12, high=x, threshold=a / 2).replace(".ends", extra + ".ends")
    figures = run_bench(bench, cell, tmp_path)
    names = LEAKAGE[bench]
    for supply, scale in (("vdd", 1), ("vddh", 10)):
        if supply not in names:
            continue
        for state, current in zip(names["states"], (1, 5, 3, 7)):
            assert figures[names[supply].format(state=state)] == pytest.approx([current * scale], rel=0.01)
        assert figures[names[supply].format(state="mean")] == pytest.approx([4 * scale], rel=0.01)


# the run stops at 15 ns, after both edges of A and before the end of the period over which the energy is taken
@pytest.mark.parametrize("bench", GATES)
def test_gate_bench_prints_no_energy_past_an_abort(bench, tmp_path):
    name, ports, prefix, a, x = CELLS[bench]
    cell = delay_cell(name, ports, 300e-12, 300e-12, high=x, threshold=a / 2).replace(".ends", abort_at("15n") + "\n.ends")
    figures = run_bench(bench, cell, tmp_path)
    assert figures[f"{prefix}_fall_ps"] == pytest.approx([306], abs=3)
    assert not [figure for figure in figures if figure.endswith("_fj")]
    assert [figure for figure in figures if figure.endswith("_mean_na")]


# swing

@pytest.mark.parametrize("lsup,lsupen,lsdfrbp", [
    ((0.003, 2.995), (0.007, 2.999), (0.005, 2.991)),
    ((0.007, 2.999), (0.005, 2.991), (0.003, 2.995)),
])
def test_swing_bench_reports_gap_and_low_level(lsup, lsupen, lsdfrbp, tmp_path):
    cells = delay_cell("zs_lsup_1", LSUP_PORTS, 100e-12, 100e-12, *lsup) + and_cell(*lsupen) + flop(low=lsdfrbp[0], high=lsdfrbp[1])
    figures = run_bench("swing.sp", cells, tmp_path)
    for prefix, (low, high) in (("lsup", lsup), ("lsupen", lsupen), ("lsdfrbp", lsdfrbp)):
        assert figures[f"{prefix}_high_gap_mv"] == pytest.approx([(VDDH - high) * 1e3], abs=0.05)
        assert figures[f"{prefix}_low_mv"] == pytest.approx([low * 1e3], abs=0.05)
    assert figures["lsdfrbp_reset_mv"] == pytest.approx([lsdfrbp[0] * 1e3], abs=0.05)


# a flip-flop whose reset never acts keeps the 1 that it captured at 22 ns
def test_swing_bench_reads_q_at_the_end_of_the_reset(tmp_path):
    cells = (delay_cell("zs_lsup_1", LSUP_PORTS, 100e-12, 100e-12, 0.003, 2.995) + and_cell(0.007, 2.999)
             + flop(low=0.0, high=3.0, powered_above=5.0))
    figures = run_bench("swing.sp", cells, tmp_path)
    assert figures["lsdfrbp_reset_mv"] == pytest.approx([3000.0], abs=0.05)


# a flip-flop that misses the second edge leaves Q high where the bench reads it low
def test_swing_bench_reads_the_flip_flop_after_each_edge(tmp_path):
    cells = (delay_cell("zs_lsup_1", LSUP_PORTS, 100e-12, 100e-12, 0.003, 2.995) + and_cell(0.007, 2.999)
             + flop(low=0.0, high=3.0, rise=300e-12, fall=12e-9))
    figures = run_bench("swing.sp", cells, tmp_path)
    assert figures["lsdfrbp_high_gap_mv"] == pytest.approx([0.0], abs=0.05)
    assert figures["lsdfrbp_low_mv"] == pytest.approx([3000.0], abs=0.05)


def test_swing_bench_prints_nothing_past_an_abort(tmp_path):
    cells = delay_cell("zs_lsup_1", LSUP_PORTS, 100e-12, 100e-12, 0.003, 2.995)
    cells += and_cell(0.007, 2.999, extra=abort_at("15n")) + flop()
    figures = run_bench("swing.sp", cells, tmp_path)
    assert figures["lsupen_high_gap_mv"] == pytest.approx([1.0], abs=0.05)
    assert "lsupen_low_mv" not in figures
    assert "lsup_low_mv" not in figures
    assert "lsdfrbp_low_mv" not in figures


# power-up

def powerup_cells(lsup, lsupen, extra=""):
    return (powerup_cell("zs_lsup_1", LSUP_PORTS, *lsup, extra=extra)
            + powerup_cell("zs_lsupen_1", LSUPEN_PORTS, *lsupen))


@pytest.mark.parametrize("lsup,lsupen", [
    ((0.012, 0.031, 2e-9, 7e-9), (0.017, 0.043, 4e-9, 1e-9)),
    ((0.031, 0.012, 7e-9, 2e-9), (0.043, 0.017, 1e-9, 4e-9)),
])
def test_powerup_bench_reports_each_ramp(lsup, lsupen, tmp_path):
    figures = run_bench("powerup.sp", powerup_cells(lsup, lsupen), tmp_path)
    assert figures["lsup_x_mv"] == pytest.approx([lsup[0] * 1e3, lsup[1] * 1e3], abs=0.01)
    assert figures["lsup_iddh_na"] == pytest.approx([lsup[2] * 1e9, lsup[3] * 1e9], abs=0.01)
    assert figures["lsupen_x_mv"] == pytest.approx([lsupen[0] * 1e3, lsupen[1] * 1e3], abs=0.01)

    # VDD up after both readings moves the stand-in's X by VDD. By then both instances of the
    # stand-in hold the state it takes after a slow ramp.
    vdd = 1.08
    assert figures["lsup_x_vdd_on_mv"] == pytest.approx([(lsup[1] + vdd) * 1e3] * 2, abs=0.01)
    assert figures["lsupen_x_vdd_on_mv"] == pytest.approx([(lsupen[1] + vdd) * 1e3] * 2, abs=0.01)


def test_powerup_bench_keeps_the_sign_of_a_current_fed_into_vddh(tmp_path):
    lsup = (0.012, 0.031, -2e-9, -5e-9)
    figures = run_bench("powerup.sp", powerup_cells(lsup, (0.017, 0.043, 4e-9, 1e-9)), tmp_path)
    assert figures["lsup_iddh_na"] == pytest.approx([-2.0, -5.0], abs=0.01)


def test_powerup_bench_prints_nothing_for_a_ramp_it_cannot_finish(tmp_path):
    lsup = (0.012, 0.031, 2e-9, 7e-9)
    figures = run_bench("powerup.sp", powerup_cells(lsup, (0.017, 0.043, 4e-9, 1e-9), abort_at("5m")), tmp_path)
    assert figures["lsup_x_mv"] == pytest.approx([12.0], abs=0.01)
    assert figures["lsup_iddh_na"] == pytest.approx([2.0], abs=0.01)
    assert figures["lsupen_x_mv"] == pytest.approx([17.0], abs=0.01)
    assert "lsup_x_vdd_on_mv" not in figures
    assert "lsupen_x_vdd_on_mv" not in figures


# clamp

ISOLO_PORTS = "A ISO_N X VDD VDDH VSS"


# a resistor to VSS, offset by any voltage on the inputs or VDD
def resistor_cell(name, ports, enable, resistance, extra=""):
    return (f"\n.subckt {name} {ports}\nRCLAMP X offset {resistance}\n"
            f"BOFFSET offset VSS V = v(A) + v({enable}) + v(VDD)\n{extra}\n.ends\n")


# A of zs_hvisolo_1 is held at VDDH, so its stand-in is offset by VDDH less A, as well as by EN and VDD
def hvisolo_cell(resistance, extra=""):
    return (f"\n.subckt zs_hvisolo_1 {LSUPEN_PORTS}\nRCLAMP X offset {resistance}\n"
            f"BOFFSET offset VSS V = v(VDDH) - v(A) + v(EN) + v(VDD)\n{extra}\n.ends\n")


CLAMP_CELLS = ("zs_lsupen_1", "zs_isolo_1", "zs_hvisolo_1")


def clamp_cells(lsupen, isolo, hvisolo, aborted=None):
    extra = {name: abort_at("5u") if name == aborted else "" for name in CLAMP_CELLS}
    return (resistor_cell("zs_lsupen_1", LSUPEN_PORTS, "EN", lsupen, extra["zs_lsupen_1"])
            + resistor_cell("zs_isolo_1", ISOLO_PORTS, "ISO_N", isolo, extra["zs_isolo_1"])
            + hvisolo_cell(hvisolo, extra["zs_hvisolo_1"]))


@pytest.mark.parametrize("lsupen,isolo,hvisolo", [(12e3, 41e3, 27e3), (41e3, 27e3, 12e3)])
def test_clamp_bench_forces_one_microampere(lsupen, isolo, hvisolo, tmp_path):
    figures = run_bench("clamp.sp", clamp_cells(lsupen, isolo, hvisolo), tmp_path)
    assert figures["lsupen_x_mv"] == pytest.approx([lsupen * 1e-6 * 1e3], abs=0.01)
    assert figures["isolo_x_mv"] == pytest.approx([isolo * 1e-6 * 1e3], abs=0.01)
    assert figures["hvisolo_x_mv"] == pytest.approx([hvisolo * 1e-6 * 1e3], abs=0.01)
    # then VDD and A at 1.08 V, which the stand-ins add to X
    assert figures["lsupen_x_vdd_on_mv"] == pytest.approx([(lsupen * 1e-6 + 2 * 1.08) * 1e3], abs=0.01)
    assert figures["isolo_x_vdd_on_mv"] == pytest.approx([(isolo * 1e-6 + 2 * 1.08) * 1e3], abs=0.01)


@pytest.mark.parametrize("aborted", CLAMP_CELLS)
def test_clamp_bench_prints_nothing_past_an_abort(aborted, tmp_path):
    figures = run_bench("clamp.sp", clamp_cells(12e3, 27e3, 41e3, aborted), tmp_path)
    for name in ("lsupen_x_mv", "lsupen_x_vdd_on_mv", "isolo_x_mv", "isolo_x_vdd_on_mv", "hvisolo_x_mv"):
        assert name not in figures


# VDDH unpowered

# a path from A into VDDH, made of a resistor, against the bench's 1 GOhm to ground
def leaky_cell(name, ports, resistance, extra=""):
    return f"\n.subckt {name} {ports}\nRLEAK A VDDH {resistance}\n{extra}\n.ends\n"


@pytest.mark.parametrize("lsup,lsupen", [(1e9, 3e9), (3e9, 1e9)])
def test_vddh_off_bench_reads_the_floating_supply(lsup, lsupen, tmp_path):
    cells = leaky_cell("zs_lsup_1", LSUP_PORTS, lsup) + leaky_cell("zs_lsupen_1", LSUPEN_PORTS, lsupen)
    figures = run_bench("vddh_off.sp", cells, tmp_path)

    # A at 1.08 V divides against 1 GOhm, then A low leaves VDDH at 0
    high = lambda resistance: 1.08 * 1e9 / (1e9 + resistance) * 1e3
    assert figures["lsup_vddh_mv"] == pytest.approx([high(lsup), 0], abs=0.5)
    assert figures["lsupen_vddh_mv"] == pytest.approx([high(lsupen), 0], abs=0.5)


def test_vddh_off_bench_prints_nothing_past_an_abort(tmp_path):
    cells = leaky_cell("zs_lsup_1", LSUP_PORTS, 1e9, abort_at("70u")) + leaky_cell("zs_lsupen_1", LSUPEN_PORTS, 1e9)
    figures = run_bench("vddh_off.sp", cells, tmp_path)
    assert len(figures["lsup_vddh_mv"]) == 1
    assert len(figures["lsupen_vddh_mv"]) == 1
