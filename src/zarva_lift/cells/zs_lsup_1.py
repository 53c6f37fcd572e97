import math
from dataclasses import dataclass

from ..devices import Stack, contact, contact_row, landing, poly_contact
from ..geometry import Box, Canvas, check_spacing, snap, snap_up
from ..rules import rule
from ..template import (BAND, BAND_OVERHANG, HEIGHT, NEIGHBOUR_OVERHANG, PSD_BANDS, PSD_OVERHANG, RAIL_HALF, ROW_HEIGHT, SITE_WIDTH,
                        TAP_HALF, Template, edge_activ, hv_activ_bottom, nwell_margin, sites_for)


@dataclass
class Sizes:
    pulldown_finger: float = 1.95
    input_n: float = 0.30
    input_p: float = 1.00
    keeper: float = 0.30
    keeper_n: float = 0.30
    keeper_n_length: float = 0.45
    out_n_finger: float = 0.40
    out_p_finger: float = 0.56


def clear_of_band(lv, bottom):
    """Leftmost x of a VDDH NWell whose lowest edge is at bottom: NW.b1 from both boxes of the
    lv band, diagonally where the NWell starts above a box, and from the neighbour's band."""
    spacing = rule("NW.b1")
    left = NEIGHBOUR_OVERHANG + spacing
    for band in lv["band"]:
        rise = max(0.0, bottom - band.y1)
        left = max(left, band.x1 + math.sqrt(max(0.0, spacing ** 2 - rise ** 2)))
    return snap_up(left)


def chain_left(lv, na_x):
    """Left edge of the pull-down Activ: NW.d1 from the lv band and TGO.a inside the oxide, moved
    right where the NA hop allows, so that NA's drain lies under it."""
    to_na = rule("Cnt.f") + rule("Cnt.a") + rule("Cnt.c") + rule("Gat.a3") + rule("Cnt.f") + rule("Cnt.a") / 2
    return snap_up(max(lv["band"][0].x1 + rule("NW.d1"), lv["notch"][0] + rule("TGO.a"), na_x - to_na))


def input_column(canvas, sizes):
    """The lv input inverter at the left edge, in an NWell band of its own that reaches up to an
    ntap1 under the VDD rail. The band stays short, so the VDDH NWell can start close above it."""
    lv_left = edge_activ()
    a_bottom = snap_up(TAP_HALF + rule("Gat.d"))
    a_bar = (a_bottom, snap(a_bottom + rule("Gat.a")))
    n_bottom = snap_up(max(a_bar[1] + rule("Gat.d"), PSD_BANDS[0][1] + rule("pSD.j")))
    nmos = Stack("lv_nmos", (lv_left, n_bottom), sizes.input_n, ["A"]).place(canvas)

    # the band starts where the kit's does, because a kit cell on the left may have N+ Activ
    # up to NW.d below that line and right at its edge
    band_bottom = max(BAND[0], snap_up(nmos.activ.y1 + rule("NW.d")))
    pmos = Stack("lv_pmos", (lv_left, snap_up(band_bottom + rule("NW.c"))), sizes.input_p, ["A"]).place(canvas)
    n_gate, p_gate = nmos.gate_boxes[0], pmos.gate_boxes[0]
    canvas.rect("GatPoly", n_gate.x0, a_bar[0], n_gate.x1, n_gate.y0 + 0.01)
    canvas.rect("GatPoly", n_gate.x0, n_gate.y1 - 0.01, n_gate.x1, p_gate.y0 + 0.01)

    # band round the pmos and a strip up to the ntap1 under VDD
    # the ntap1 keeps the kit's height between the pSD bands and takes Act.d in its length
    tap_width = snap_up(rule("Act.d") / (2 * TAP_HALF))
    band = canvas.rect("NWell", -BAND_OVERHANG, band_bottom, snap_up(pmos.activ.x1 + rule("NW.c")), snap_up(pmos.activ.y1 + rule("NW.c")))
    tap = canvas.rect("Activ", 0, ROW_HEIGHT - TAP_HALF, tap_width, ROW_HEIGHT + TAP_HALF)
    contact(canvas, tap.cx, tap.cy)
    strip = canvas.rect("NWell", -BAND_OVERHANG, band_bottom, snap_up(tap.x1 + rule("NW.e")), snap_up(tap.y1 + rule("NW.e")))
    implant = Box(-PSD_OVERHANG, pmos.activ.y0 - rule("pSD.i"),
                  max(pmos.activ.x1 + rule("pSD.c"), p_gate.x1 + rule("pSD.i")), pmos.activ.y1 + rule("pSD.i"))
    canvas.rect("pSD", implant)

    # supplies, then A_N up the drains
    n_source, n_drain = nmos.regions
    p_source, p_drain = pmos.regions
    canvas.rect("Metal1", n_source.x0, 0, n_source.x1, n_source.y1)
    canvas.rect("Metal1", p_source.x0, p_source.y0, p_source.x1, ROW_HEIGHT)
    drain = canvas.rect("Metal1", n_drain.x0, n_drain.y0, n_drain.x1, p_drain.y1)

    notch = (snap_up(max(pmos.activ.x1 + rule("TGO.b"), p_gate.x1 + rule("TGO.d"))),
             snap_up(tap.y1 + rule("TGO.b")))
    return {"band": [band, strip], "a_bar": a_bar, "gate_x": n_gate.x0, "drain": drain, "notch": notch}


