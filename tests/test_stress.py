import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from zarva_lift import stress

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stress"
VDD = 1.08
VDDH = 3.0
LSUP_PORTS = "A X VDD VDDH VSS"
LSUPEN_PORTS = "A EN X VDD VDDH VSS"
ISOLO_PORTS = "A ISO_N X VDD VDDH VSS"

# lv devices that load nothing, so that a stand-in cell sets every terminal
DEVICES = """
.subckt sg13_lv_nmos d g s b w=1u l=0.13u
RD d s 1e12
RG g s 1e12
RB b s 1e12
.ends
.subckt sg13_lv_pmos d g s b w=1u l=0.13u
RD d s 1e12
RG g s 1e12
RB b s 1e12
.ends
"""

# two windows with a gap for VDDH to move in, A at 0.5 V throughout
SMALL_DECK = """
.param mode_first_from=0 mode_first_to=0.8u
.param mode_second_from=1u mode_second_to=2u
VDD VDD 0 {vdd}
VSS VSS 0 0
VA A 0 0.5
Xlsup A X VDD VDDH VSS zs_lsup_1
"""


def spec_max(row):
    config = tomllib.loads((ROOT / "signoff" / "zarva.toml").read_text())
    return next(spec["max"] for spec in config["spec"] if spec["name"] == row)


def cell(name, ports, body):
    return f"\n.subckt {name} {ports}\n{body}\n.ends\n"


def compose(folder, cells, body, control=None):
    """Lay out a run folder as signoff does: the cells in cells.spice, the deck in run.sp."""
    if control is None:
        control = ".control\nset num_threads=1\ntran 10n 2u 0 10n\nwrite lv_stress.raw\n.endc\n"
    (folder / "cells.spice").write_text(cells)
    (folder / "devices.spice").write_text(DEVICES)
    deck = f"* stand-in run\n.param vdd={VDD} vddh={VDDH}\n.include cells.spice\n.include devices.spice\n{body}\n{control}.end\n"
    (folder / "run.sp").write_text(deck)


def simulate(folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert (folder / "lv_stress.raw").exists(), done.stdout[-2000:]


def real_deck_body():
    return (ROOT / "benches" / "lv_stress.sp").read_text().partition("\n")[2].replace(".end\n", "")


def environment(folder, vdd=VDD):
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(vdd)}


def post(folder, capsys, vdd=VDD):
    status = stress.main([], environment(folder, vdd))
    lines = capsys.readouterr().out.strip().splitlines()
    figures = {}
    for line in lines:
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            figures[match[1]] = float(match[2])
    return status, lines, figures


