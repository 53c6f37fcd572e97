import re

import pytest
from stand_ins import switch_and

from zarva_lift.char import sizing


def fake_writes(monkeypatch, limit):
    calls = []

    def simulate(subckt, cell, corner):
        scale = float(subckt)
        calls.append(scale)
        return {"writes": scale <= limit}

    monkeypatch.setattr(sizing, "simulate", simulate)
    return calls


@pytest.mark.parametrize("limit", [1.3, 2.62, 11.0])
def test_keeper_limit_brackets_the_threshold(monkeypatch, limit):
    calls = fake_writes(monkeypatch, limit)
    found = sizing.keeper_limit(lambda scale: str(scale), "zs_lsup_1", "ss")
    assert found <= limit
    assert found > limit / 1.012
    assert len(calls) == 2 + sizing.STEPS


def test_keeper_limit_ends(monkeypatch):
    fake_writes(monkeypatch, 0.5)
    assert sizing.keeper_limit(lambda scale: str(scale), "zs_lsup_1", "ss") == 0.0
    fake_writes(monkeypatch, 100.0)
    assert sizing.keeper_limit(lambda scale: str(scale), "zs_lsup_1", "ss") == sizing.KEEPER_CEILING


def fake_ngspice(monkeypatch, text):
    monkeypatch.setattr(sizing, "ngspice", lambda deck: text)


@pytest.mark.parametrize(
    "high,low,writes",
    [(2.71, 0.29, True), (2.69, 0.29, False), (2.71, 0.31, False), (0.29, 2.71, False)],
)
def test_writes_needs_both_levels_within_ten_percent(monkeypatch, high, low, writes):
    fake_ngspice(monkeypatch, f"x_high = {high}\nx_low = {low}\nrise = 5e-10\nfall = 7e-10\n")
    result = sizing.simulate("", "zs_lsup_1", "ss")
    assert result["writes"] is writes


def test_rise_and_fall_keep_their_edges(monkeypatch):
    fake_ngspice(monkeypatch, "x_high = 3.0\nx_low = 0\nrise = 5e-10\nfall = 7e-10\n")
    result = sizing.simulate("", "zs_lsup_1", "ss")
    assert result["rise_ps"] == pytest.approx(500)
    assert result["fall_ps"] == pytest.approx(700)
    assert result["rise_slew_ps"] is None


def test_missing_level_fails(monkeypatch):
    fake_ngspice(monkeypatch, "rise = 5e-10\n")
    with pytest.raises(KeyError):
        sizing.simulate("", "zs_lsup_1", "ss")


CYCLE = """\
x_high = 3.0
x_low = 0
rise = 5e-10
fall = 7e-10
q_rise              =  1.830000e-14 from=  1.000000e-09 to=  1.100000e-08
q_fall              =  3.830000e-14 from=  1.100000e-08 to=  2.100000e-08
energy              =  3.106000e-13 from=  1.000000e-09 to=  2.100000e-08
"""


def test_cycle_reads_charge_and_energy(monkeypatch):
    fake_ngspice(monkeypatch, CYCLE)
    result = sizing.cycle("", "ss")
    assert result["q_rise_fc"] == pytest.approx(18.3)
    assert result["q_fall_fc"] == pytest.approx(38.3)
    assert result["energy_fj"] == pytest.approx(310.6)


@pytest.mark.parametrize(
    "old,new",
    [
        ("q_rise              =  1.830000e-14 from=  1.000000e-09 to=  1.100000e-08\n", ""),
        ("q_fall              =  3.830000e-14", " meas tran q_fall integ i(va) failed!"),
        ("energy              =  3.106000e-13", "energy              =  3.1060e-13x"),
        ("energy              =  3.106000e-13", "energy              =  nan"),
        ("q_rise              =  1.830000e-14", "q_rise              =  inf"),
        # what ngspice prints for a window outside the run
        ("q_fall              =  3.830000e-14 from=  1.100000e-08",
         "q_fall              =  0.000000e+00 from=  nan"),
        ("energy              =  3.106000e-13 from=  1.000000e-09 to=  2.100000e-08",
         "energy              =  3.106000e-13 from=  1.000000e-09 to=  1.100000e-08"),
    ],
)
def test_cycle_fails_on_missing_or_garbled_output(monkeypatch, old, new):
    assert old in CYCLE
    fake_ngspice(monkeypatch, CYCLE.replace(old, new))
    with pytest.raises(sizing.MeasureError):
        sizing.cycle("", "ss")


