import pytest

from zarva_lift.cells import zs_isolo_1


def test_isolo_lv_pmos_at_the_limit():
    # the pmos spans 2.06 um (band edge plus NW.c) to 3.30 um (pSD band less pSD.i)
    zs_isolo_1.draw(zs_isolo_1.Sizes(lv_p=1.24))
    with pytest.raises(ValueError, match="lv pmos of 1.245 um does not fit"):
        zs_isolo_1.draw(zs_isolo_1.Sizes(lv_p=1.245))


@pytest.mark.parametrize("sizes", [{"cap_vdd_w": 0.975}, {"cap_vss_l": 1.10}])
def test_isolo_capacitors_at_the_limit(sizes):
    zs_isolo_1.draw(zs_isolo_1.Sizes(**sizes))


# the capacitor to VDD sits on top of the one to VSS, and its drains keep M1.b from the VDD rail
@pytest.mark.parametrize("sizes", [{"cap_vdd_w": 0.98}, {"cap_vss_l": 1.105}])
def test_isolo_capacitors_past_the_limit(sizes):
    with pytest.raises(ValueError, match="capacitor to VDD too close to the VDD rail"):
        zs_isolo_1.draw(zs_isolo_1.Sizes(**sizes))