def core(canvas, sizes, output=True):
    """The shifter core: lv input inverter, pull-downs in one Activ in the lower row, the keeper
    with its half-latch nmos and the output stage in the upper row.

    Returns the placed pieces that a cell built on the core needs."""
    m1_space = rule("M1.b")
    gate_clear = rule("Cnt.e")
    tap_height = 2 * rule("Cnt.c") + rule("Cnt.a")
    pad_half = rule("Cnt.a") / 2 + rule("Cnt.d")
    strip = rule("M1.a") / 2
    spacing = rule("NW.b1")

    lv = input_column(canvas, sizes)
    band_strip = lv["band"][1]

    # upper row heights
    upper_floor = snap_up(ROW_HEIGHT + RAIL_HALF + m1_space + rule("M1.c1") - rule("Cnt.c"))
    tap_y = (upper_floor, upper_floor + tap_height)
    stack_bottom = snap_up(tap_y[1] + max(rule("Act.b"), rule("pSD.d1") + rule("pSD.c")))
    well_bottom = snap(stack_bottom - rule("NW.c1"))

    # VDDH NWell as far left as NW.b1 from the lv band and the neighbour's band allows
    nwell_left = clear_of_band(lv, well_bottom)
    left = snap_up(nwell_left + rule("NW.c1"))

    # keeper, NA | NB | VDDH | NA | NB from the bottom, gates NB then NA
    keeper = Stack("hv_pmos", (left, stack_bottom), sizes.keeper, ["NB", "NA"], horizontal=True).place(canvas)
    k_na, k_vddh, k_nb = keeper.regions
    gate_nb, gate_na = keeper.gate_boxes

    # output pmos, X | VDDH | X, gates in line with the keeper's
    gap = snap_up(2 * rule("Gat.c") + rule("Gat.b"))
    out_p = Stack("hv_pmos", (snap(keeper.activ.x1 + gap), stack_bottom), sizes.out_p_finger, ["NB", "NB"], horizontal=True).place(canvas)
    p_x_low, p_vddh, p_x_high = out_p.regions
    p_gate_low, p_gate_high = out_p.gate_boxes
    p_right = out_p.activ.x1
    canvas.rect("GatPoly", gate_nb.x1 - 0.01, gate_nb.y0, p_gate_low.x0 + 0.01, gate_nb.y1)
    nwell_right = snap_up(p_right + rule("NW.c1"))
    nwell_top = round(HEIGHT - nwell_margin(), 3)
    if keeper.activ.y1 + rule("NW.c1") > nwell_top + 1e-9:
        raise ValueError("keeper does not fit under the top of the VDDH NWell")

    # ntap under the stacks, its part of the NWell kept NW.b1 from the lv band
    tap_left = snap_up(max(left, clear_of_band(lv, tap_y[0] - rule("NW.e1")) + rule("NW.e1")))
    ntap = canvas.rect("Activ", tap_left, tap_y[0], p_right, tap_y[1])
    tap_cuts = contact_row(canvas, ntap.cy, ntap.x0, ntap.x1, True)
    tap_metal = canvas.rect("Metal1", ntap.x0, tap_cuts[0].y0, ntap.x1, tap_cuts[0].y1)
    tap_well = canvas.rect("NWell", ntap.x0 - rule("NW.e1"), ntap.y0 - rule("NW.e1"), nwell_right, well_bottom + 0.01)
    wells = [Box(nwell_left, well_bottom, nwell_right, nwell_top), tap_well]
    check_spacing(wells, lv["band"], spacing, "VDDH NWell and lv band")

    # NB bar right of the output pmos: joins its gates, reaches the pad above the
    # stacks and runs down under the VDD rail into the lower row
    bar_x = snap(p_right + rule("Gat.d") + pad_half)
    nb_pad_y = snap(max(out_p.activ.y1, keeper.activ.y1) + gate_clear + rule("Cnt.a") / 2)
    # the lower NB contact's Metal1 is capped along x, so it sits as close under the rail as M1.b allows
    lower_pad_y = snap(ROW_HEIGHT - RAIL_HALF - m1_space - rule("Cnt.a") / 2)
    canvas.rect("GatPoly", bar_x - pad_half, lower_pad_y - pad_half, bar_x + pad_half, nb_pad_y + pad_half)
    canvas.rect("GatPoly", p_gate_low.x1 - 0.01, p_gate_low.y0, bar_x, p_gate_low.y1)
    canvas.rect("GatPoly", p_gate_high.x1 - 0.01, p_gate_high.y0, bar_x, p_gate_high.y1)
    _, nb_high_metal = poly_contact(canvas, bar_x, nb_pad_y, vertical=False)

    # NA pad left of the keeper on its upper gate
    # the strip below the pad keeps M1.b from the keeper's middle contact
    na_x = snap(min(left - gate_clear - rule("Cnt.a") / 2,
                    left + rule("Cnt.c") - rule("M1.c1") - m1_space - rule("M1.a") / 2))
    _, na_metal = poly_contact(canvas, na_x, gate_na.cy)
    canvas.rect("GatPoly", na_x - pad_half, gate_na.y0, gate_na.x0 + 0.01, gate_na.y1)

    # VDDH: keeper and output sources joined, the ntap, both to a track that meets both
    vddh_bar = canvas.rect("Metal1", k_vddh.x0, k_vddh.y0, p_vddh.x1, k_vddh.y1)
    reach = rule("V1.a") / 2 + rule("V1.c1")
    tracks = [snap((index + 0.5) * SITE_WIDTH) for index in range(int(p_right / SITE_WIDTH) + 1)]
    tracks = [x for x in tracks if max(vddh_bar.x0, tap_metal.x0) + reach <= x <= min(vddh_bar.x1, tap_metal.x1) - reach]
    if not tracks:
        raise ValueError("no VDDH track lands on both the joined sources and the ntap")
    track = tracks[len(tracks) // 2]
    landing(canvas, track, k_vddh.cy)
    landing(canvas, track, tap_metal.cy, vertical=False)

    # NA: keeper bottom drain, strip up to the pad
    canvas.rect("Metal1", na_x - strip, k_na.y0, k_na.x1, k_na.y1)
    canvas.rect("Metal1", na_x - strip, k_na.y0, na_x + strip, na_metal.y1)
    na_via_y = snap(k_na.y1 + rule("V1.a") / 2 + rule("V1.c1") - 0.02)
    _, na_stub_top = landing(canvas, na_x, na_via_y)

    # NB: keeper top drain, over the stacks to the pad
    canvas.rect("Metal1", k_nb.x0, k_nb.y0, k_nb.x1, nb_high_metal.y1)
    canvas.rect("Metal1", k_nb.x0, nb_high_metal.y0, nb_high_metal.x1, nb_high_metal.y1)

    # X: both output drains to a strip right of the output pmos
    x_strip = snap(p_vddh.x1 + m1_space + strip)
    canvas.rect("Metal1", p_x_low.x0, p_x_low.y0, x_strip + strip, p_x_low.y1)
    canvas.rect("Metal1", p_x_high.x0, p_x_high.y0, x_strip + strip, p_x_high.y1)
    canvas.rect("Metal1", x_strip - strip, p_x_low.y0, x_strip + strip, p_x_high.y1)

    # half-latch nmos in the upper left, NA | NB | VSS from the bottom, its gate on the keeper's NB line
    rise = stack_bottom - band_strip.y1
    clear = math.sqrt(max(0.0, rule("NW.d1") ** 2 - rise ** 2))
    origin = (snap_up(max(NEIGHBOUR_OVERHANG + rule("NW.d1"), band_strip.x1 + clear)), stack_bottom)
    half_latch = Stack("hv_nmos", origin, sizes.keeper_n, ["NB"], horizontal=True, gate=sizes.keeper_n_length).place(canvas)
    (kn_na, kn_vss), kn_gate = half_latch.regions, half_latch.gate_boxes[0]
    if kn_gate.x1 + rule("NW.d1") > nwell_left + 1e-9:
        raise ValueError("half-latch nmos too close to the VDDH NWell")
    if lv["notch"][1] > origin[1] - rule("TGO.a") + 1e-9:
        raise ValueError("half-latch nmos reaches into the oxide notch of the lv column")
    canvas.rect("GatPoly", kn_gate.x1 - 0.01, gate_nb.y0, gate_nb.x0 + 0.01, gate_nb.y1)
    canvas.rect("Metal1", kn_na.x0, kn_na.y0, k_na.x0, kn_na.y1)
    canvas.rect("Metal1", kn_vss.x0, kn_vss.y0, kn_vss.x1, HEIGHT)

    # output nmos in the upper right: VSS | X | VSS, two fingers
    right_edge = 0
    if output:
        out_n = Stack("hv_nmos", (snap_up(nwell_right + rule("NW.d1")), stack_bottom), sizes.out_n_finger, ["NB", "NB"], horizontal=True).place(canvas)
        n_vss_low, n_x, n_vss_high = out_n.regions
        n_gate_low, n_gate_high = out_n.gate_boxes
        n_bar = snap(out_n.activ.x0 - rule("Gat.d"))
        canvas.rect("GatPoly", n_bar - rule("Gat.a"), n_gate_low.y0, n_bar, n_gate_high.y1)
        canvas.rect("GatPoly", bar_x, p_gate_low.y0, n_gate_low.x0 + 0.01, p_gate_low.y1)
        canvas.rect("Metal1", n_vss_high.x0 + 0.05, n_vss_high.y0, n_vss_high.x1 - 0.05, HEIGHT)
        vss_strip = snap(n_vss_low.x1 + m1_space + strip)
        canvas.rect("Metal1", n_vss_low.x0, n_vss_low.y0, vss_strip + strip, n_vss_low.y1)
        canvas.rect("Metal1", vss_strip - strip, n_vss_low.y0, vss_strip + strip, HEIGHT)
        pin_half = rule("V1.a") / 2 + rule("V1.c")
        canvas.pin("Metal1", "X", Box(x_strip - strip, n_x.cy - pin_half, n_x.x1, n_x.cy + pin_half))
        right_edge = out_n.activ.x1

    chain = pull_downs(canvas, sizes, lv, bar_x, na_x, na_stub_top, tap_well.y0)

    # implants for the hv pmos, one piece over both columns
    psd = Box(keeper.activ.x0 - rule("pSD.i1"), keeper.activ.y0 - rule("pSD.c"), p_right + rule("pSD.i1"), keeper.activ.y1 + rule("pSD.c"))
    canvas.rect("pSD", psd)

    return {
        "nwell": (nwell_left, well_bottom, nwell_right, nwell_top),
        "notch": lv["notch"],
        "p_right": p_right,
        "right_edge": max(right_edge, chain.x1),
        "track": track,
    }


def pull_downs(canvas, sizes, lv, nb_x, na_x, na_stub_top, well_bottom):
    """MN2 and MN1 in one Activ of the lower row, VSS | A_N | NA | A_N | VSS | A | NB | A | VSS,
    wired to the lv column, to the NB line coming down at nb_x and to the NA hop at na_x.
    Returns the Activ."""
    m1_space = rule("M1.b")
    pad_half = rule("Cnt.a") / 2 + rule("Cnt.d")
    lower_pad_y = snap(ROW_HEIGHT - RAIL_HALF - m1_space - rule("Cnt.a") / 2)
    low_via_y = snap(ROW_HEIGHT - RAIL_HALF - m1_space - rule("V1.a") / 2 - rule("V1.c"))

    chain_bottom = snap_up(max(hv_activ_bottom(), lv["a_bar"][1] + rule("Gat.b") + rule("Gat.c")))
    chain = Stack("hv_nmos", (chain_left(lv, na_x), chain_bottom), sizes.pulldown_finger, ["A_N", "A_N", "A", "A"]).place(canvas)
    if chain.activ.y1 + rule("NW.d1") > well_bottom + 1e-9:
        raise ValueError("pull-downs too close to the VDDH NWell")
    vss_left, na_mid, vss_middle, nb_mid, vss_right = chain.regions
    an_first, an_second, a_first, a_second = chain.gate_boxes

    # A: the lv gate runs on below the lv nmos and under the chain to MN1's gates
    a_bar = canvas.rect("GatPoly", lv["gate_x"], lv["a_bar"][0], a_second.x1, lv["a_bar"][1])
    for gate in (a_first, a_second):
        canvas.rect("GatPoly", gate.x0, a_bar.y1 - 0.01, gate.x1, gate.y0 + 0.01)
    pin_half = rule("V1.a") / 2 + rule("V1.c")
    a_y = snap_up(RAIL_HALF + m1_space + rule("Cnt.a") / 2)
    a_x = snap(vss_left.x0 - m1_space - pin_half - rule("V1.c1") + rule("V1.c"))
    contact(canvas, a_x, a_y)
    canvas.rect("GatPoly", Box(a_x - pad_half, a_bar.y0, a_x + pad_half, a_y + pad_half))
    # the pin is taller than a landing to meet M1.d
    half_width = pin_half + rule("V1.c1") - rule("V1.c")
    a_metal = Box(a_x - half_width, a_y - rule("Cnt.a") / 2,
                  a_x + half_width, a_y - rule("Cnt.a") / 2 + snap_up(rule("M1.d") / (2 * half_width)))
    canvas.pin("Metal1", "A", a_metal)

    # A_N: MN2's gates joined above the chain, pad over its left VSS end, Metal1 from the lv drains
    # the A_N line runs more than 1 um beside the VDD rail, so it keeps M1.e from it
    an_y = snap(ROW_HEIGHT - RAIL_HALF - rule("M1.e") - rule("Cnt.a") / 2)
    an_x = snap(vss_left.cx)
    _, an_metal = poly_contact(canvas, an_x, an_y, vertical=False)
    canvas.rect("GatPoly", an_x - pad_half, an_y - pad_half, an_second.x1, an_y + pad_half)
    for gate in (an_first, an_second):
        canvas.rect("GatPoly", gate.x0, gate.y1 - 0.01, gate.x1, an_y - pad_half + 0.01)
    drain = lv["drain"]
    canvas.rect("Metal1", drain.x0, drain.y1 - 0.01, drain.x1, an_metal.y1)
    canvas.rect("Metal1", drain.x0, an_metal.y0, an_metal.x1, an_metal.y1)

    # NB: lower pad over MN1's drain
    _, nb_low_metal = poly_contact(canvas, nb_x, lower_pad_y, vertical=False)
    canvas.rect("Metal1", nb_mid.x0, nb_mid.y0, nb_mid.x1, nb_low_metal.y1)
    canvas.rect("Metal1", min(nb_mid.x0, nb_low_metal.x0), nb_low_metal.y0, max(nb_mid.x1, nb_low_metal.x1), nb_low_metal.y1)

    # NA: MN2's drain up to a Via1 and a short Metal2 hop over the rail
    na_lower, na_stub_bottom = landing(canvas, na_x, low_via_y, vertical=False)
    canvas.rect("Metal1", na_mid.x0, na_mid.y0, na_mid.x1, na_lower.y1)
    canvas.rect("Metal1", min(na_mid.x0, na_lower.x0), na_lower.y0, max(na_mid.x1, na_lower.x1), na_lower.y1)
    canvas.rect("Metal2", na_stub_bottom.x0, na_stub_bottom.y0, na_stub_bottom.x1, na_stub_top.y1)

    # VSS: the chain's sources to the bottom rail
    for region in (vss_left, vss_middle, vss_right):
        canvas.rect("Metal1", region.x0, 0, region.x1, region.y1)

    return chain.activ


def draw(sizes=None, name="zs_lsup_1"):
    sizes = sizes or Sizes()
    canvas = Canvas(name)
    placed = core(canvas, sizes)
    nwell_left, nwell_bottom, nwell_right, nwell_top = placed["nwell"]
    frame = Template(sites_for(canvas, nwell_right, placed["right_edge"]), None, None, (nwell_left, nwell_right),
                     placed["p_right"], (nwell_bottom, nwell_top), tgo_notch=placed["notch"])
    frame.draw(canvas)
    frame.vddh(canvas, placed["track"])
    return canvas