def test_power_up_fails_on_missing_output(monkeypatch):
    fake_ngspice(monkeypatch, "x_end = 0\nnb_end = 3.0\nna_end = 0\n")
    with pytest.raises(sizing.MeasureError):
        sizing.power_up("", "ss", 1e-5)


@pytest.mark.parametrize("x,state", [(0.29, "low"), (0.31, "mid"), (2.69, "mid"), (2.71, "high")])
def test_power_up_state(monkeypatch, x, state):
    fake_ngspice(monkeypatch, f"x_end = {x}\nnb_end = 1.5\nna_end = 1.5\niddh_end = -8e-5\n")
    result = sizing.power_up("", "ss", 1e-5)
    assert result["state"] == state
    assert result["iddh_ua"] == pytest.approx(80)


# stand-in cells with a hand-calculated supply energy per 20 ns period at ss (VDD 1.08 V, VDDH 3.0 V)
PERIOD = 20e-9
TRAMP = 100e-12 / 0.6
HOLD = "RX X VSS 1meg\n"
SWITCHES = """\
S1 VDDH X A VSS on
S2 X VSS VSS A off
.model on sw vt=0.6 vh=0 ron=10k roff=1e12
.model off sw vt=-0.4 vh=0 ron=10k roff=1e12
"""


def stand_in(body):
    return ".subckt zs_lsup_1 A X VDD VDDH VSS\n" + body + ".ends\n"


@pytest.mark.parametrize(
    "body,energy",
    [
        # the 10 fF load charged from VDDH once a period: C V^2
        (SWITCHES, 10e-15 * 3.0 ** 2),
        ("RH VDDH VSS 100k\n" + HOLD, 3.0 ** 2 / 100e3 * PERIOD),
        ("RD VDD VSS 100k\n" + HOLD, 1.08 ** 2 / 100e3 * PERIOD),
        # A high for 10 ns less one ramp, plus a third of each ramp
        ("RA A VSS 100k\n" + HOLD, 1.08 ** 2 / 100e3 * (10e-9 - TRAMP / 3)),
    ],
)
def test_energy_matches_a_hand_calculation(body, energy):
    result = sizing.cycle(stand_in(body), "ss")
    assert result["energy_fj"] == pytest.approx(energy * 1e15, rel=0.02)


def test_charge_matches_a_hand_calculation():
    # 10 fF on A: C VDD into A on the rising edge and back out on the falling one
    result = sizing.cycle(stand_in("CA A VSS 10f\n" + HOLD), "ss")
    assert result["q_rise_fc"] == pytest.approx(10 * 1.08, rel=0.02)
    assert result["q_fall_fc"] == pytest.approx(10 * 1.08, rel=0.02)


def test_driven_deck_inverts_the_stimulus_for_a_kit_driver(monkeypatch):
    decks = []

    def ngspice(deck):
        decks.append(deck)
        return "x_high = 3.0\nx_low = 0\nrise = 5e-10\nfall = 7e-10\n"

    monkeypatch.setattr(sizing, "ngspice", ngspice)
    sizing.driven("", "ideal", "ss")
    sizing.driven("", "sg13g2_nand4_1", "ss")
    ideal, kit = decks
    assert "VA A 0 PWL(0 0 1n 0" in ideal and "Xdrive" not in ideal
    assert "VA AIN 0 PWL(0 {vdd} 1n {vdd}" in kit
    assert "Xdrive A AIN VDD VDD VDD VDD VSS sg13g2_nand4_1" in kit
    assert "sg13g2_stdcell.spice" in kit


