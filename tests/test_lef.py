import re

import gdstk
import pytest

from zarva_lift import lef
from zarva_lift.cells import zs_lsup_1
from zarva_lift.geometry import Box, Canvas
from zarva_lift.lef import LefError, cell_lef
from zarva_lift.template import HEIGHT, RAIL_HALF, ROW_HEIGHT

# zs_lsup_1 as drawn, in um2, from its device table; update with the layout
# A gates: MN0 0.3 x 0.13, MP0 1.0 x 0.13 and MN1's two fingers, 3.9 x 0.45
LSUP_A_GATE = 0.039 + 0.13 + 1.755
# X: MP3's two drain ends, 2 x 0.56 x (Cnt.f + Cnt.a + Cnt.c), and MN3's shared drain, 0.4 x (2 Cnt.f + Cnt.a)
LSUP_X_DIFF = 2 * 0.56 * 0.34 + 0.4 * 0.38

STUB_PINS = [("A", "INPUT"), ("X", "OUTPUT"), ("VDD", "INOUT"), ("VDDH", "INOUT"), ("VSS", "INOUT")]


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


def antenna(text, pin, keyword):
    values = re.findall(rf"^    {keyword} (\S+) ;$", pin_block(text, pin), re.M)
    assert len(values) <= 1
    return float(values[0]) if values else None


def test_lsup_antenna(drawn):
    text = cell_lef(drawn, "zs_lsup_1")
    assert antenna(text, "A", "ANTENNAGATEAREA") == pytest.approx(LSUP_A_GATE, abs=1e-3)
    assert antenna(text, "A", "ANTENNADIFFAREA") is None
    assert antenna(text, "X", "ANTENNADIFFAREA") == pytest.approx(LSUP_X_DIFF, abs=1e-3)
    assert antenna(text, "X", "ANTENNAGATEAREA") is None
    for pin in ("VDD", "VDDH", "VSS"):
        assert "ANTENNA" not in pin_block(text, pin)

    block = pin_block(text, "A")
    assert block.index("    ANTENNAGATEAREA ") < block.index("    PORT\n")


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


def gates(canvas):
    # A: 0.13 wide gate over 0.60 of Activ, reached by poly under the pin
    canvas.rect("Cont", 0.27, 1.27, 0.43, 1.43)
    canvas.rect("GatPoly", 0.22, 1.22, 1.13, 1.48)
    canvas.rect("GatPoly", 1.00, 1.22, 1.13, 2.60)
    canvas.rect("Activ", 0.70, 1.80, 1.50, 2.40)

    # A: 0.45 wide gate over 0.40 of Activ, reached by Metal1 from the pin
    canvas.rect("Metal1", 0.50, 1.20, 1.81, 1.50)
    canvas.rect("Cont", 1.60, 1.27, 1.76, 1.43)
    canvas.rect("GatPoly", 1.40, 0.40, 1.85, 1.48)
    canvas.rect("Activ", 1.20, 0.60, 1.90, 1.00)

    # A: source of a common-gate stage, 0.30 by 0.40
    canvas.rect("Metal1", 0.20, 0.40, 0.50, 1.20)
    canvas.rect("Activ", 0.20, 0.40, 0.50, 0.80)
    canvas.rect("Cont", 0.27, 0.50, 0.43, 0.66)

    # floating gate in the first Activ
    canvas.rect("GatPoly", 1.30, 1.60, 1.43, 2.60)

    # X: drain 0.50 by 0.67 beside a floating gate
    canvas.rect("Activ", 1.10, 4.40, 1.60, 5.40)
    canvas.rect("GatPoly", 1.00, 4.60, 1.70, 4.73)
    canvas.rect("Cont", 1.27, 5.07, 1.43, 5.23)


def test_stub_antenna(tmp_path):
    text = cell_lef(stub(tmp_path / "stub.gds", extra=gates), "zs_stub", STUB_PINS)

    # 0.13 x 0.60 + 0.45 x 0.40 = 0.078 + 0.18
    assert antenna(text, "A", "ANTENNAGATEAREA") == pytest.approx(0.258, abs=1e-3)
    assert antenna(text, "A", "ANTENNADIFFAREA") == pytest.approx(0.12, abs=1e-3)
    # 0.50 x 0.67
    assert antenna(text, "X", "ANTENNADIFFAREA") == pytest.approx(0.335, abs=1e-3)
    assert antenna(text, "X", "ANTENNAGATEAREA") is None


def bare_a(canvas):
    canvas.rect("Metal1", 0.20, 1.20, 0.50, 1.50)
    canvas.label("Metal1", "A", 0.35, 1.35)


def pin_without_metal(canvas):
    canvas.rect("Metal1.pin", 0.20, 1.20, 0.50, 1.50)
    canvas.label("Metal1", "A", 0.35, 1.35)


def second_a(canvas):
    canvas.pin("Metal1", "A", Box(1.20, 2.00, 1.50, 2.30))


