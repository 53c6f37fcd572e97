import pytest
from stand_ins import flop
from test_benches import LSUP_PORTS, VDD, VDDH, abort_at, delay_cell, run_bench

from zarva_lift import slow_clock

KIT_PORTS = "Q Q_N CLK D RESET_B VDD VSS"


def pair_cells(kit, shifter, merged, extra=""):
    """Stand-ins with known delays (rise, fall) for the kit's flip-flop, zs_lsup_1 and zs_lsdfrbp_1."""
    return (flop("sg13g2_dfrbp_1", KIT_PORTS, *kit, high=VDD)
            + delay_cell("zs_lsup_1", LSUP_PORTS, *shifter)
            + flop(rise=merged[0], fall=merged[1], extra=extra))


# cq_pair

@pytest.mark.parametrize("merged,margin", [
    # the rise is the worse edge, then the fall
    ((700e-12, 500e-12), 300 + 400 - 700),
    ((400e-12, 1100e-12), 350 + 800 - 1100),
])
def test_cq_pair_bench_takes_the_worse_edge(merged, margin, tmp_path):
    figures = run_bench("cq_pair.sp", pair_cells((300e-12, 350e-12), (400e-12, 800e-12), merged), tmp_path)

    # each stand-in adds half of its 10 ps output edge and a few ps of crossings to its buffer delay
    assert figures["kit_rise_ps"] == pytest.approx([308], abs=5)
    assert figures["kit_fall_ps"] == pytest.approx([358], abs=5)
    assert figures["pair_rise_ps"] == pytest.approx([300 + 400 + 16], abs=8)
    assert figures["pair_fall_ps"] == pytest.approx([350 + 800 + 16], abs=8)
    assert figures["lsdfrbp_rise_ps"] == pytest.approx([merged[0] * 1e12 + 8], abs=5)
    assert figures["lsdfrbp_fall_ps"] == pytest.approx([merged[1] * 1e12 + 8], abs=5)
    assert figures["margin_ps"] == pytest.approx([margin + 8], abs=10)
    worse = max((merged[0] * 1e12 + 8) / 716, (merged[1] * 1e12 + 8) / 1166)
    assert figures["ratio"] == pytest.approx([worse], rel=0.02)


def test_cq_pair_bench_energy_matches_a_hand_calculation(tmp_path):
    # 1 MOhm across each supply of the merged cell, so that each clock period of 10 ns draws V^2 / R x 10 ns
    extra = "RVDD VDD VSS 1meg\nRVDDH VDDH VSS 1meg"
    figures = run_bench("cq_pair.sp", pair_cells((300e-12, 300e-12), (400e-12, 800e-12), (500e-12, 500e-12), extra),
                        tmp_path)
    per_cycle = (VDD ** 2 + VDDH ** 2) / 1e6 * 10e-9 * 1e15
    assert figures["lsdfrbp_toggling_fj"] == pytest.approx([per_cycle], rel=0.01)
    assert figures["lsdfrbp_held_fj"] == pytest.approx([per_cycle], rel=0.01)
    assert figures["pair_held_fj"] == pytest.approx([0.0], abs=0.01)


def test_cq_pair_bench_prints_no_margin_past_an_abort(tmp_path):
    figures = run_bench("cq_pair.sp", pair_cells((300e-12, 300e-12), (400e-12, 800e-12), (500e-12, 500e-12),
                                                 abort_at("8n")), tmp_path)
    assert "margin_ps" not in figures
    assert "lsdfrbp_fall_ps" not in figures


# retention

# a current from VDDH for each stored level, and the stand-in keeps its state while VDD is off
def retention_cell(high_na, low_na, extra=""):
    draw = f"BIDDH VDDH VSS I = {low_na}n + {high_na - low_na}n * u(v(Q) - {VDDH / 2})"
    # the reset is enabled above 0.9 V of VDD, so that RESET_B, which ramps with VDD, is high by then
    return flop(low=0.002, high=2.997, powered_above=0.9, extra=draw + "\n" + extra)


@pytest.mark.parametrize("high_na,low_na", [(3.0, 7.0), (7.0, 3.0)])
def test_retention_bench_reports_the_larger_current(high_na, low_na, tmp_path):
    figures = run_bench("retention.sp", retention_cell(high_na, low_na), tmp_path)
    assert figures["lsdfrbp_iddh_high_na"] == pytest.approx([high_na], rel=0.01)
    assert figures["lsdfrbp_iddh_low_na"] == pytest.approx([low_na], rel=0.01)
    assert figures["lsdfrbp_iddh_na"] == pytest.approx([max(high_na, low_na)], rel=0.01)
    assert figures["lsdfrbp_high_gap_mv"] == pytest.approx([3.0], abs=0.05)
    assert figures["lsdfrbp_low_mv"] == pytest.approx([2.0], abs=0.05)


