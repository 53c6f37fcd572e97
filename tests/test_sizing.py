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