def stray_y(canvas):
    canvas.pin("Metal1", "Y", Box(1.20, 2.00, 1.50, 2.30))


def test_stub_is_clean(tmp_path):
    text = cell_lef(stub(tmp_path / "stub.gds"), "zs_stub", STUB_PINS)
    assert "  SIZE 1.92 BY 7.56 ;" in text.splitlines()
    assert "ANTENNA" not in text


def test_cell_not_in_pin_table(tmp_path):
    with pytest.raises(LefError, match=r"^zs_stub has no entry in the pin table"):
        cell_lef(stub(tmp_path / "stub.gds"), "zs_stub")


@pytest.mark.parametrize(
    "name, options, message",
    [
        ("zs_lsup_1", {}, r"has no cell zs_lsup_1"),
        ("zs_stub", {"width": 2.00}, r"zs_stub boundary .* is not whole zs_dh sites"),
        ("zs_stub", {"drop": ["A"], "extra": bare_a}, r"label A on Metal1 has no pin shape under it"),
        ("zs_stub", {"drop": ["X"]}, r"pins missing \['X'\], unknown labels \[\]"),
        ("zs_stub", {"extra": stray_y}, r"pins missing \[\], unknown labels \['Y'\]"),
        ("zs_stub", {"drop": ["A"], "extra": pin_without_metal}, r"label A on Metal1 sits on no Metal1 shape"),
        ("zs_stub", {"extra": second_a}, r"labels of A sit on 2 separate nets"),
    ],
    ids=["no cell", "partial site", "label without pin", "missing label", "unknown label", "label without metal", "split pin"],
)
def test_bad_cell(tmp_path, name, options, message):
    path = stub(tmp_path / "stub.gds", **options)
    with pytest.raises(LefError, match=message):
        cell_lef(path, name, STUB_PINS)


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
    assert cell_lef(fine, "zs_stub", STUB_PINS) == cell_lef(path, "zs_stub", STUB_PINS)


def test_write(tmp_path, drawn):
    written = lef.write(drawn, "zs_lsup_1", tmp_path)
    assert written == tmp_path / "zs_lsup_1.lef"
    assert written.read_text() == cell_lef(drawn, "zs_lsup_1")


# every Metal1 signal pin takes a whole Via1 landing: V1.a with V1.c1 on two opposite sides
# and V1.c on the others, in either orientation

def landing_size():
    from zarva_lift.rules import rule

    return round(rule("V1.a") + 2 * rule("V1.c1"), 3), round(rule("V1.a") + 2 * rule("V1.c"), 3)


def takes_landing(rect):
    long_side, short_side = landing_size()
    width, height = rect[2] - rect[0], rect[3] - rect[1]
    fits = lambda a, b: a >= long_side - 1e-6 and b >= short_side - 1e-6
    return fits(width, height) or fits(height, width)


def signal_rects(text, pin):
    block = pin_block(text, pin)
    if "USE SIGNAL ;" not in block:
        return None
    layer, rects = None, []
    for line in block.splitlines():
        line = line.strip()
        if line.startswith("LAYER "):
            layer = line.split()[1]
        elif line.startswith("RECT ") and layer == "Metal1":
            rects.append(tuple(float(value) for value in line.split()[1:5]))
    return rects


def test_landing_limits():
    long_side, short_side = landing_size()
    assert (long_side, short_side) == (0.29, 0.21)
    assert takes_landing((0, 0, 0.29, 0.21)) and takes_landing((0, 0, 0.21, 0.29))
    assert not takes_landing((0, 0, 0.285, 0.21))
    assert not takes_landing((0, 0, 0.29, 0.205))
    # the X pin of the first zs_lsup_1 was 0.16 um tall
    assert not takes_landing((0, 0, 1.5, 0.16))


@pytest.mark.parametrize("name", ["zs_lsup_1", "zs_lsupen_1", "zs_isolo_1", "zs_hvisolo_1", "zs_lsdfrbp_1"])
def test_signal_pins_take_a_landing(tmp_path, name):
    from zarva_lift.cells import PINS, generator

    path = tmp_path / f"{name}.gds"
    generator(name)().write_gds(str(path))
    text = cell_lef(path, name)
    for pin, _ in PINS[name]:
        rects = signal_rects(text, pin)
        if rects is None:
            continue
        assert rects, f"{name} pin {pin} has no Metal1 shape"
        assert any(takes_landing(rect) for rect in rects), f"{name} pin {pin}: {rects}"


# zs_lsupen_1 as drawn, in um2
# EN gates: MN6 0.3 x 0.45 and MP6 0.3 x 0.4
LSUPEN_EN_GATE = 0.135 + 0.12
# X: the series stack's top drain, 1.2 x 0.34, and the drain that MN3 and MN5 share, 0.8 x 0.38
LSUPEN_X_DIFF = 0.408 + 0.304