def write_raw(path, columns):
    """An ASCII raw file as ngspice writes it, from {name: values}, time first."""
    names = list(columns)
    rows = len(columns["time"])
    lines = ["Title: stand-in", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {rows}", "Variables:"]
    lines += [f"\t{index}\t{'time' if name == 'time' else f'v({name})'}\t{'time' if name == 'time' else 'voltage'}"
              for index, name in enumerate(names)]
    lines.append("Values:")
    for row in range(rows):
        lines.append(f" {row}\t{columns[names[0]][row]:.15e}")
        lines += [f"\t{columns[name][row]:.15e}" for name in names[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


# hand calculation

def divider_run(folder, first, second):
    # VDDH split 2k over 1k onto the drain, with A at 0.5 V on the gate
    body = "RTOP VDDH m 2k\nRBOTTOM m VSS 1k\nXM m A VSS VSS sg13_lv_nmos w=0.3u l=0.13u"
    supply = f"VDDH VDDH 0 PWL(0 {first} 0.85u {first} 0.95u {second})\n"
    compose(folder, cell("zs_lsup_1", LSUP_PORTS, body), SMALL_DECK + supply)
    simulate(folder)


@pytest.mark.parametrize("first,second", [(3.0, 1.5), (1.5, 3.0)])
def test_divider_on_a_drain_reads_a_third_of_vddh(first, second, tmp_path, capsys):
    divider_run(tmp_path, first, second)
    status, lines, figures = post(tmp_path, capsys)

    assert status == 0
    assert figures["lsup_first_mv"] == pytest.approx(first / 3 * 1e3, abs=0.1)
    assert figures["lsup_second_mv"] == pytest.approx(second / 3 * 1e3, abs=0.1)
    assert figures["lsup_lv_ratio"] == pytest.approx(1.0 / VDD, abs=1e-3)
    mode = "first" if first > second else "second"
    assert f"lsup {mode}: worst xlsup.xm (sg13_lv_nmos) from d to s at" in "\n".join(lines)


@pytest.mark.parametrize("share,above", [(1.09, False), (1.11, True)])
def test_ratio_just_either_side_of_the_bound(share, above, tmp_path, capsys):
    body = f"BM m VSS V = {share} * v(VDD)\nXM A m VSS VSS sg13_lv_pmos"
    compose(tmp_path, cell("zs_lsup_1", LSUP_PORTS, body), SMALL_DECK + "VDDH VDDH 0 {vddh}\n")
    simulate(tmp_path)
    _, _, figures = post(tmp_path, capsys)

    assert figures["lsup_lv_ratio"] == pytest.approx(share, abs=1e-3)
    assert (figures["lsup_lv_ratio"] > spec_max("lsup_lv_stress")) is above


# the bench itself, with stand-in cells

def stand_in_cells(isolo="XPROBE A VSS VSS VSS sg13_lv_nmos"):
    cells = cell("zs_lsup_1", LSUP_PORTS, "XPROBE A VSS VSS VSS sg13_lv_nmos")
    cells += cell("zs_lsupen_1", LSUPEN_PORTS, "XPROBE EN VSS VSS VSS sg13_lv_nmos")
    cells += cell("zs_isolo_1", ISOLO_PORTS, isolo)
    cells += cell("zs_hvisolo_1", ISOLO_PORTS.replace("ISO_N", "EN"), "RLOAD X VSS 1meg")
    cells += cell("zs_lsdfrbp_1", "CLK D RESET_B Q Q_N VDD VDDH VSS", "XPROBE CLK VSS VSS VSS sg13_lv_nmos")
    return cells


def test_bench_windows_hold_the_modes(tmp_path, capsys):
    compose(tmp_path, stand_in_cells(), real_deck_body(), control="")
    simulate(tmp_path)
    status, _, figures = post(tmp_path, capsys)

    assert status == 0
    # A follows VDD: off while VDDH comes first, then high in every other mode
    assert figures["lsup_vddh_first_mv"] == pytest.approx(0, abs=0.1)
    for mode in ("normal", "core_off", "vddh_ramp"):
        assert figures[f"lsup_{mode}_mv"] == pytest.approx(VDD * 1e3, abs=0.1)
    # EN is at VDDH and high only in the normal mode
    assert figures["lsupen_normal_mv"] == pytest.approx(VDDH * 1e3, abs=0.1)
    for mode in ("vddh_first", "core_off", "vddh_ramp"):
        assert figures[f"lsupen_{mode}_mv"] == pytest.approx(0, abs=0.1)
    # CLK pulses at VDD in the normal mode and stays low once VDD is back after the core-off mode
    assert figures["lsdfrbp_vddh_first_mv"] == pytest.approx(0, abs=0.1)
    assert figures["lsdfrbp_normal_mv"] == pytest.approx(VDD * 1e3, abs=0.1)
    assert figures["lsdfrbp_vddh_ramp_mv"] == pytest.approx(0, abs=0.1)


def test_bench_sees_a_vddh_level_signal_on_an_lv_gate(tmp_path, capsys):
    # an lv NOR input taken from ISO_N itself rather than from its VDD-level copy
    nor = "XN X ISO_N VSS VSS sg13_lv_nmos\nXP X ISO_N mid VDD sg13_lv_pmos\nRMID mid VDD 1k"
    compose(tmp_path, stand_in_cells(nor), real_deck_body(), control="")
    simulate(tmp_path)
    _, _, figures = post(tmp_path, capsys)

    assert figures["isolo_normal_mv"] == pytest.approx(VDDH * 1e3, abs=0.1)
    assert figures["isolo_lv_ratio"] == pytest.approx(VDDH / VDD, abs=1e-3)
    assert figures["isolo_lv_ratio"] > spec_max("lsup_lv_stress")


def test_bench_instantiates_every_library_cell():
    config = tomllib.loads((ROOT / "signoff" / "zarva.toml").read_text())
    deck = (ROOT / "benches" / "lv_stress.sp").read_text().lower()
    instantiated = set(re.findall(r"(?m)^x\S*\s.*\s(\S+)\s*$", deck))
    assert set(name.lower() for name in config["library"]["cells"]) <= instantiated


# worst device and worst mode

NETLIST = """
.subckt zs_lsup_1 A X VDD VDDH VSS
XONE p q VSS VSS sg13_lv_nmos
XTWO r t VSS VSS sg13_lv_pmos
.ends
"""

HAND_DECK = """* stand-in run
.param mode_early_from=0 mode_early_to=2u
.param mode_late_from=3u mode_late_to=5u
Xlsup A X VDD VDDH VSS zs_lsup_1
"""


def hand_run(folder, columns, deck=HAND_DECK, netlist=NETLIST):
    (folder / "cells.spice").write_text(netlist)
    (folder / "run.sp").write_text(deck)
    write_raw(folder / "lv_stress.raw", columns)


def hand_columns(one_early, two_early, one_late, two_late, between=0.0):
    # p and r carry each device's voltage, the rest stays at 0; a point between the windows is counted in neither
    zero = [0.0] * 6
    return {"time": [0, 1e-6, 2e-6, 2.5e-6, 3e-6, 5e-6], "a": zero, "x": zero, "vdd": zero, "vddh": zero, "vss": zero,
            "xlsup.p": [0, one_early, 0, between, 0, one_late], "xlsup.q": zero,
            "xlsup.r": [0, two_early, 0, between, two_late, 0], "xlsup.t": zero}


@pytest.mark.parametrize("one,two,worst", [(0.7, 0.9, "xlsup.xtwo"), (0.9, 0.7, "xlsup.xone")])
def test_worst_device_in_either_order(one, two, worst, tmp_path, capsys):
    hand_run(tmp_path, hand_columns(one, two, 0.1, 0.2, between=5.0))
    status, lines, figures = post(tmp_path, capsys)

    assert status == 0
    assert figures["lsup_early_mv"] == pytest.approx(900, abs=1e-6)
    assert figures["lsup_late_mv"] == pytest.approx(200, abs=1e-6)
    assert f"lsup early: worst {worst} " in "\n".join(lines)


@pytest.mark.parametrize("early,late", [(0.8, 1.3), (1.3, 0.8)])
def test_worst_mode_in_either_order(early, late, tmp_path, capsys):
    hand_run(tmp_path, hand_columns(early, 0.1, late, 0.1))
    _, _, figures = post(tmp_path, capsys, vdd=1.2)

    assert figures["lsup_early_mv"] == pytest.approx(early * 1e3, abs=1e-6)
    assert figures["lsup_late_mv"] == pytest.approx(late * 1e3, abs=1e-6)
    assert figures["lsup_lv_ratio"] == pytest.approx(1.3 / 1.2, abs=1e-3)


def test_terminal_pair_is_the_largest_of_six(tmp_path, capsys):
    # d at +0.4 V and b at -0.5 V put 0.9 V from d to b, more than either has to VSS
    columns = hand_columns(0.4, 0.0, 0.0, 0.0)
    columns["xlsup.q"] = [0, -0.5, 0, 0, 0, 0]
    netlist = NETLIST.replace("XONE p q VSS VSS", "XONE p VSS VSS q")
    hand_run(tmp_path, columns, netlist=netlist)
    _, lines, figures = post(tmp_path, capsys)

    assert figures["lsup_early_mv"] == pytest.approx(900, abs=1e-6)
    assert "from d to b" in "\n".join(lines)


def test_cell_without_lv_device_prints_no_figure(tmp_path, capsys):
    netlist = NETLIST + "\n.subckt zs_hvisolo_1 A EN X VDD VDDH VSS\nXH X A VSS VSS sg13_hv_nmos\n.ends\n"
    deck = HAND_DECK + "Xhvisolo A EN X VDD VDDH VSS zs_hvisolo_1\n"
    columns = hand_columns(0.4, 0.0, 0.0, 0.0)
    columns["en"] = [0.0] * 6
    hand_run(tmp_path, columns, deck=deck, netlist=netlist)
    status, lines, figures = post(tmp_path, capsys)

    assert status == 0
    assert "hvisolo: zs_hvisolo_1 has no lv device, so it has no lv stress figure" in lines
    assert not [name for name in figures if name.startswith("hvisolo")]
    assert "lsup_lv_ratio" in figures


def test_schematic_m_lines_count_as_lv_devices(tmp_path, capsys):
    netlist = NETLIST.replace("XONE p q VSS VSS sg13_lv_nmos", "MONE p q VSS VSS sg13_lv_nmos w=0.3u l=0.13u")
    hand_run(tmp_path, hand_columns(0.4, 0.0, 0.0, 0.0), netlist=netlist)
    _, lines, figures = post(tmp_path, capsys)

    assert figures["lsup_early_mv"] == pytest.approx(400, abs=1e-6)
    assert "worst xlsup.mone " in "\n".join(lines)


def test_nested_subckt_maps_through_its_ports(tmp_path, capsys):
    netlist = ("\n.subckt inner u w\nXIN u w w w sg13_lv_nmos\n.ends\n"
               ".subckt zs_lsup_1 A X VDD VDDH VSS\nXA p q inner\nXB VDD r inner\n.ends\n")
    columns = hand_columns(0.4, 0.0, 0.0, 0.0)
    columns["vdd"] = [1.1] * 6
    hand_run(tmp_path, columns, netlist=netlist)
    _, lines, figures = post(tmp_path, capsys)

    assert figures["lsup_early_mv"] == pytest.approx(1100, abs=1e-6)
    assert "worst xlsup.xb.xin " in "\n".join(lines)


# inputs that must fail

def assert_fails(folder, capsys, words, vdd=VDD):
    status, lines, figures = post(folder, capsys, vdd)
    assert status == 1
    assert len(lines) == 1 and lines[0].startswith("lv stress: ")
    assert words in lines[0]
    assert not figures


def test_missing_raw_fails(tmp_path, capsys):
    hand_run(tmp_path, hand_columns(0.4, 0.0, 0.0, 0.0))
    (tmp_path / "lv_stress.raw").unlink()
    assert_fails(tmp_path, capsys, "cannot read the raw file")


def test_missing_deck_fails(tmp_path, capsys):
    hand_run(tmp_path, hand_columns(0.4, 0.0, 0.0, 0.0))
    (tmp_path / "run.sp").unlink()
    assert_fails(tmp_path, capsys, "run.sp")


def test_missing_netlist_fails(tmp_path, capsys):
    hand_run(tmp_path, hand_columns(0.4, 0.0, 0.0, 0.0))
    (tmp_path / "cells.spice").unlink()
    assert_fails(tmp_path, capsys, "cells.spice")


@pytest.mark.parametrize("damage,words", [
    (lambda text: text.replace("Values:", "Numbers:"), "no Binary: or Values: section"),
    (lambda text: text.replace("No. Points: 6", "No. Points: 7"), "words of data"),
    (lambda text: text.replace("No. Variables: 10", "No. Variables: 11"), "lists 10 variables"),
    (lambda text: text.replace("5.000000000000000e-06", "5.0e-O6", 1), "not a number"),
    (lambda text: text.replace("Flags: real", "Flags: complex"), "no real transient data"),
    (lambda text: "", "no Binary: or Values: section"),
])
def test_garbled_ascii_raw_fails(damage, words, tmp_path, capsys):
    hand_run(tmp_path, hand_columns(0.4, 0.0, 0.0, 0.0))
    raw = tmp_path / "lv_stress.raw"
    raw.write_text(damage(raw.read_text()))
    assert_fails(tmp_path, capsys, words)


def test_truncated_binary_raw_fails(tmp_path, capsys):
    divider_run(tmp_path, 3.0, 1.5)
    raw = tmp_path / "lv_stress.raw"
    raw.write_bytes(raw.read_bytes()[:-8])
    assert_fails(tmp_path, capsys, "bytes of data")


@pytest.mark.parametrize("damage,words", [
    (lambda deck: deck.replace("mode_late_to=5u", ""), "needs both mode_late_from and mode_late_to"),
    (lambda deck: deck.replace("mode_late_to=5u", "mode_late_to=2u"), "ends before it starts"),
    (lambda deck: deck.replace("mode_late_to=5u", "mode_late_to={5u}"), "is not a number"),
    (lambda deck: deck.replace("Xlsup A X VDD VDDH VSS zs_lsup_1", "Xlsup A X VDD VDDH VSS zs_lsup_9"), "instantiates no cell"),
    (lambda deck: deck.replace("Xlsup A X VDD VDDH VSS zs_lsup_1", "Xlsup A X VDD VSS zs_lsup_1"), "has 4 nodes for the 5 ports of zs_lsup_1"),
    (lambda deck: deck.replace(".param", "*.param"), "sets no window"),
])
def test_garbled_deck_fails(damage, words, tmp_path, capsys):
    hand_run(tmp_path, hand_columns(0.4, 0.0, 0.0, 0.0), deck=damage(HAND_DECK))
    assert_fails(tmp_path, capsys, words)


def test_garbled_netlist_fails(tmp_path, capsys):
    hand_run(tmp_path, hand_columns(0.4, 0.0, 0.0, 0.0), netlist=NETLIST.replace(".ends", ""))
    assert_fails(tmp_path, capsys, "ends inside .subckt zs_lsup_1")


def test_device_short_of_terminals_fails(tmp_path, capsys):
    hand_run(tmp_path, hand_columns(0.4, 0.0, 0.0, 0.0), netlist=NETLIST.replace("XONE p q VSS VSS", "XONE p q"))
    assert_fails(tmp_path, capsys, "xlsup.xone has 2 terminals, not d g s b")


def test_unmapped_terminal_fails(tmp_path, capsys):
    columns = hand_columns(0.4, 0.0, 0.0, 0.0)
    del columns["xlsup.t"]
    hand_run(tmp_path, columns)
    assert_fails(tmp_path, capsys, "xlsup.xtwo has a terminal on xlsup.t, which the raw file lacks")


@pytest.mark.parametrize("window,words", [
    ("mode_late_from=3u mode_late_to=6u", "after the run's end"),
    ("mode_late_from=3.2u mode_late_to=4.8u", "holds no point of the run"),
])
def test_empty_window_fails(window, words, tmp_path, capsys):
    hand_run(tmp_path, hand_columns(0.4, 0.0, 0.0, 0.0), deck=HAND_DECK.replace("mode_late_from=3u mode_late_to=5u", window))
    assert_fails(tmp_path, capsys, words)


def test_raw_older_than_the_deck_fails(tmp_path, capsys):
    hand_run(tmp_path, hand_columns(0.4, 0.0, 0.0, 0.0))
    os.utime(tmp_path / "lv_stress.raw", (1e9, 1e9))
    assert_fails(tmp_path, capsys, "older than the deck")


@pytest.mark.parametrize("vdd", ["", "one", "0"])
def test_missing_vdd_fails(vdd, tmp_path, capsys):
    hand_run(tmp_path, hand_columns(0.4, 0.0, 0.0, 0.0))
    assert_fails(tmp_path, capsys, "SIGNOFF_VDD", vdd=vdd)


def test_command_line_failure_is_one_line(tmp_path):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"), SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.08")
    done = subprocess.run([sys.executable, "-m", "zarva_lift.stress"], cwd=ROOT, env=env, capture_output=True, text=True, timeout=30)
    assert done.returncode == 1
    assert len((done.stdout + done.stderr).strip().splitlines()) == 1
