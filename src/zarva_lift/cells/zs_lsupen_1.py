import math
from dataclasses import dataclass

from ..devices import Stack, contact_row, end_region
from ..geometry import Box, Canvas, snap, snap_up
from ..rules import rule
from ..template import BAND_OVERHANG, HEIGHT, RAIL_HALF, ROW_HEIGHT, SITE_WIDTH, TAP_HALF, Template, hv_activ_bottom
from . import zs_lsup_1
from .zs_lsup_1 import contact, landing, long_gate_nmos, poly_contact


@dataclass
class Sizes(zs_lsup_1.Sizes):
    series_p: float = 1.20
    out_n: float = 0.80
    enable_p: float = 0.30
    enable_n: float = 0.30


def single_gate(canvas, x, y, width, length):
    """One device with a vertical gate, its contacts' Metal1 capped along x only."""
    end = end_region()
    cap = rule("M1.c1")
    activ = canvas.rect("Activ", x, y, x + 2 * end + length, y + width)
    gate = canvas.rect("GatPoly", x + end, y - rule("Gat.c"), x + end + length, y + width + rule("Gat.c"))
    metals = []
    for centre in (x + rule("Cnt.c") + rule("Cnt.a") / 2, activ.x1 - rule("Cnt.c") - rule("Cnt.a") / 2):
        cuts = contact_row(canvas, centre, y, y + width, False)
        metals.append(canvas.rect("Metal1", cuts[0].x0 - cap, cuts[0].y0, cuts[0].x1 + cap, cuts[-1].y1))
    return metals[0], gate, metals[1]