# zs_isolo_1 as drawn, in um2
# A gates: MP1 1.0 x 0.13 and MN1 0.5 x 0.13
ISOLO_A_GATE = 0.13 + 0.065
# ISO_N gates: MP0 and MP4, 0.3 x 0.4 each, MN0 and MN4, 0.3 x 0.45 each
ISOLO_ISO_N_GATE = 2 * 0.12 + 2 * 0.135
# X: MP2's end drain 1.0 x 0.34, the drain that MN2 and MN3 share 0.5 x 0.38, and MN5's end drain 0.3 x 0.34
ISOLO_X_DIFF = 0.34 + 0.19 + 0.102

# zs_hvisolo_1 as drawn, in um2
# A and EN gates alike: one nmos of the series pair, 0.6 x 0.45, and one pmos, 0.56 x 0.4
HVISOLO_INPUT_GATE = 0.27 + 0.224
# X: the middle drains of the two-finger output, MP3 0.56 x (2 Cnt.f + Cnt.a) and MN3 0.4 x 0.38
HVISOLO_X_DIFF = 0.56 * 0.38 + 0.4 * 0.38

# zs_lsdfrbp_1 as drawn, in um2
# CLK gates: MP1 and MN1, 0.3 x 0.5 each, MP4 0.5 x 0.13 and MN4 1.0 x 0.13
LSDFRBP_CLK_GATE = 2 * 0.3 * 0.5 + 0.5 * 0.13 + 1.0 * 0.13
# D gates: MP6 2.0 x 0.13 and MN6 0.5 x 0.13
LSDFRBP_D_GATE = 2.0 * 0.13 + 0.5 * 0.13
# RESET_B gates: MP7, MN7 and MP11, 0.5 x 0.13 each, and MN13 0.3 x 0.13
LSDFRBP_RESET_B_GATE = 3 * 0.5 * 0.13 + 0.3 * 0.13
# Q, and Q_N alike: the end drains of MP19 and MN19, 0.56 and 0.4 wide, each Cnt.f + Cnt.a + Cnt.c = 0.34 long
LSDFRBP_OUTPUT_DIFF = 0.56 * 0.34 + 0.4 * 0.34

# each figure a cell's LEF must carry, None where the keyword must be absent
ANTENNA = {
    "zs_lsupen_1": [("A", "ANTENNAGATEAREA", LSUP_A_GATE), ("A", "ANTENNADIFFAREA", None),
                    ("EN", "ANTENNAGATEAREA", LSUPEN_EN_GATE), ("EN", "ANTENNADIFFAREA", None),
                    ("X", "ANTENNADIFFAREA", LSUPEN_X_DIFF)],
    "zs_isolo_1": [("A", "ANTENNAGATEAREA", ISOLO_A_GATE), ("A", "ANTENNADIFFAREA", None),
                   ("ISO_N", "ANTENNAGATEAREA", ISOLO_ISO_N_GATE), ("ISO_N", "ANTENNADIFFAREA", None),
                   ("X", "ANTENNADIFFAREA", ISOLO_X_DIFF)],
    "zs_hvisolo_1": [("A", "ANTENNAGATEAREA", HVISOLO_INPUT_GATE), ("A", "ANTENNADIFFAREA", None),
                     ("EN", "ANTENNAGATEAREA", HVISOLO_INPUT_GATE), ("EN", "ANTENNADIFFAREA", None),
                     ("X", "ANTENNADIFFAREA", HVISOLO_X_DIFF), ("X", "ANTENNAGATEAREA", None)],
    "zs_lsdfrbp_1": [("CLK", "ANTENNAGATEAREA", LSDFRBP_CLK_GATE), ("CLK", "ANTENNADIFFAREA", None),
                     ("D", "ANTENNAGATEAREA", LSDFRBP_D_GATE), ("D", "ANTENNADIFFAREA", None),
                     ("RESET_B", "ANTENNAGATEAREA", LSDFRBP_RESET_B_GATE), ("RESET_B", "ANTENNADIFFAREA", None),
                     ("Q", "ANTENNADIFFAREA", LSDFRBP_OUTPUT_DIFF), ("Q", "ANTENNAGATEAREA", None),
                     ("Q_N", "ANTENNADIFFAREA", LSDFRBP_OUTPUT_DIFF), ("Q_N", "ANTENNAGATEAREA", None)],
}


@pytest.mark.parametrize("name", sorted(ANTENNA))
def test_cell_antenna(tmp_path, name):
    from zarva_lift.cells import generator

    path = tmp_path / f"{name}.gds"
    generator(name)().write_gds(str(path))
    text = cell_lef(path, name)
    for pin, keyword, expected in ANTENNA[name]:
        if expected is None:
            assert antenna(text, pin, keyword) is None, (pin, keyword)
        else:
            assert antenna(text, pin, keyword) == pytest.approx(expected, abs=1e-3), (pin, keyword)