# a flip-flop that a RESET_B at 0 V clears while VDD is off loses the stored 1
def test_retention_bench_catches_a_reset_while_vdd_is_off(tmp_path):
    cell = flop(low=0.0, high=3.0, powered_above=-0.5)
    figures = run_bench("retention.sp", cell, tmp_path)
    assert figures["stored_high_gap_mv"] == pytest.approx([0.0], abs=0.05)
    assert figures["lsdfrbp_high_gap_mv"] == pytest.approx([3000.0], abs=0.05)


def test_retention_bench_prints_nothing_past_an_abort(tmp_path):
    figures = run_bench("retention.sp", retention_cell(3.0, 7.0, abort_at("0.5m")), tmp_path)
    for name in ("lsdfrbp_high_gap_mv", "lsdfrbp_low_mv", "lsdfrbp_iddh_na"):
        assert name not in figures


# slow clock: the search

class Threshold:
    """A flip-flop that fails from a given transition on, at the rising or the falling edge."""

    def __init__(self, limit, edge="rising"):
        self.limit, self.edge, self.asked = limit, edge, []

    def __call__(self, transition):
        self.asked.append(transition)
        fails = transition >= self.limit
        captured = not (fails and self.edge == "rising")
        kept = not (fails and self.edge == "falling")
        return slow_clock.Run(self.edge, transition, {}, captured, kept)


@pytest.mark.parametrize("edge", slow_clock.EDGES)
@pytest.mark.parametrize("limit", [0.3, 70.0, 990.0])
def test_search_brackets_the_failing_transition(limit, edge):
    check = Threshold(limit, edge)
    result = slow_clock.search(check)
    assert len(check.asked) == 2 + slow_clock.STEPS
    assert result.pass_ns < limit <= result.fail_ns
    # eight halvings of a log range of 20000
    assert result.fail_ns / result.pass_ns == pytest.approx(20000 ** (1 / 256), rel=1e-6)
    assert not result.never_failed and not result.failed_at_start


def test_search_reports_a_flip_flop_that_never_fails():
    # just past the top of the range
    result = slow_clock.search(Threshold(1001.0))
    assert (result.fail_ns, result.never_failed, result.failed_at_start) == (1000.0, True, False)
    assert len(result.runs) == 1


def test_search_reports_a_flip_flop_that_fails_at_once():
    result = slow_clock.search(Threshold(0.01))
    assert (result.fail_ns, result.pass_ns, result.never_failed, result.failed_at_start) == (0.05, None, False, True)


def test_runs_of_one_edge_are_judged_at_that_edge_alone():
    assert slow_clock.Run("rising", 5.0, {}, False, True).fails
    assert not slow_clock.Run("rising", 5.0, {}, True, False).fails
    assert slow_clock.Run("falling", 5.0, {}, True, False).fails
    assert not slow_clock.Run("falling", 5.0, {}, True, True).fails
    assert slow_clock.Run("both", 5.0, {}, False, True).fails
    assert slow_clock.Run("both", 5.0, {}, True, False).fails
    assert not slow_clock.Run("both", 5.0, {}, True, True).fails


class TwoEdges:
    """A flip-flop whose rising edge misses D from one transition on and whose falling edge captures D from
    another; a fast edge never fails."""

    def __init__(self, rising, falling):
        self.limits, self.asked = {"rising": rising, "falling": falling}, []

    def __call__(self, edge, transition):
        self.asked.append((edge, transition))
        rise = transition if edge in ("both", "rising") else 0.0
        fall = transition if edge in ("both", "falling") else 0.0
        captured = rise < self.limits["rising"]
        kept = captured and fall < self.limits["falling"]
        return slow_clock.Run(edge, transition, {}, captured, kept)


@pytest.mark.parametrize("rising,falling,first", [(60.0, 450.0, "rising"), (450.0, 60.0, "falling")])
def test_search_edges_reports_each_edge_in_either_order(rising, falling, first):
    both, edges = slow_clock.search_edges(TwoEdges(rising, falling))
    assert both.pass_ns < 60.0 <= both.fail_ns
    assert slow_clock.first_failing_edge(both) == first
    assert edges[first] is both
    assert edges["rising"].pass_ns < rising <= edges["rising"].fail_ns
    assert edges["falling"].pass_ns < falling <= edges["falling"].fail_ns


def test_search_edges_searches_the_other_edge_alone_where_it_never_fails():
    check = TwoEdges(60.0, 1001.0)
    both, edges = slow_clock.search_edges(check)
    assert edges["rising"] is both
    assert (edges["falling"].fail_ns, edges["falling"].never_failed) == (1000.0, True)
    assert ("falling", 1000.0) in check.asked