def test_driven_needs_a_known_driver():
    with pytest.raises(KeyError):
        sizing.driven("", "sg13g2_nokit_1", "ss")


# isolation cells

GATE = """\
x_high = 1.08
x_low = 0
x_isolated = 0
x_released = 1.08
rise = 2.6e-10
fall = 1.8e-10
rise_slew = 1.7e-10
fall_slew = 8e-11
enable_fall = 4.4e-10
enable_rise = 2.2e-10
energy_vdd          =  2.280000e-14 from=  1.000000e-09 to=  2.100000e-08
energy_vddh         =  7.300000e-19 from=  1.000000e-09 to=  2.100000e-08
"""


def with_values(text, **values):
    for name, value in values.items():
        text, count = re.subn(rf"^{name} = .*$", f"{name} = {value}", text, flags=re.M)
        assert count == 1
    return text


def test_gate_timing_reads_each_figure(monkeypatch):
    fake_ngspice(monkeypatch, GATE)
    result = sizing.gate_timing("zs_isolo_1", "", "ss")
    assert result["rise_ps"] == pytest.approx(260)
    assert result["fall_ps"] == pytest.approx(180)
    assert result["enable_fall_ps"] == pytest.approx(440)
    assert result["enable_rise_ps"] == pytest.approx(220)
    assert result["energy_vdd_fj"] == pytest.approx(22.8)
    assert result["energy_vddh_fj"] == pytest.approx(0.00073)
    assert result["works"] is True


@pytest.mark.parametrize("rise,fall,slower", [(2.6e-10, 1.8e-10, "rise"), (1.8e-10, 2.6e-10, "fall")])
@pytest.mark.parametrize("enable_fall,enable_rise,enable_slower", [(4.4e-10, 2.2e-10, "fall"), (2.2e-10, 4.4e-10, "rise")])
def test_gate_timing_picks_the_slower_edges(monkeypatch, rise, fall, slower, enable_fall, enable_rise, enable_slower):
    fake_ngspice(monkeypatch, with_values(GATE, rise=rise, fall=fall, enable_fall=enable_fall, enable_rise=enable_rise))
    result = sizing.gate_timing("zs_isolo_1", "", "ss")
    assert (result["a_ps"], result["a_edge"]) == (pytest.approx(260), slower)
    assert (result["enable_ps"], result["enable_edge"]) == (pytest.approx(440), enable_slower)
    assert result["ratio"] == pytest.approx(440 / 260)


@pytest.mark.parametrize("missing", ["fall", "enable_rise"])
def test_gate_timing_counts_a_missing_edge_as_the_slowest(monkeypatch, missing):
    fake_ngspice(monkeypatch, GATE.replace(f"\n{missing} = ", f"\n{missing}_lost = "))
    result = sizing.gate_timing("zs_isolo_1", "", "ss")
    assert result[missing + "_ps"] is None
    assert result["ratio"] is None
    edge = "a_edge" if missing == "fall" else "enable_edge"
    assert result[edge] == missing.removeprefix("enable_")


# X is at VDD for zs_isolo_1 and at VDDH for zs_hvisolo_1, each within 10 % of its rail
@pytest.mark.parametrize(
    "cell,name,value,works",
    [
        ("zs_isolo_1", "x_isolated", 0.107, True),
        ("zs_isolo_1", "x_isolated", 0.109, False),
        ("zs_isolo_1", "x_released", 0.973, True),
        ("zs_isolo_1", "x_released", 0.971, False),
        ("zs_isolo_1", "x_low", 0.109, False),
        ("zs_isolo_1", "x_high", 0.971, False),
        ("zs_hvisolo_1", "x_low", 0.29, True),
        ("zs_hvisolo_1", "x_high", 2.69, False),
    ],
)
def test_gate_timing_needs_every_level_within_ten_percent(monkeypatch, cell, name, value, works):
    text = GATE.replace("x_high = 1.08", "x_high = 3.0").replace("x_released = 1.08", "x_released = 3.0") \
        if cell == "zs_hvisolo_1" else GATE
    fake_ngspice(monkeypatch, with_values(text, **{name: value}))
    assert sizing.gate_timing(cell, "", "ss")["works"] is works


