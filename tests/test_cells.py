import pytest

from zarva_lift import rules
from zarva_lift.cells import zs_isolo_1


def test_isolo_lv_pmos_at_the_limit():
    # the pmos spans 2.06 um (band edge plus NW.c) to 3.30 um (pSD band less pSD.i)
    zs_isolo_1.draw(zs_isolo_1.Sizes(lv_p=1.24))
    with pytest.raises(ValueError, match="lv pmos of 1.245 um does not fit"):
        zs_isolo_1.draw(zs_isolo_1.Sizes(lv_p=1.245))


@pytest.mark.parametrize("space,fits", [(0.185, True), (0.19, False)])
def test_isolo_an_pad_beside_the_a_gate(monkeypatch, space, fits):
    # the A_N pad sits M1.b and a landing left of the X strip, 0.185 um from the A gate as the rules stand
    original = rules.rule

    def nudged(name):
        return space if name == "Gat.b" else original(name)

    monkeypatch.setattr(zs_isolo_1, "rule", nudged)
    if fits:
        zs_isolo_1.draw()
    else:
        with pytest.raises(ValueError, match="A_N pad too close to the A gate"):
            zs_isolo_1.draw()
