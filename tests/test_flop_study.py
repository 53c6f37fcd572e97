import pytest
from stand_ins import flop as flop_stand_in

from zarva_lift.char import flop
from zarva_lift.char.sizing import MeasureError


def test_devices_read_every_size_of_the_schematic():
    devices = {name: rest for name, *rest in flop.devices()}
    assert len(devices) == 36
    assert devices["MP1"] == ["C1 CLK VDD VDD", "sg13_lv_pmos", 0.3, 0.5, 1]
    assert devices["MC1"] == ["VSS C1 VSS VSS", "sg13_lv_nmos", 2.0, 1.0, 1]
    assert devices["MN14"] == ["L_N SET VSS VSS", "sg13_hv_nmos", 4.0, 0.45, 2]


def test_subckt_takes_width_fingers_and_length():
    text = flop.subckt({"MN14": (3.0, 2), "MP1": (0.3, 1, 0.13), "MC1": None})
    assert "XMC1" not in text
    assert "XMN14 L_N SET VSS VSS sg13_hv_nmos w=3.0u l=0.45u ng=2" in text
    assert "XMP1 C1 CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1" in text
    assert "XMN15 L CLR VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=2" in text


def test_devices_fail_on_an_empty_schematic(tmp_path):
    path = tmp_path / "empty.cdl"
    path.write_text(".SUBCKT zs_lsdfrbp_1 CLK\n.ENDS\n")
    with pytest.raises(MeasureError):
        flop.devices(path)


def fake_ngspice(monkeypatch, text):
    monkeypatch.setattr(flop, "ngspice", lambda deck: text)


LEVELS = {"q_first": 2.9, "q_second": 0.1, "q_third": 2.9, "q_reset": 0.1}


@pytest.mark.parametrize("name,value,works", [
    ("q_first", 2.69, False), ("q_first", 2.71, True),
    ("q_second", 0.31, False), ("q_second", 0.29, True),
    ("q_third", 2.69, False), ("q_reset", 0.31, False),
])
def test_transient_needs_each_level_within_ten_percent(monkeypatch, name, value, works):
    values = dict(LEVELS, **{name: value})
    fake_ngspice(monkeypatch, "\n".join(f"{key} = {number}" for key, number in values.items()))
    assert flop.transient("", "ss")["works"] is works


def test_transient_keeps_the_edges_apart(monkeypatch):
    text = "\n".join(f"{key} = {number}" for key, number in LEVELS.items())
    fake_ngspice(monkeypatch, text + "\nrise = 4e-10\nfall = 9e-10\npulse = 1.2e-9\nwrite = 6e-10\n")
    result = flop.transient("", "ss")
    assert (result["rise_ps"], result["fall_ps"]) == pytest.approx((400, 900))
    assert result["margin"] == pytest.approx(2.0)


def test_transient_fails_on_a_missing_level(monkeypatch):
    fake_ngspice(monkeypatch, "q_first = 2.9\nq_second = 0.1\nq_third = 2.9\n")
    with pytest.raises(MeasureError, match="q_reset"):
        flop.transient("", "ss")


# the bisections against stand-ins in XSPICE gates, whose limits are known

def test_hold_time_matches_the_delay_of_a_stand_in():
    # the stand-in samples D 200 ps after CLK crosses half of VDD; eight steps over 3 ns resolve 11.7 ps
    cell = flop_stand_in(threshold=1.08 / 2, clock_delay=200e-12)
    assert 0.200 <= flop.hold_time(cell, "ss") <= 0.200 + 3.0 / 256 + 0.002


def test_lowest_vdd_matches_the_threshold_of_a_stand_in():
    # CLK, D and RESET_B swing to VDD, and the stand-in reads them at 0.85 V
    cell = flop_stand_in(threshold=0.85, powered_above=0.85, high=3.6)
    assert 0.85 <= flop.lowest_vdd(cell, "skew") <= 0.85 + 0.48 / 256 + 0.002


# largest excursion of the lv nets

@pytest.mark.parametrize("high,low,expected", [(1.2, 0.1, (1.2, "c1")), (1.1, 0.3, (1.3, "c2"))])
def test_worst_excursion_takes_either_side_of_the_rails(high, low, expected):
    values = {"high_c1": high * 1.08, "low_c1": 0.0, "high_c2": 1.08, "low_c2": -low * 1.08}
    ratio, net = flop.worst_excursion(values, ["c1", "c2"], 1.08)
    assert (round(ratio, 6), net) == expected


def test_worst_excursion_fails_on_a_missing_net():
    with pytest.raises(MeasureError, match="low_c2"):
        flop.worst_excursion({"high_c1": 1.1, "low_c1": 0.0, "high_c2": 1.1}, ["c1", "c2"], 1.08)


def test_excursion_matches_a_stand_in_with_known_levels():
    # C1 follows CLK to 1.25 VDD and C3 dips to -0.15 VDD while CLK is high
    cell = (".subckt zs_lsdfrbp_1 CLK D RESET_B Q Q_N VDD VDDH VSS\n"
            "BC1 C1 VSS V = 1.25 * v(CLK)\nBC3 C3 VSS V = -0.15 * v(CLK)\nRQ Q VSS 1k\n.ends\n")
    ratio, net = flop.excursion(cell, "ss")
    assert (round(ratio, 3), net) == (1.25, "c1")


def test_series_gating_restores_the_nor_stacks():
    text = flop.series_gating(flop.subckt())
    assert "XMP9 SET P_N S1 VDD" in text and "XMP8 S1 DB VDD VDD" in text
    assert "XMP12 R1 D VDD VDD" in text and "XMN12 CLR D VSS VSS" in text
    assert "DR DB VDD" not in text


EXTRACTED = """.subckt zs_lsdfrbp_1 CLK D RESET_B Q Q_N VDD VDDH VSS
Cw1 VSS l 1e-15
Cw2 l_n L 4e-16
Cw3 clr VSS 2e-15
.ends
"""


def test_without_wiring_drops_only_the_latch_capacitors():
    text = flop.without_wiring(EXTRACTED, ("l", "l_n"))
    assert "Cw1" not in text and "Cw2" not in text
    assert "Cw3 clr VSS 2e-15" in text


def test_without_wiring_fails_when_nothing_touches_the_nets():
    with pytest.raises(MeasureError, match="no wiring capacitor"):
        flop.without_wiring(EXTRACTED, ("q",))


def test_wiring_fails_without_an_extracted_netlist(tmp_path):
    with pytest.raises(MeasureError, match="signoff extract"):
        flop.wiring(tmp_path / "none.spice")


def test_limits_fail_without_an_extracted_netlist(tmp_path):
    with pytest.raises(MeasureError, match="signoff extract"):
        flop.limits(tmp_path / "none.spice")