def test_search_edges_runs_once_where_nothing_fails():
    check = TwoEdges(1001.0, 1001.0)
    both, edges = slow_clock.search_edges(check)
    assert check.asked == [("both", 1000.0)]
    assert edges == {"rising": both, "falling": both} and both.never_failed


def test_search_edges_reports_a_failure_at_the_bottom_of_the_range():
    both, edges = slow_clock.search_edges(TwoEdges(0.01, 450.0))
    assert (both.fail_ns, both.failed_at_start, slow_clock.first_failing_edge(both)) == (0.05, True, "rising")
    assert edges["falling"].pass_ns < 450.0 <= edges["falling"].fail_ns


GOOD = {"a_before": 0.01, "b_before": 2.99, "a_captured": 2.99, "b_captured": 0.01,
        "a_least": 2.98, "b_most": 0.02, "a_end": 2.99, "b_end": 0.01}


@pytest.mark.parametrize("changes,captured,kept", [
    ({}, True, True),
    ({"a_captured": 0.01}, False, True),
    ({"b_captured": 2.99}, False, True),
    ({"a_least": 1.4}, True, False),
    ({"b_most": 1.6}, True, False),
    ({"a_end": 2.6}, True, False),
    ({"b_end": 0.4}, True, False),
])
def test_judge_fails_either_copy_at_either_edge(changes, captured, kept):
    run = slow_clock.judge("rising", 1.0, dict(GOOD, **changes), 3.0)
    assert (run.captured, run.kept) == (captured, kept)
    if captured:
        run = slow_clock.judge("falling", 1.0, dict(GOOD, **changes), 3.0)
        assert run.fails == (not kept)


def test_judge_refuses_a_run_whose_starting_levels_are_wrong():
    with pytest.raises(slow_clock.SlowClockError, match="starting level"):
        slow_clock.judge("rising", 1.0, dict(GOOD, b_before=1.5), 3.0)


def test_judge_refuses_a_falling_edge_after_a_rising_edge_that_captured_nothing():
    with pytest.raises(slow_clock.SlowClockError, match="captured nothing"):
        slow_clock.judge("falling", 1.0, dict(GOOD, a_captured=0.01), 3.0)


def test_edge_deck_puts_the_transition_on_its_own_edge_and_steps_with_the_slow_ramp():
    rising = slow_clock.edge_deck("zs_lsdfrbp_1", "rising", 600.0, "header", "cells")
    assert "rising CLK transition of 600 ns and a falling one of 0.05 ns" in rising
    # 600 ns over 0.6 is a 1000 ns ramp, so the clock runs from 10 to 1010 ns and steps are at most 100 ps
    assert "10n 0 1010n {vdd}" in rising
    assert "tran 1p " in rising and " 0 100p" in rising
    falling = slow_clock.edge_deck("zs_lsdfrbp_1", "falling", 0.3, "header", "cells")
    assert "rising CLK transition of 0.05 ns and a falling one of 0.3 ns" in falling
    assert " 0 10p" in falling
    both = slow_clock.edge_deck("zs_lsdfrbp_1", "both", 0.3, "header", "cells")
    assert "rising CLK transition of 0.3 ns and a falling one of 0.3 ns" in both
    with pytest.raises(slow_clock.SlowClockError, match="no CLK edge"):
        slow_clock.edge_deck("zs_lsdfrbp_1", "up", 1.0, "header", "cells")


def test_read_figures_fails_on_a_missing_or_garbled_figure():
    text = "\n".join(f"{name}              =  {value:e}" for name, value in GOOD.items())
    assert slow_clock.read_figures(text) == pytest.approx(GOOD)
    with pytest.raises(slow_clock.SlowClockError, match="no b_end"):
        slow_clock.read_figures(text.replace("b_end", "b_tail"))
    with pytest.raises(slow_clock.SlowClockError, match="unreadable a_least"):
        slow_clock.read_figures(text.replace("2.980000e+00", "nan"))


LIBERTY = """library (zs_lsdfrbp_1_slow_1p08V_3p0V_125C) {
  time_unit : "1ns" ;
  cell (zs_lsdfrbp_1) {
    pin (D) { direction : input ; max_transition : 9.0 ; }
    pin (CLK) {
      direction : input ;
      clock : true ;
      internal_power () { rise_power (scalar) { values ("0.5") ; } }
      max_transition : 2.5 ;
    }
  }
}
"""


def test_clock_max_transition_reads_the_clock_pin(tmp_path):
    path = tmp_path / "cell.lib"
    path.write_text(LIBERTY)
    assert slow_clock.clock_max_transition(path) == 2.5


