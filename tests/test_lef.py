import re

import gdstk
import pytest

from zarva_lift import lef
from zarva_lift.cells import zs_lsup_1
from zarva_lift.geometry import Box, Canvas
from zarva_lift.lef import LefError, cell_lef
from zarva_lift.template import HEIGHT, RAIL_HALF, ROW_HEIGHT


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "zs_lsup_1.gds"
    zs_lsup_1.draw().write_gds(str(path))
    return path


def pin_block(text, pin):
    match = re.search(rf"^  PIN {pin}\n(.*?)^  END {pin}\n", text, re.M | re.S)
    assert match, f"no PIN {pin} block"
    return match.group(1)


def test_cell_lef(drawn):
    text = cell_lef(drawn, "zs_lsup_1")
    lines = text.splitlines()
    assert "MACRO zs_lsup_1" in lines and "END zs_lsup_1" in lines
    assert "  SITE zs_dh ;" in lines

    (width,) = re.findall(r"^  SIZE (\S+) BY 7\.56 ;$", text, re.M)
    sites = float(width) / 0.48
    assert sites == pytest.approx(round(sites)) and sites >= 1

    assert re.findall(r"^  PIN (\S+)$", text, re.M) == ["A", "X", "VDD", "VDDH", "VSS"]
    vddh = pin_block(text, "VDDH")
    assert "USE POWER ;" in vddh
    assert re.findall(r"LAYER (\S+) ;", vddh) == ["Metal2"]
    assert re.search(r"RECT \S+ 0 \S+ 7\.56 ;", vddh)

    obs = re.search(r"^  OBS\n(.*?)^  END\n", text, re.M | re.S)
    assert obs, "no OBS section"
    assert "LAYER Metal1 ;" in obs.group(1) and "RECT" in obs.group(1)


# small cells built at test time, each with one fault

def stub(path, width=1.92, drop=(), extra=None):
    canvas = Canvas("zs_stub")
    canvas.rect("prBoundary", 0, 0, width, HEIGHT)
    pins = [
        ("Metal1", "A", Box(0.20, 1.20, 0.50, 1.50)),
        ("Metal1", "X", Box(1.20, 5.00, 1.50, 5.30)),
        ("Metal1", "VDD", Box(0, ROW_HEIGHT - RAIL_HALF, width, ROW_HEIGHT + RAIL_HALF)),
        ("Metal2", "VDDH", Box(0.62, 0, 0.82, HEIGHT)),
        ("Metal1", "VSS", Box(0, -RAIL_HALF, width, RAIL_HALF)),
        ("Metal1", "VSS", Box(0, HEIGHT - RAIL_HALF, width, HEIGHT + RAIL_HALF)),
    ]
    for layer, text, box in pins:
        if text not in drop:
            canvas.pin(layer, text, box)
    if extra:
        extra(canvas)
    canvas.write_gds(str(path))
    return path


def bare_a(canvas):
    canvas.rect("Metal1", 0.20, 1.20, 0.50, 1.50)
    canvas.label("Metal1", "A", 0.35, 1.35)


def stray_y(canvas):
    canvas.pin("Metal1", "Y", Box(1.20, 2.00, 1.50, 2.30))


def test_stub_is_clean(tmp_path):
    text = cell_lef(stub(tmp_path / "stub.gds"), "zs_stub")
    assert "  SIZE 1.92 BY 7.56 ;" in text.splitlines()


@pytest.mark.parametrize(
    "name, options, message",
    [
        ("zs_lsup_1", {}, r"has no cell zs_lsup_1"),
        ("zs_stub", {"width": 2.00}, r"zs_stub boundary .* is not whole zs_dh sites"),
        ("zs_stub", {"drop": ["A"], "extra": bare_a}, r"label A on Metal1 has no pin shape under it"),
        ("zs_stub", {"drop": ["X"]}, r"pins missing \['X'\], unknown labels \[\]"),
        ("zs_stub", {"extra": stray_y}, r"pins missing \[\], unknown labels \['Y'\]"),
    ],
    ids=["no cell", "partial site", "label without pin", "missing label", "unknown label"],
)
def test_bad_cell(tmp_path, name, options, message):
    path = stub(tmp_path / "stub.gds", **options)
    with pytest.raises(LefError, match=message):
        cell_lef(path, name)


def unreadable(tmp_path, drawn, kind):
    path = tmp_path / f"{kind}.gds"
    if kind == "text":
        path.write_text("zs_lsup_1\n")
    elif kind == "truncated":
        data = drawn.read_bytes()
        path.write_bytes(data[: len(data) // 2])
    elif kind == "no_endlib":
        path.write_bytes(drawn.read_bytes()[:-4])
    return path


KINDS = ["missing", "text", "truncated", "no_endlib"]


@pytest.mark.parametrize("kind", KINDS)
def test_unreadable_gds_gives_no_lef(tmp_path, drawn, kind):
    path = unreadable(tmp_path, drawn, kind)
    with pytest.raises(LefError):
        cell_lef(path, "zs_lsup_1")


@pytest.mark.parametrize("kind", KINDS)
def test_unreadable_gds_is_lef_error(tmp_path, drawn, kind):
    path = unreadable(tmp_path, drawn, kind)
    with pytest.raises(LefError, match=re.escape(path.name)):
        cell_lef(path, "zs_lsup_1")


def test_database_unit(tmp_path):
    path = stub(tmp_path / "stub.gds")
    library = gdstk.read_gds(str(path))
    library.precision = 1e-10
    fine = tmp_path / "fine.gds"
    library.write_gds(str(fine))
    assert cell_lef(fine, "zs_stub") == cell_lef(path, "zs_stub")


def test_write(tmp_path, drawn):
    written = lef.write(drawn, "zs_lsup_1", tmp_path)
    assert written == tmp_path / "zs_lsup_1.lef"
    assert written.read_text() == cell_lef(drawn, "zs_lsup_1")