@pytest.mark.parametrize(
    "old,new",
    [
        ("x_isolated = 0\n", ""),
        ("x_high = 1.08", "x_high = nan"),
        ("energy_vdd          =  2.280000e-14 from=  1.000000e-09 to=  2.100000e-08\n", ""),
        ("energy_vddh         =  7.300000e-19", "energy_vddh         =  7.3e-19x"),
        ("energy_vdd          =  2.280000e-14", "energy_vdd          =  inf"),
        ("energy_vddh         =  7.300000e-19 from=  1.000000e-09 to=  2.100000e-08",
         "energy_vddh         =  0.000000e+00 from=  nan"),
        ("energy_vdd          =  2.280000e-14 from=  1.000000e-09 to=  2.100000e-08",
         "energy_vdd          =  2.280000e-14 from=  1.000000e-09 to=  1.100000e-08"),
    ],
)
def test_gate_timing_fails_on_missing_or_garbled_output(monkeypatch, old, new):
    assert old in GATE
    fake_ngspice(monkeypatch, GATE.replace(old, new))
    with pytest.raises(sizing.MeasureError):
        sizing.gate_timing("zs_isolo_1", "", "ss")


def leakage_output(vdd, vddh, clamp=0.0072):
    lines = [f"x_clamp = {clamp}"]
    for state, current in zip(sizing.STATES, vdd):
        lines.append(f"leak_vdd_{sizing.state_name(state)} = {current}")
    for state, current in zip(sizing.STATES, vddh):
        lines.append(f"leak_vddh_{sizing.state_name(state)} = {current}")
    return "\n".join(lines) + "\n"


# the states in order a0_en0, a0_en1, a1_en0, a1_en1; at ss VDD is 1.08 V and VDDH 3.0 V
@pytest.mark.parametrize(
    "vdd,vddh,worst",
    [
        ([4e-9, 1e-9, 1e-9, 1e-9], [0, 0, 0, 1e-9], "a0_en0"),
        ([1e-9, 1e-9, 1e-9, 4e-9], [1e-9, 0, 0, 0], "a1_en1"),
        # the VDDH current counts at 3.0 V, so it outweighs a larger VDD current
        ([2e-9, 0, 0, 0], [0, 0, 1e-9, 0], "a1_en0"),
        ([0, 0, 2e-9, 0], [1e-9, 0, 0, 0], "a0_en0"),
    ],
)
def test_gate_leakage_picks_the_worst_state(monkeypatch, vdd, vddh, worst):
    fake_ngspice(monkeypatch, leakage_output(vdd, vddh))
    result = sizing.gate_leakage("zs_isolo_1", "", "ss")
    assert result["worst_state"] == worst
    power = {sizing.state_name(state): (i * 1.08 + ih * 3.0) * 1e9 for state, i, ih in zip(sizing.STATES, vdd, vddh)}
    assert result["worst_nw"] == pytest.approx(power[worst])
    assert result["mean_nw"] == pytest.approx(sum(power.values()) / 4)
    assert result["leak_vdd_mean_na"] == pytest.approx(sum(vdd) / 4 * 1e9)
    assert result["leak_vddh_mean_na"] == pytest.approx(sum(vddh) / 4 * 1e9)
    assert result["clamp_mv"] == pytest.approx(7.2)


@pytest.mark.parametrize("old,new", [("leak_vddh_a1_en0 = 0", "leak_vddh_a1_en0 = nan"), ("x_clamp = 0.0072\n", ""),
                                     ("leak_vdd_a0_en1 = 1e-09\n", "")])
def test_gate_leakage_fails_on_missing_output(monkeypatch, old, new):
    text = leakage_output([1e-9] * 4, [0] * 4)
    assert old in text
    fake_ngspice(monkeypatch, text.replace(old, new))
    with pytest.raises(sizing.MeasureError):
        sizing.gate_leakage("zs_isolo_1", "", "ss")


