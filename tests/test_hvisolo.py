import pytest

from zarva_lift.cells import zs_hvisolo_1
from zarva_lift.cells.zs_hvisolo_1 import Sizes
from zarva_lift.rules import RULES, rule
from zarva_lift.template import BAND, HEIGHT, NEIGHBOUR_OVERHANG, ROW_HEIGHT, SITE_WIDTH


def nudge(monkeypatch, name, value):
    monkeypatch.setitem(RULES, name, RULES[name]._replace(value=value))


def outline(canvas):
    (box,) = canvas.shapes["prBoundary"]
    return box


def test_thirteen_sites():
    box = outline(zs_hvisolo_1.draw())
    assert box.width == pytest.approx(13 * SITE_WIDTH)
    assert box.height == pytest.approx(HEIGHT)


def test_nmos_in_both_gaps_and_both_rows():
    canvas = zs_hvisolo_1.draw()
    width = outline(canvas).width
    (well,) = canvas.shapes["NWell"]
    inside = lambda box: well.x0 <= box.x0 and box.x1 <= well.x1 and well.y0 <= box.y0 and box.y1 <= well.y1
    # the tap strips under the VSS rails run the full width
    nmos = [box for box in canvas.shapes["Activ"] if not inside(box) and 0 < box.y0 and box.y1 < HEIGHT]
    assert len(nmos) == 2

    places = set()
    for box in nmos:
        if box.x1 + rule("NW.d1") <= well.x0 + 1e-9:
            side = "left"
        elif box.x0 - rule("NW.d1") >= well.x1 - 1e-9:
            side = "right"
        else:
            pytest.fail(f"nmos {box} is not in a gap")
        row = "lower" if box.y1 <= ROW_HEIGHT else "upper"
        assert box.y0 >= ROW_HEIGHT or row == "lower", box
        places.add((side, row))

        # NW.d1 from the neighbours' bands, which reach into the cell where the nmos lies beside them
        if box.y1 > BAND[0] and box.y0 < BAND[1]:
            assert box.x0 >= NEIGHBOUR_OVERHANG + rule("NW.d1") - 1e-9, box
            assert box.x1 <= width - NEIGHBOUR_OVERHANG - rule("NW.d1") + 1e-9, box
    assert places == {("left", "upper"), ("right", "lower")}


# fit guards: each rule value at its limit draws, one grid step past it raises

def test_nand_nmos_under_the_oxide(monkeypatch):
    # nmos top 4.15 + 2 x 0.34 + 0.38 + 2 L, at most 7.56 - 0.70
    nudge(monkeypatch, "Gat.a3", 0.825)
    zs_hvisolo_1.draw()
    nudge(monkeypatch, "Gat.a3", 0.83)
    with pytest.raises(ValueError, match=r"^NAND nmos ends at y = 6\.870, closer than TGO\.a to the top of the oxide$"):
        zs_hvisolo_1.draw()


def test_nand_pmos_under_the_nwell_top(monkeypatch):
    # the NAND sits M1.e above the VDD rail: pmos top 3.93 + M1.e + 2 x 0.34 + 0.38 + 2 x 0.40, at most 7.17 - 0.62
    nudge(monkeypatch, "M1.e", 0.76)
    zs_hvisolo_1.draw()
    nudge(monkeypatch, "M1.e", 0.765)
    with pytest.raises(ValueError, match=r"^NAND pmos ends at y = 6\.555, closer than NW\.c1 to the top of the VDDH NWell$"):
        zs_hvisolo_1.draw()


def test_output_pmos_under_the_vdd_rail(monkeypatch):
    # the output pmos starts Act.b above the ntap1 (1.01 to 1.31) and is 1.86 um tall, its upper source strip
    # 0.07 below its top, and the strip keeps M1.b from the rail at 3.56
    nudge(monkeypatch, "Act.b", 0.28)
    zs_hvisolo_1.draw()
    nudge(monkeypatch, "Act.b", 0.285)
    with pytest.raises(ValueError, match=r"^output pmos ends at y = 3\.455, too close under the VDD rail$"):
        zs_hvisolo_1.draw()


@pytest.mark.parametrize("field", ["nand_n", "nand_p", "out_n_finger", "out_p_finger"])
def test_device_narrower_than_a_contact(field):
    zs_hvisolo_1.draw(Sizes(**{field: 0.30}))
    with pytest.raises(ValueError, match=r"^region too narrow for a contact$"):
        zs_hvisolo_1.draw(Sizes(**{field: 0.295}))
