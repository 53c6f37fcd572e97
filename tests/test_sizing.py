import pytest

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
