import math
from dataclasses import dataclass

from ..devices import Stack, contact, end_region, gate_length, landing, poly_contact, shared_region, single_gate
from ..geometry import Box, Canvas, check_spacing, snap, snap_up
from ..rules import rule
from ..template import HEIGHT, NEIGHBOUR_OVERHANG, RAIL_HALF, ROW_HEIGHT, SITE_WIDTH, Template, nwell_margin, sites_for
from . import zs_lsup_1
from .zs_lsup_1 import chain_left, clear_of_band, input_column, pull_downs


@dataclass
class Sizes(zs_lsup_1.Sizes):
    series_p: float = 1.20
    out_n: float = 0.80
    enable_p: float = 0.30
    enable_n: float = 0.30


def draw(sizes=None, name="zs_lsupen_1"):
    sizes = sizes or Sizes()
    canvas = Canvas(name)
    m1_space = rule("M1.b")
    gate_clear = rule("Cnt.e")
    poly_space = rule("Gat.b")
    poly_clear = rule("Gat.d")
    half_cut = rule("Cnt.a") / 2
    pad_half = half_cut + rule("Cnt.d")
    strip = rule("M1.a") / 2
    pin_half = rule("V1.a") / 2 + rule("V1.c")
    spacing = rule("NW.b1")
    end = end_region()

    lv = input_column(canvas, sizes)
    band_strip = lv["band"][1]

    # MP6 and the ntap as low as the VDD rail allows, the stacks above them
    # the VDDH and EN_N lines at MP6's level keep M1.e from the rail, because they run beside it for more than 1 um
    enable_bottom = snap_up(ROW_HEIGHT + RAIL_HALF + m1_space - rule("Cnt.c"))
    low_line_y = snap_up(ROW_HEIGHT + RAIL_HALF + rule("M1.e") + half_cut)
    stack_bottom = snap_up(max(enable_bottom + sizes.enable_p + rule("Gat.c") + poly_clear,
                               low_line_y + half_cut + rule("Cnt.c") + max(rule("Act.b"), rule("pSD.d1") + rule("pSD.c"))))
    well_bottom = snap(stack_bottom - rule("NW.c1"))
    nwell_top = round(HEIGHT - nwell_margin(), 3)

    # VDDH NWell as far left as NW.b1 from the lv band and the neighbour's band allows
    nwell_left = clear_of_band(lv, well_bottom)
    left = snap_up(nwell_left + rule("NW.c1"))

    # keeper NB | NA | VDDH | NB | NA from the bottom, so NB is the upper gate line
    keeper = Stack("hv_pmos", (left, stack_bottom), sizes.keeper, ["NA", "NB"], horizontal=True).place(canvas)
    k_nb, k_vddh, k_na = keeper.regions
    gate_na, gate_nb = keeper.gate_boxes
    if keeper.activ.y1 + rule("NW.c1") > nwell_top + 1e-9:
        raise ValueError("keeper does not fit under the top of the VDDH NWell")

    # series stack VDDH | EN_N | XP | NB | X, its NB gate in line with the keeper's
    gap = snap_up(2 * rule("Gat.c") + poly_space)
    series = Stack("hv_pmos", (snap(keeper.activ.x1 + gap), stack_bottom), sizes.series_p, ["EN_N", "NB"], horizontal=True).place(canvas)
    s_vddh, s_mid, s_x = series.regions
    s_gate_en, s_gate_nb = series.gate_boxes
    canvas.rect("GatPoly", gate_nb.x1 - 0.01, gate_nb.y0, s_gate_nb.x0 + 0.01, gate_nb.y1)

    # ntap under the stacks, then MP6 VDDH | EN | EN_N
    # the ntap is as short as its contact allows and takes Act.d in its height
    tap_top = snap(stack_bottom - max(rule("Act.b"), rule("pSD.d1") + rule("pSD.c")))
    tap_length = snap_up(2 * rule("Cnt.c") + rule("Cnt.a"))
    tap_bottom = snap(tap_top - snap_up(rule("Act.d") / tap_length))
    tap_left = snap_up(clear_of_band(lv, tap_bottom - rule("NW.e1")) + rule("NW.e1"))
    ntap = canvas.rect("Activ", tap_left, tap_bottom, tap_left + tap_length, tap_top)
    contact(canvas, ntap.cx, low_line_y)
    enable_left = snap_up(ntap.x1 + max(rule("Act.b"), rule("pSD.d1") + rule("pSD.c")))
    p6_activ, p6_vddh, p6_gate, p6_en_n = single_gate(canvas, enable_left, enable_bottom, sizes.enable_p, gate_length("hv_pmos"))
    p_right = max(series.activ.x1, p6_activ.x1)

    nwell_right = snap_up(p_right + rule("NW.c1"))
    low_well = canvas.rect("NWell", ntap.x0 - rule("NW.e1"), ntap.y0 - rule("NW.e1"), nwell_right, well_bottom + 0.01)
    wells = [Box(nwell_left, well_bottom, nwell_right, nwell_top), low_well]
    check_spacing(wells, lv["band"], spacing, "VDDH NWell and lv band")

    # output nmos VSS | EN_N | X | NB | VSS, gates in line with the series stack's
    out_n = Stack("hv_nmos", (snap_up(nwell_right + rule("NW.d1")), stack_bottom), sizes.out_n, ["EN_N", "NB"], horizontal=True).place(canvas)
    n_vss_low, n_x, n_vss_high = out_n.regions
    n_gate_en, n_gate_nb = out_n.gate_boxes
    canvas.rect("GatPoly", s_gate_en.x1 - 0.01, s_gate_en.y0, n_gate_en.x0 + 0.01, s_gate_en.y1)
    canvas.rect("GatPoly", s_gate_nb.x1 - 0.01, max(s_gate_nb.y0, n_gate_nb.y0), n_gate_nb.x0 + 0.01, min(s_gate_nb.y1, n_gate_nb.y1))

    # half-latch nmos in the upper left, NA | NB | VSS from the bottom, its gate on the NB line
    kn_bottom = snap(gate_nb.y0 - end)
    rise = kn_bottom - band_strip.y1
    clear = math.sqrt(max(0.0, rule("NW.d1") ** 2 - rise ** 2))
    half_latch = Stack("hv_nmos", (snap_up(max(NEIGHBOUR_OVERHANG + rule("NW.d1"), band_strip.x1 + clear)), kn_bottom),
                       sizes.keeper_n, ["NB"], horizontal=True, gate=sizes.keeper_n_length).place(canvas)
    (kn_na, kn_vss), kn_gate = half_latch.regions, half_latch.gate_boxes[0]
    if kn_gate.x1 + rule("NW.d1") > nwell_left + 1e-9:
        raise ValueError("half-latch nmos too close to the VDDH NWell")
    canvas.rect("GatPoly", kn_gate.x1 - 0.01, gate_nb.y0, gate_nb.x0 + 0.01, gate_nb.y1)
    canvas.rect("Metal1", kn_vss.x0, kn_vss.y0, kn_vss.x1, HEIGHT)

    # VDDH track over the keeper
    track = snap((math.floor(keeper.activ.cx / SITE_WIDTH) + 0.5) * SITE_WIDTH)
    track_landing = rule("V1.a") / 2 + rule("V1.c")
    if not k_vddh.x0 - track_landing < track < k_vddh.x1 + track_landing:
        raise ValueError(f"VDDH track at x = {track:.3f} misses the keeper's source")

    # NA pad on the keeper's lower gate, clear of the track
    na_x = snap(min(left - gate_clear - half_cut,
                    k_vddh.x0 - m1_space - strip,
                    track - track_landing - m1_space - strip,
                    track - rule("M2.a") / 2 - rule("M2.b") - rule("V1.a") / 2 - rule("M2.c")))
    na_pad, na_metal = poly_contact(canvas, na_x, gate_na.cy)
    canvas.rect("GatPoly", na_pad.x0, gate_na.y0, gate_na.x0 + 0.01, gate_na.y1)

    # NA: drains down to the pad, Via1 above it
    canvas.rect("Metal1", na_x - strip, k_na.y0, k_na.x1, k_na.y1)
    canvas.rect("Metal1", na_x - strip, na_metal.y0, na_x + strip, k_na.y1)
    canvas.rect("Metal1", kn_na.x0, kn_na.y0, na_x, kn_na.y1)
    na_via_y = snap_up(na_metal.y1 + rule("V1.a") / 2)
    _, na_stub_top = landing(canvas, na_x, na_via_y)

    # NB: keeper bottom drain to a bar left of the NA pad
    nb_bar_x = snap(na_pad.x0 - poly_space - pad_half)
    _, nb_metal = poly_contact(canvas, nb_bar_x, k_nb.cy, vertical=False)
    canvas.rect("Metal1", nb_metal.x0, k_nb.y0, k_nb.x1, k_nb.y1)

    # VDDH: keeper, ntap, MP6 and series source
    # the keeper's source metal reaches into the gap, because with the landing alone it is short of M1.d
    canvas.rect("Metal1", k_vddh.x0, k_vddh.y0, snap(s_mid.x0 - m1_space), k_vddh.y1)
    landing(canvas, track, k_vddh.cy)
    low_landing, _ = landing(canvas, track, low_line_y, vertical=False)
    canvas.rect("Metal1", min(low_landing.x0, ntap.cx - half_cut - rule("M1.c1")), low_line_y - half_cut, p6_vddh.x1, low_line_y + half_cut)
    p6_source_x = snap((p6_vddh.x0 + p6_vddh.x1) / 2)
    canvas.rect("Metal1", p6_source_x - strip, p6_vddh.y0, p6_source_x + strip, s_vddh.y1)
    canvas.rect("Metal1", min(p6_source_x - strip, s_vddh.x0), s_vddh.y0, max(p6_source_x + strip, s_vddh.x1), s_vddh.y1)

    # X: series drain to the output drain
    x_strip = snap(max(s_mid.x1, s_vddh.x1) + m1_space + strip)
    canvas.rect("Metal1", s_x.x0, s_x.y0, x_strip + strip, s_x.y1)
    canvas.rect("Metal1", x_strip - strip, n_x.y0, x_strip + strip, s_x.y1)
    x_pin = Box(x_strip - strip, n_x.cy - pin_half, n_x.x1, n_x.cy + pin_half)
    canvas.pin("Metal1", "X", x_pin)

    # EN_N: gate line down to MP6's level
    en_n_x = snap(series.activ.x1 + gate_clear + half_cut)
    _, en_n_metal = poly_contact(canvas, en_n_x, s_gate_en.cy)
    canvas.rect("Metal1", en_n_x - strip, low_line_y - half_cut, en_n_x + strip, en_n_metal.y1)

    # output nmos sources
    canvas.rect("Metal1", n_vss_high.x0 + 0.05, n_vss_high.y0, n_vss_high.x1 - 0.05, HEIGHT)
    vss_strip = snap(n_vss_low.x1 + m1_space + strip)
    canvas.rect("Metal1", n_vss_low.x0, n_vss_low.y0, vss_strip + strip, n_vss_low.y1)
    canvas.rect("Metal1", vss_strip - strip, n_vss_low.y0, vss_strip + strip, HEIGHT)

    # pull-downs, NB pad right of the A_N poly
    an_right = chain_left(lv, na_x) + end + 2 * gate_length("hv_nmos") + shared_region()
    nb_x = snap(an_right + poly_space + pad_half)
    chain = pull_downs(canvas, sizes, lv, nb_x, na_x, na_stub_top, low_well.y0)

    # NB: bar under the VDD rail to the pad, between the A_N poly and the ntap
    lower_pad_y = snap(ROW_HEIGHT - RAIL_HALF - m1_space - half_cut)
    an_pad_y = snap(ROW_HEIGHT - RAIL_HALF - rule("M1.e") - half_cut)
    jog_bottom = snap(an_pad_y + pad_half + poly_space)
    jog_top = snap(jog_bottom + 2 * pad_half)
    if jog_top + poly_clear > ntap.y0 + 1e-9:
        raise ValueError("NB bar under the VDD rail too close to the ntap")
    if nb_x + pad_half + poly_space > p6_gate.x0 + 1e-9:
        raise ValueError("NB bar under the VDD rail too close to the EN line")
    canvas.rect("GatPoly", nb_bar_x - pad_half, jog_bottom, nb_bar_x + pad_half, gate_nb.y0 + 0.01)
    canvas.rect("GatPoly", nb_bar_x - pad_half, jog_bottom, nb_x + pad_half, jog_top)
    canvas.rect("GatPoly", nb_x - pad_half, lower_pad_y, nb_x + pad_half, jog_top)

    # MN6 right of the pull-downs
    en_bottom = snap_up(chain.y1 + rule("Gat.c") + poly_space)
    enable_n_top = snap(min(en_bottom - poly_clear, low_well.y0 - rule("NW.d1")))
    n6_activ, n6_vss, n6_gate, n6_en_n = single_gate(canvas, snap_up(chain.x1 + rule("Act.b")), enable_n_top - sizes.enable_n,
                                                     sizes.enable_n, gate_length("hv_nmos"))
    check_spacing([n6_activ], wells, rule("NW.d1"), "MN6 and VDDH NWell")
    canvas.rect("Metal1", n6_vss.x0 + rule("M1.c1"), 0, n6_vss.x1 - rule("M1.c1"), n6_vss.y1)

    # EN: MP6's gate across the rail to MN6's, pin below MN6
    en_line = canvas.rect("GatPoly", p6_gate.x0, en_bottom, n6_gate.x1, snap(en_bottom + rule("Gat.a")))
    canvas.rect("GatPoly", p6_gate.x0, en_line.y0, p6_gate.x1, p6_gate.y0 + 0.01)
    canvas.rect("GatPoly", n6_gate.x0, n6_gate.y1 - 0.01, n6_gate.x1, en_line.y1)
    en_y = snap(n6_activ.y0 - gate_clear - half_cut)
    poly_contact(canvas, n6_gate.cx, en_y, vertical=False)
    # the pin is taller than a landing to meet M1.d
    pin_width = rule("V1.a") + 2 * rule("V1.c1")
    pin_height = snap_up(rule("M1.d") / pin_width)
    canvas.pin("Metal1", "EN", Box(n6_gate.cx - pin_width / 2, en_y + half_cut - pin_height, n6_gate.cx + pin_width / 2, en_y + half_cut))

    # EN_N: MN6's drain across the rail to MP6's
    jumper_x = snap(n6_gate.x1 + poly_space + pad_half)
    _, jumper_low = poly_contact(canvas, jumper_x, lower_pad_y, vertical=False)
    _, jumper_high = poly_contact(canvas, jumper_x, low_line_y, vertical=False)
    canvas.rect("GatPoly", jumper_x - pad_half, lower_pad_y, jumper_x + pad_half, low_line_y)
    canvas.rect("Metal1", jumper_low.x1 - rule("M1.a"), n6_en_n.y0, jumper_low.x1, jumper_low.y1)
    canvas.rect("Metal1", n6_en_n.x0, n6_en_n.y0, jumper_low.x1, n6_en_n.y1)
    canvas.rect("Metal1", p6_en_n.x0, low_line_y - half_cut, jumper_high.x1, low_line_y + half_cut)

    # implants for the hv pmos
    canvas.rect("pSD", keeper.activ.x0 - rule("pSD.i1"), keeper.activ.y0 - rule("pSD.c"),
                series.activ.x1 + rule("pSD.i1"), keeper.activ.y1 + rule("pSD.c"))
    canvas.rect("pSD", min(enable_left - rule("pSD.c"), p6_gate.x0 - rule("pSD.i1")), enable_bottom - rule("pSD.i1"),
                max(p6_activ.x1 + rule("pSD.c"), p6_gate.x1 + rule("pSD.i1")),
                enable_bottom + sizes.enable_p + rule("pSD.i1"))

    right_edge = max(out_n.activ.x1, n6_activ.x1, chain.x1)
    frame = Template(sites_for(canvas, nwell_right, right_edge), None, None, (nwell_left, nwell_right), p_right, (well_bottom, nwell_top),
                     tgo_notch=lv["notch"])
    frame.draw(canvas)
    frame.vddh(canvas, track)
    return canvas