def test_kit_and2_has_no_clamp(monkeypatch):
    decks = []

    def ngspice(deck):
        decks.append(deck)
        return leakage_output([1e-9] * 4, [0] * 4).replace("x_clamp = 0.0072\n", "")

    monkeypatch.setattr(sizing, "ngspice", ngspice)
    assert sizing.gate_leakage("sg13g2_and2_1", "", "ss")["clamp_mv"] is None
    assert "XCLAMP" not in decks[0]
    assert "Xa1_en0 X_a1_en0 A_a1_en0 EN_a1_en0 VDD_a1_en0 VSS sg13g2_and2_1" in decks[0]


def test_gate_netlist_takes_every_size():
    text = sizing.gate("zs_isolo_1", dict(sizing.ISOLO_SIZES, MP0=(0.6, 2)))
    assert text.startswith(".subckt zs_isolo_1 A ISO_N X VDD VDDH VSS\n")
    assert "XMP0 ISO ISO_N VDD VDD sg13_hv_pmos w=0.6000u l=0.4u ng=2" in text
    assert text.count("\nX") == len(sizing.ISOLO_SIZES)
    with pytest.raises(KeyError):
        sizing.gate("zs_hvisolo_1", {"MN1": (0.6, 1)})


def switch_gate(cell, extra=""):
    ports, _, supplies = sizing.GATES[cell]
    a, enable, _ = (sizing.CORNERS["ss"][supply] for supply in supplies)
    return switch_and(cell, ports, "VDD" if supplies[2] == "vdd" else "VDDH", ports.split()[1], a, enable, extra)


@pytest.mark.parametrize(
    "cell,extra,energy_vdd,energy_vddh",
    [
        # the 10 fF load charged once a period from X's own supply: C V^2
        ("zs_isolo_1", "", 10e-15 * 1.08 ** 2, 0),
        ("zs_hvisolo_1", "", 0, 10e-15 * 3.0 ** 2),
        # and a 1 MOhm load on the other supply over the 20 ns period
        ("zs_isolo_1", "RH VDDH VSS 1meg\n", 10e-15 * 1.08 ** 2, 3.0 ** 2 / 1e6 * 20e-9),
        ("zs_hvisolo_1", "RD VDD VSS 1meg\n", 1.08 ** 2 / 1e6 * 20e-9, 10e-15 * 3.0 ** 2),
    ],
)
def test_gate_energy_matches_a_hand_calculation(cell, extra, energy_vdd, energy_vddh):
    result = sizing.gate_timing(cell, switch_gate(cell, extra), "ss")
    assert result["works"] is True
    assert result["energy_vdd_fj"] == pytest.approx(energy_vdd * 1e15, rel=0.02, abs=0.01)
    assert result["energy_vddh_fj"] == pytest.approx(energy_vddh * 1e15, rel=0.02, abs=0.01)


def test_gate_leakage_and_clamp_match_a_hand_calculation():
    # 1 uA into 12 kOhm, and a current for each supply and state that says which inputs are high
    extra = ("RX X VSS 12k\n"
             "BVDD VDD VSS I = 1n + 2n * u(v(A) - 0.54) + 4n * u(v(ISO_N) - 1.5)\n"
             "BVDDH VDDH VSS I = 10n + 20n * u(v(A) - 0.54) + 40n * u(v(ISO_N) - 1.5)\n")
    result = sizing.gate_leakage("zs_isolo_1", ".subckt zs_isolo_1 A ISO_N X VDD VDDH VSS\n" + extra + ".ends\n", "ss")
    assert result["clamp_mv"] == pytest.approx(12.0, rel=0.01)
    expected = {(0, 0): 1, (0, 1): 5, (1, 0): 3, (1, 1): 7}
    for state, current in expected.items():
        assert result["leak_vdd_na"][state] == pytest.approx(current, rel=0.01)
        assert result["leak_vddh_na"][state] == pytest.approx(10 * current, rel=0.01)
    assert result["worst_state"] == "a1_en1"
    assert result["leak_vdd_mean_na"] == pytest.approx(4, rel=0.01)