@pytest.mark.parametrize("change,message", [
    (("max_transition : 2.5 ;", ""), "no max_transition"),
    (("max_transition : 2.5 ;", "max_transition : two ;"), "no max_transition"),
    (("pin (CLK)", "pin (CK)"), "no pin CLK"),
    (('"1ns"', '"1ps"'), "time_unit"),
    (("max_transition : 2.5 ;\n    }\n  }\n}\n", "max_transition : 2.5 ;\n"), "not closed"),
    (("max_transition : 2.5 ;", "max_transition : 0 ;"), "is 0"),
])
def test_clock_max_transition_fails_on_a_garbled_library(change, message, tmp_path):
    path = tmp_path / "cell.lib"
    path.write_text(LIBERTY.replace(*change))
    with pytest.raises(slow_clock.SlowClockError, match=message):
        slow_clock.clock_max_transition(path)


def test_clock_max_transition_fails_on_a_missing_library(tmp_path):
    with pytest.raises(FileNotFoundError):
        slow_clock.clock_max_transition(tmp_path / "none.lib")


def test_main_fails_without_its_environment(capsys):
    assert slow_clock.main([], environ={"SIGNOFF_DIR": "/tmp"}) == 1
    assert "not set" in capsys.readouterr().out


# slow clock: the deck against a hand calculation

# the pulse generator in XSPICE gates: the NAND sees CLK at {nand} V, the first inverter at {chain} V, and the chain
# delays by 1 ns. A pulse is made while CLK is above the NAND's threshold and the delayed CLK is still below the
# inverter's, and D passes into a latch for as long as the pulse lasts.
PULSED = """
.subckt zs_lsdfrbp_1 CLK D RESET_B Q Q_N VDD VDDH VSS
aclock [CLK] [clock] nand_input
.model nand_input adc_bridge(in_low={nand_low} in_high={nand_high} rise_delay=1e-12 fall_delay=1e-12)
afirst [CLK] [first] chain_input
.model chain_input adc_bridge(in_low={chain_low} in_high={chain_high} rise_delay=1e-12 fall_delay=1e-12)
achain first delayed chain
.model chain d_buffer(rise_delay=1n fall_delay=1n)
anot delayed delayed_n invert
.model invert d_inverter(rise_delay=1e-12 fall_delay=1e-12)
apulse [clock delayed_n] pulse both
.model both d_and(rise_delay=1e-12 fall_delay=1e-12)
ainputs [D RESET_B] [data reset_low] core
.model core adc_bridge(in_low=0.539 in_high=0.541 rise_delay=1e-12 fall_delay=1e-12)
aclear reset_low clear invert
alatch data pulse NULL clear stored stored_n latch
.model latch d_dlatch(data_delay=1e-12 enable_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
aoutputs [stored stored_n] [Q Q_N] level
.model level dac_bridge(out_low=0 out_high={vddh} t_rise=10p t_fall=10p)
.ends
"""


def pulsed(nand, chain):
    return PULSED.format(nand_low=nand - 0.001, nand_high=nand + 0.001, chain_low=chain - 0.001,
                         chain_high=chain + 0.001, vddh=VDDH)


@pytest.mark.parametrize("nand,chain,edge", [(0.64, 0.44, "rising"), (0.44, 0.64, "falling")])
def test_slow_clock_bench_finds_the_transition_of_a_hand_calculation(nand, chain, edge, tmp_path, capsys, monkeypatch):
    # the 0 to 100 % ramp of CLK lasts T / 0.6, so the two thresholds are crossed |nand - chain| / VDD x T / 0.6 apart,
    # and the pulse vanishes (or the second one appears) once that exceeds the 1 ns of the chain
    expected = 0.6 * 1e-9 * VDD / abs(nand - chain) * 1e9
    (tmp_path / "header.spice").write_text(f".param vdd={VDD}\n.param vddh={VDDH}\n")
    (tmp_path / "cells.spice").write_text(pulsed(nand, chain))
    monkeypatch.chdir(tmp_path)
    environ = {"SIGNOFF_DIR": str(tmp_path / "runs"), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
               "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_CORNER": "ss", "SIGNOFF_VDDH": str(VDDH)}
    assert slow_clock.main(["zs_lsdfrbp_1"], environ=environ) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    # the bisection brackets within 4 %, and a pulse of a few ps at the boundary may or may not pass the latch
    other = "falling" if edge == "rising" else "rising"
    assert float(figures["lsdfrbp_fail_ns"]) == pytest.approx(expected, rel=0.06)
    assert (figures["lsdfrbp_never_failed"], figures["lsdfrbp_failed_at_start"]) == ("0", "0")
    assert figures[f"lsdfrbp_{edge}_fail_ns"] == figures["lsdfrbp_fail_ns"]
    # the other edge, searched alone, makes no pulse at all, or one that lasts at least the 1 ns of the chain
    assert (figures[f"lsdfrbp_{other}_fail_ns"], figures[f"lsdfrbp_{other}_never_failed"]) == ("1000", "1")
    assert (tmp_path / "build" / "slow_clock" / "zs_lsdfrbp_1_ss.svg").read_text().startswith("<!-- generated by")
