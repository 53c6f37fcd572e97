import klayout.db as db
import pytest

from zarva_lift import lef
from zarva_lift.cells import zs_lsup_1
from zarva_lift.geometry import GRID, LAYERS
from zarva_lift.rules import RULES, rule
from zarva_lift.template import HEIGHT, SITE_WIDTH, Template, TemplateError

# lv Activ ends at 1.00 and its gate at 0.80, so the lv band ends at 1.31
FRAME = Template(19, 1.00, 0.80, (3.11, 7.02), 4.50)


def frame(left, right):
    return Template(FRAME.sites, FRAME.lv_activ_right, FRAME.lv_gate_right, (left, right), FRAME.hv_activ_right)


@pytest.mark.parametrize(
    "edge, name, value, before, after",
    [
        ("tgo_bottom", "TGO.e", 0.96, 0.43, 0.48),
        ("tgo_bottom", "TGO.b", 0.37, 0.43, 0.52),
        ("tgo_top", "TGO.e", 0.96, 7.13, 7.08),
        ("tgo_left", "TGO.b", 0.40, 1.27, 1.40),
        ("tgo_left", "TGO.d", 0.60, 1.27, 1.40),
        ("tgo_right", "TGO.a", 0.30, 4.77, 4.80),
        ("hv_nwell_bottom", "NW.f", 0.30, 0.39, 0.45),
        ("hv_nwell_top", "NW.f", 0.30, 7.17, 7.11),
        ("hv_activ_bottom", "TGO.a", 0.30, 0.70, 0.73),
        ("lv_nwell_right", "NW.c", 0.35, 1.31, 1.35),
    ],
)
def test_edge_follows_rule(monkeypatch, edge, name, value, before, after):
    assert getattr(FRAME, edge) == pytest.approx(before)
    monkeypatch.setitem(RULES, name, RULES[name]._replace(value=value))
    assert getattr(FRAME, edge) == pytest.approx(after)


def test_validate_at_the_limits():
    left = round(FRAME.lv_nwell_right + rule("NW.b1"), 3)
    right = round(FRAME.width - 0.30 - rule("NW.b1"), 3)
    assert (left, right) == pytest.approx(FRAME.hv_nwell)
    frame(left, right).validate()


def test_validate_left_too_close():
    left = round(FRAME.lv_nwell_right + rule("NW.b1") - GRID, 3)
    with pytest.raises(TemplateError, match=r"hv NWell at x = 3\.105 is closer than NW\.b1 to the lv band ending at 1\.31"):
        frame(left, FRAME.hv_nwell[1]).validate()


def test_validate_right_too_close():
    right = round(FRAME.width - 0.30 - rule("NW.b1") + GRID, 3)
    with pytest.raises(TemplateError, match=r"hv NWell ending at x = 7\.025 is closer than NW\.b1 to the neighbour's band"):
        frame(FRAME.hv_nwell[0], right).validate()


def test_vddh_track_on_half_site_inside_nwell():
    half = rule("M2.a") / 2
    # slide a 2 um NWell across two sites in grid steps
    for step in range(round(2 * SITE_WIDTH / GRID) + 1):
        left = round(FRAME.hv_nwell[0] + step * GRID, 3)
        right = round(left + 2.0, 3)
        track = frame(left, right).vddh_track
        index = track / SITE_WIDTH - 0.5
        assert index == pytest.approx(round(index), abs=1e-9), (left, track)
        assert left <= track - half and track + half <= right, (left, track)
        assert abs(track - (left + right) / 2) <= SITE_WIDTH / 2 + 1e-9, (left, track)


def test_site_lef():
    lines = [line.strip() for line in lef.site_lef().splitlines()]
    start = lines.index("SITE zs_dh")
    assert lines[start : start + 5] == ["SITE zs_dh", "CLASS CORE ;", "SYMMETRY Y ;", "SIZE 0.48 BY 7.56 ;", "END zs_dh"]
    assert lines[-1] == "END LIBRARY"


# drawn cell, read back with klayout

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "zs_lsup_1.gds"
    zs_lsup_1.draw().write_gds(str(path))
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("zs_lsup_1")
    assert cell is not None
    assert layout.dbu == pytest.approx(0.001)
    return layout, cell


def region(drawn, layer):
    layout, cell = drawn
    index = layout.find_layer(*LAYERS[layer])
    assert index is not None, f"no {layer} layer in the drawn cell"
    return db.Region(cell.begin_shapes_rec(index)).merged()


def labels(drawn, layer):
    layout, cell = drawn
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return []
    return [(shape.text_string, shape.text.x, shape.text.y) for shape in cell.each_shape(index) if shape.is_text()]


def nm(value):
    return round(value * 1000)


@pytest.fixture(scope="module")
def boundary(drawn):
    return region(drawn, "prBoundary").bbox()


def test_boundary_whole_sites(boundary):
    assert (boundary.left, boundary.bottom, boundary.top) == (0, 0, nm(HEIGHT))
    assert boundary.width() > 0
    assert boundary.width() % nm(SITE_WIDTH) == 0