def draw(sizes=None, name="zs_lsupen_1"):
    sizes = sizes or Sizes()
    canvas = Canvas(name)
    m1_space = rule("M1.b")
    gate_clear = rule("Cnt.e")
    poly_clear = rule("Gat.d")
    half_cut = rule("Cnt.a") / 2
    pad_half = half_cut + rule("Cnt.d")
    strip = rule("M1.a") / 2
    pin_half = rule("V1.a") / 2 + rule("V1.c")
    end = end_region()

    # ntap row, MP6 as low as M1.b from the rail allows
    # the ntap reaches down to MP6's bottom, because at zs_lsup_1's height it falls short of Act.d
    nwell_left = snap_up(BAND_OVERHANG + rule("NW.b1"))
    left = snap_up(nwell_left + rule("NW.c1"))
    enable_bottom = snap_up(ROW_HEIGHT + RAIL_HALF + m1_space - rule("Cnt.c"))
    tap_top = snap_up(ROW_HEIGHT + RAIL_HALF + m1_space + rule("M1.c1") + rule("Cnt.a") + rule("Cnt.c"))
    tap_length = snap_up(rule("Act.d") / (tap_top - enable_bottom))
    ntap = canvas.rect("Activ", left, enable_bottom, left + tap_length, tap_top)
    tap_y = tap_top - rule("Cnt.c") - half_cut
    tap_cuts = contact_row(canvas, tap_y, ntap.x0, ntap.x1, True)
    tap_metal = canvas.rect("Metal1", tap_cuts[0].x0 - rule("M1.c1"), tap_cuts[0].y0, tap_cuts[-1].x1 + rule("M1.c1"), tap_cuts[0].y1)
    stack_bottom = snap_up(max(tap_top + max(rule("Act.b"), rule("pSD.d1") + rule("pSD.c")),
                               enable_bottom + sizes.enable_p + rule("Gat.c") + poly_clear))

    # NB reaches the lower row through a strip between the ntap and MP6, not down the
    # corridor as in zs_lsup_1, because EN_N crosses the corridor below NB
    nb_strip = (snap(ntap.x1 + poly_clear), snap(ntap.x1 + poly_clear + rule("Gat.a")))

    # keeper, then the series stack VDDH | EN_N | XP | NB | X from the bottom
    keeper = Stack("hv_pmos", (left, stack_bottom), sizes.keeper, ["NB", "NA"], horizontal=True).place(canvas)
    k_na, k_vddh, k_nb = keeper.regions
    gate_nb, gate_na = keeper.gate_boxes
    if keeper.activ.y1 + rule("NW.c1") > HEIGHT - snap_up(TAP_HALF + rule("NW.f")) + 1e-9:
        raise ValueError("keeper does not fit under the top of the VDDH NWell")
    series_left = snap_up(nb_strip[1] + rule("Gat.b") + rule("Gat.c"))
    series = Stack("hv_pmos", (series_left, stack_bottom), sizes.series_p, ["EN_N", "NB"], horizontal=True).place(canvas)
    s_vddh, s_mid, s_x = series.regions
    s_gate_en, s_gate_nb = series.gate_boxes
    p_right = series.activ.x1

    # MP6, VDDH | EN | EN_N
    enable_left = snap(nb_strip[1] + poly_clear)
    p6_vddh, p6_gate, p6_en_n = single_gate(canvas, enable_left, enable_bottom, sizes.enable_p, rule("Gat.a4"))
    if p6_en_n.x1 > p_right:
        raise ValueError("MP6 reaches past the series stack")

    nwell_right = snap_up(p_right + rule("NW.c1"))
    nwell_bottom = snap(enable_bottom - rule("NW.c1"))
    nwell_top = round(HEIGHT - snap_up(TAP_HALF + rule("NW.f")), 3)

    # output nmos, VSS | EN_N | X | NB | VSS
    out_n_left = snap_up(nwell_right + rule("NW.d1"))
    out_n = Stack("hv_nmos", (out_n_left, stack_bottom), sizes.out_n, ["EN_N", "NB"], horizontal=True).place(canvas)
    n_vss_low, n_x, n_vss_high = out_n.regions
    n_gate_en, n_gate_nb = out_n.gate_boxes

    # gates across the corridor, EN_N down to the rail, NB up to a pad
    corridor_x = snap(p_right + poly_clear + pad_half)
    canvas.rect("GatPoly", s_gate_en.x1 - 0.01, s_gate_en.y0, n_gate_en.x0 + 0.01, s_gate_en.y1)
    canvas.rect("GatPoly", s_gate_nb.x1 - 0.01, s_gate_nb.y0, n_gate_nb.x0 + 0.01, s_gate_nb.y1)
    nb_pad_y = snap(max(series.activ.y1, keeper.activ.y1) + gate_clear + half_cut)
    canvas.rect("GatPoly", corridor_x - pad_half, s_gate_nb.y0, corridor_x + pad_half, nb_pad_y + pad_half)
    _, nb_high_metal = poly_contact(canvas, corridor_x, nb_pad_y, vertical=False)
    jog_bottom = snap(ROW_HEIGHT - pad_half)
    canvas.rect("GatPoly", corridor_x - pad_half, jog_bottom, corridor_x + pad_half, s_gate_en.y1)
    _, en_n_high_metal = poly_contact(canvas, corridor_x, tap_y, vertical=False)

    # keeper NB gate into the strip
    canvas.rect("GatPoly", gate_nb.x1 - 0.01, gate_nb.y0, nb_strip[1], gate_nb.y1)

    # NA pad left of the keeper
    na_x = snap(min(left - gate_clear - half_cut,
                    left + rule("Cnt.c") - rule("M1.c1") - m1_space - rule("M1.a") / 2))
    _, na_metal = poly_contact(canvas, na_x, gate_na.cy)
    canvas.rect("GatPoly", na_x - pad_half, gate_na.y0, gate_na.x0 + 0.01, gate_na.y1)

    # VDDH track over the NB strip
    track = snap((math.floor(((keeper.activ.x1 + series.activ.x0) / 2) / SITE_WIDTH) + 0.5) * SITE_WIDTH)
    if track + rule("V1.a") / 2 + rule("V1.c1") + m1_space > s_mid.x0 + 1e-9:
        raise ValueError(f"VDDH track at x = {track:.3f} does not fit between the keeper and the series stack")

    # VDDH: ntap, MP6 and the series stack on Metal1, the keeper through the track
    tap_landing, _ = landing(canvas, track, tap_y, vertical=False)
    canvas.rect("Metal1", tap_metal.x0, p6_vddh.y0, p6_vddh.x1, tap_landing.y1)
    canvas.rect("Metal1", p6_vddh.x0, p6_vddh.y0, p6_vddh.x0 + rule("M1.a"), s_vddh.y1)
    canvas.rect("Metal1", p6_vddh.x0, s_vddh.y0, s_vddh.x1, s_vddh.y1)
    keeper_landing, _ = landing(canvas, track, k_vddh.cy, vertical=False)
    canvas.rect("Metal1", k_vddh.x0, k_vddh.y0, keeper_landing.x1, k_vddh.y1)

    # EN_N from MP6 to the corridor, M1.e off the rail
    canvas.rect("Metal1", p6_en_n.x0, en_n_high_metal.y0, en_n_high_metal.x1, en_n_high_metal.y1)

    # NA: keeper bottom drain, strip up to the pad, Via1
    canvas.rect("Metal1", na_x - strip, k_na.y0, k_na.x1, k_na.y1)
    canvas.rect("Metal1", na_x - strip, k_na.y0, na_x + strip, na_metal.y1)
    na_via_y = snap(k_na.y1 + rule("V1.a") / 2 + rule("V1.c1") - 0.02)
    _, na_stub_top = landing(canvas, na_x, na_via_y)

    # NB: keeper top drain, bar over the stacks
    canvas.rect("Metal1", k_nb.x0, k_nb.y0, k_nb.x1, nb_high_metal.y1)
    nb_bar = canvas.rect("Metal1", k_nb.x0, nb_high_metal.y0, nb_high_metal.x1, nb_high_metal.y1)

    # X: series top drain to the output nmos
    x_strip = snap(s_x.x1 + m1_space + strip)
    x_pin = Box(x_strip - strip, n_x.cy - pin_half, n_x.x1, n_x.cy + pin_half)
    canvas.rect("Metal1", s_x.x0, s_x.y0, x_strip + strip, s_x.y1)
    canvas.rect("Metal1", x_strip - strip, x_pin.y0, x_strip + strip, s_x.y1)
    canvas.pin("Metal1", "X", x_pin)

    # output nmos sources
    canvas.rect("Metal1", n_vss_high.x0 + 0.05, n_vss_high.y0, n_vss_high.x1 - 0.05, HEIGHT)
    vss_strip = snap(n_vss_low.x1 + m1_space + strip)
    canvas.rect("Metal1", n_vss_low.x0, n_vss_low.y0, vss_strip + strip, n_vss_low.y1)
    canvas.rect("Metal1", vss_strip - strip, n_vss_low.y0, vss_strip + strip, HEIGHT)

    # half-latch nmos, its gate pad also taking the keeper's NB gate
    kn_na, kn_vss, kn_gate = long_gate_nmos(canvas, (snap_up(BAND_OVERHANG + rule("NW.d1")), stack_bottom),
                                            sizes.keeper_n, sizes.keeper_n_length)
    if kn_gate.x1 + rule("NW.d1") > nwell_left + 1e-9:
        raise ValueError("half-latch nmos too close to the VDDH NWell")
    canvas.rect("Metal1", kn_na.x0, kn_na.y0, k_na.x0, kn_na.y1)
    kn_pad_x = snap(kn_gate.x1 + gate_clear + half_cut)
    _, kn_metal = poly_contact(canvas, kn_pad_x, kn_gate.cy)
    canvas.rect("GatPoly", kn_gate.x1 - 0.01, kn_metal.y0 - 0.02, kn_pad_x + pad_half, kn_metal.y1 + 0.02)
    canvas.rect("GatPoly", kn_gate.x1 - 0.01, gate_nb.y0, gate_nb.x0 + 0.01, gate_nb.y1)
    canvas.rect("Metal1", kn_pad_x - strip, kn_metal.y0, kn_pad_x + strip, nb_bar.y1)
    canvas.rect("Metal1", kn_pad_x - strip, nb_bar.y0, k_nb.x1, nb_bar.y1)
    canvas.rect("Metal1", kn_vss.x0, kn_vss.y0, kn_vss.x1, HEIGHT)

    # lower row: MN2, the A pad, MN6 under MP6, the EN_N pad, then MN1
    # the A bar keeps M1.e from the VSS rail and M1.b from the drain straps above it
    a_bar_bottom = snap_up(RAIL_HALF + rule("M1.e"))
    lower_bottom = snap_up(max(hv_activ_bottom(), a_bar_bottom + rule("M1.a") + m1_space - rule("Cnt.c") + rule("M1.c1")))
    mn2 = Stack("hv_nmos", (snap_up(BAND_OVERHANG + rule("NW.d1")), lower_bottom), sizes.pulldown_na_finger, ["VDD", "VDD"]).place(canvas)
    a_left, na_mid, a_right = mn2.regions

    # MN6 under the EN pin, which sits under the NB line
    nb_low_y = snap(ROW_HEIGHT - RAIL_HALF - rule("M1.e") - half_cut)
    en_y = snap(nb_low_y - half_cut - m1_space - pin_half)
    enable_n_top = snap(en_y - half_cut - gate_clear)
    n6_vss, n6_gate, n6_en_n = single_gate(canvas, snap(p6_gate.x0 - end), enable_n_top - sizes.enable_n,
                                           sizes.enable_n, rule("Gat.a3"))
    en_n_pad_x = snap(n6_gate.x1 + end + poly_clear + pad_half)
    mn1 = Stack("hv_nmos", (snap(en_n_pad_x + pad_half + poly_clear), lower_bottom), sizes.pulldown_a_finger, ["A", "A"]).place(canvas)
    if max(mn1.activ.y1, mn2.activ.y1, enable_n_top) + rule("NW.d1") > nwell_bottom + 1e-9:
        raise ValueError("lower row too close to the VDDH NWell")
    vss_left, nb_mid, vss_right = mn1.regions
    a_gate_left, a_gate_right = mn1.gate_boxes

    # MN2 gates to the VDD rail
    for gate in mn2.gate_boxes:
        canvas.rect("GatPoly", gate.x0, gate.y1 - 0.01, gate.x1, ROW_HEIGHT + pad_half)
        contact(canvas, gate.cx, ROW_HEIGHT)

    # NB: strip to a pad under the rail, line to MN1's middle drain
    nb_low_x = snap(sum(nb_strip) / 2)
    _, nb_low_metal = poly_contact(canvas, nb_low_x, nb_low_y, vertical=False)
    canvas.rect("GatPoly", nb_strip[0], nb_low_y, nb_strip[1], gate_nb.y1)
    canvas.rect("Metal1", nb_low_metal.x0, nb_low_metal.y0, nb_mid.x1, nb_low_metal.y1)
    canvas.rect("Metal1", nb_mid.x0, nb_mid.y0, nb_mid.x1, nb_low_metal.y1)

    # EN: one gate line across the rail, pin on a pad
    canvas.rect("GatPoly", n6_gate.x0, n6_gate.y1 - 0.01, n6_gate.x1, p6_gate.y0 + 0.01)
    en_x = snap(n6_gate.cx)
    poly_contact(canvas, en_x, en_y, vertical=False)
    canvas.pin("Metal1", "EN", Box(n6_gate.x0, en_y - pin_half, n6_gate.x1, en_y + pin_half))

    # EN_N: MN6 drain to a pad, poly under the rail to the corridor
    _, en_n_low_metal = poly_contact(canvas, en_n_pad_x, n6_en_n.cy)
    canvas.rect("Metal1", n6_en_n.x0, n6_en_n.y0, en_n_low_metal.x1, n6_en_n.y1)
    canvas.rect("GatPoly", en_n_pad_x - pad_half, n6_en_n.cy - pad_half, en_n_pad_x + pad_half, ROW_HEIGHT + pad_half)
    canvas.rect("GatPoly", en_n_pad_x - pad_half, jog_bottom, corridor_x + pad_half, ROW_HEIGHT + pad_half)

    # NA: MN2's middle drain, Metal2 hop over the rail
    na_lower, na_stub_bottom = landing(canvas, na_x, snap(ROW_HEIGHT - RAIL_HALF - m1_space - rule("M1.c1") - half_cut), vertical=False)
    canvas.rect("Metal1", na_mid.x0, na_mid.y0, na_mid.x1, na_lower.y1)
    canvas.rect("Metal1", na_mid.x0, na_lower.y0, na_lower.x1, na_lower.y1)
    canvas.rect("Metal2", na_stub_bottom.x0, na_stub_bottom.y0, na_stub_bottom.x1, na_stub_top.y1)

    # A: MN1 gates joined under MN6, bar to MN2's outer sources
    a_pad_x = snap(mn2.activ.x1 + gate_clear + half_cut)
    a_pad_y = snap(a_bar_bottom + half_cut)
    a_pad, a_metal = poly_contact(canvas, a_pad_x, a_pad_y, vertical=False)
    canvas.rect("GatPoly", a_pad.x0, a_pad_y - rule("Gat.a") / 2 - 0.02, a_gate_right.x1, a_pad_y + rule("Gat.a") / 2 + 0.02)
    for gate in (a_gate_left, a_gate_right):
        canvas.rect("GatPoly", gate.x0, a_pad_y - rule("Gat.a") / 2 - 0.02, gate.x1, gate.y0 + 0.01)
    a_bar = canvas.rect("Metal1", a_left.x0, a_metal.y0, a_metal.x1, a_metal.y0 + rule("M1.a"))
    for region in (a_left, a_right):
        canvas.rect("Metal1", region.x0, a_bar.y0, region.x1, region.y1)
    canvas.pin("Metal1", "A", Box(a_left.cx - pin_half, a_bar.y0, a_left.cx + pin_half, a_left.y1))

    # VSS to the bottom rail
    for region in (vss_left, vss_right):
        canvas.rect("Metal1", region.x0, 0, region.x1, region.y1)
    canvas.rect("Metal1", n6_vss.x0 + rule("M1.c1"), 0, n6_vss.x1 - rule("M1.c1"), n6_vss.y1)

    # implants for the hv pmos
    canvas.rect("pSD", keeper.activ.x0 - rule("pSD.i1"), keeper.activ.y0 - rule("pSD.c"),
                p_right + rule("pSD.i1"), keeper.activ.y1 + rule("pSD.c"))
    canvas.rect("pSD", min(enable_left - rule("pSD.c"), p6_gate.x0 - rule("pSD.i1")),
                enable_bottom - rule("pSD.i1"),
                max(enable_left + 2 * end + rule("Gat.a4") + rule("pSD.c"), p6_gate.x1 + rule("pSD.i1")),
                enable_bottom + sizes.enable_p + rule("pSD.i1"))

    right_edge = max(out_n.activ.x1, mn1.activ.x1)
    sites = math.ceil(max(nwell_right + rule("NW.b1") + BAND_OVERHANG,
                          right_edge + BAND_OVERHANG + rule("NW.d1"),
                          zs_lsup_1.metal_right(canvas) + m1_space / 2) / SITE_WIDTH - 1e-9)
    frame = Template(sites, None, None, (nwell_left, nwell_right), p_right, (nwell_bottom, nwell_top))
    frame.draw(canvas)
    frame.vddh(canvas, track)
    return canvas