def test_rails(drawn, boundary):
    metal = region(drawn, "Metal1")
    pins = [polygon.bbox() for polygon in region(drawn, "Metal1.pin").each() if polygon.is_box()]
    width = boundary.width()
    for y in (0, 3780, 7560):
        rail = db.Box(0, y - 220, width, y + 220)
        assert rail in pins, f"no rail pin at y = {y / 1000}"
        assert (db.Region(rail) - metal).is_empty()
        # the rail must not be wider than 0.44 um
        for strip in (db.Box(0, y + 220, width, y + 225), db.Box(0, y - 225, width, y - 220)):
            assert not (db.Region(strip) - metal).is_empty(), f"Metal1 wider than the rail at y = {y / 1000}"


def test_vddh_pin(drawn, boundary):
    ((_, x, y),) = [label for label in labels(drawn, "Metal2.text") if label[0] == "VDDH"]
    pins = [polygon.bbox() for polygon in region(drawn, "Metal2.pin").each() if polygon.bbox().contains(db.Point(x, y))]
    assert len(pins) == 1
    pin = pins[0]
    assert (pin.bottom, pin.top) == (0, boundary.top)
    assert pin.width() == nm(rule("M2.a"))
    assert (db.Region(pin) - region(drawn, "Metal2")).is_empty()

    # centred on a half-site track, inside the hv NWell in x
    assert pin.center().x % nm(SITE_WIDTH) == nm(SITE_WIDTH) // 2
    (hv,) = [p.bbox() for p in region(drawn, "NWell").each() if p.bbox().left > 0]
    assert hv.left <= pin.left and pin.right <= hv.right


def test_labels(drawn):
    metal1 = {label[0] for label in labels(drawn, "Metal1.text")}
    metal2 = {label[0] for label in labels(drawn, "Metal2.text")}
    assert metal1 == {"A", "X", "VDD", "VSS"}
    assert metal2 == {"VDDH"}


def test_five_nm_grid(drawn):
    layout, cell = drawn
    step = nm(GRID)
    off = []
    for index in layout.layer_indexes():
        for shape in cell.each_shape(index):
            if shape.is_text():
                points = [db.Point(shape.text.x, shape.text.y)]
            else:
                points = list(shape.polygon.each_point_hull())
                for hole in range(shape.polygon.holes()):
                    points += list(shape.polygon.each_point_hole(hole))
            off += [(layout.get_info(index), point) for point in points if point.x % step or point.y % step]
    assert not off, off[:5]


# a cell without lv devices, where the neighbours' bands are the nearest other NWell

BARE = Template(15, None, None, (2.10, 5.10), 4.48, (3.54, 7.17))


def bare(left, right, span=(3.54, 7.17)):
    return Template(BARE.sites, None, None, (left, right), BARE.hv_activ_right, span)


def test_bare_at_the_limits():
    assert BARE.lv_nwell_right == pytest.approx(0.30)
    assert (BARE.tgo_left, BARE.tgo_right) == pytest.approx((0.43, BARE.width - 0.43))
    BARE.validate()


@pytest.mark.parametrize(
    "left, right, message",
    [
        (2.095, 5.10, r"hv NWell at x = 2\.095 is closer than NW\.b1 to the neighbour's band ending at 0\.300$"),
        (2.10, 5.105, r"^hv NWell ending at x = 5\.105 is closer than NW\.b1 to the neighbour's band at 6\.900"),
    ],
    ids=["left", "right"],
)
def test_bare_nwell_too_close(left, right, message):
    with pytest.raises(TemplateError, match=message):
        bare(left, right).validate()


@pytest.mark.parametrize("span", [(0.385, 7.17), (3.54, 7.175)], ids=["bottom", "top"])
def test_bare_nwell_too_close_to_a_tap(span):
    bare(2.10, 5.10, (0.39, 7.17)).validate()
    with pytest.raises(TemplateError, match=r"within NW\.f of a ptap1 strip"):
        bare(2.10, 5.10, span).validate()


def test_neighbour_overhang_covers_the_kit():
    import os
    from pathlib import Path

    from zarva_lift.template import NEIGHBOUR_OVERHANG

    gds = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
    assert gds.is_file(), f"kit cell library missing: {gds}"
    layout = db.Layout()
    layout.read(str(gds))
    well, outline = layout.find_layer(*LAYERS["NWell"]), layout.find_layer(*LAYERS["prBoundary"])
    widest = {}
    for cell in layout.each_cell():
        bounds = db.Region(cell.begin_shapes_rec(outline)).bbox()
        wells = db.Region(cell.begin_shapes_rec(well)).bbox()
        if bounds.empty() or wells.empty():
            continue
        widest[cell.name] = max(bounds.left - wells.left, wells.right - bounds.right) * layout.dbu
    assert len(widest) > 50
    name = max(widest, key=widest.get)
    assert widest[name] <= NEIGHBOUR_OVERHANG + 1e-9, (name, widest[name])
    # the kit's own pattern stays at 0.24 um for most cells, so the bound is not loose by accident
    assert widest[name] > 0.24 + 1e-9
