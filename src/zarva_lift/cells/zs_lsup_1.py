import math
from dataclasses import dataclass

from ..devices import Stack, contact_row, via1
from ..geometry import Box, Canvas, snap, snap_up
from ..rules import rule
from ..template import BAND_OVERHANG, HEIGHT, RAIL_HALF, ROW_HEIGHT, SITE_WIDTH, TAP_HALF, Template, hv_activ_bottom


@dataclass
class Sizes:
    pulldown_a_finger: float = 2.00
    pulldown_na_finger: float = 2.00
    keeper: float = 0.30
    keeper_n: float = 0.30
    keeper_n_length: float = 0.45
    out_n_finger: float = 0.40
    out_p_finger: float = 0.56


def contact(canvas, x, y):
    half = rule("Cnt.a") / 2
    return canvas.rect("Cont", x - half, y - half, x + half, y + half)


def poly_contact(canvas, x, y, vertical=True):
    """Contact on a GatPoly pad, its Metal1 with endcaps across y (or x)."""
    cut = contact(canvas, x, y)
    pad = canvas.rect("GatPoly", cut.grow(rule("Cnt.d")))
    cap = rule("M1.c1")
    metal = canvas.rect("Metal1", cut.grow(0, cap) if vertical else cut.grow(cap, 0))
    return pad, metal


def landing(canvas, x, y, vertical=True):
    """Via1 with a whole Metal1 landing, 0.29 along one axis and 0.21 across it.

    The Metal2 always runs along y, so a via on the VDDH track stays inside its width."""
    size = rule("V1.a")
    cut = canvas.rect("Via1", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    along, across = rule("V1.c1"), rule("V1.c")
    lower = canvas.rect("Metal1", cut.grow(across, along) if vertical else cut.grow(along, across))
    upper = canvas.rect("Metal2", cut.grow(rule("M2.c"), rule("M2.c1")))
    return lower, upper


def core(canvas, sizes, output=True):
    """The shifter core: common-gate input, two-finger pull-downs in the lower row, the
    keeper with its half-latch nmos and the output stage in the upper row.

    Returns the placed pieces that a cell built on the core needs."""
    m1_space = rule("M1.b")
    gate_clear = rule("Cnt.e")
    end = rule("Cnt.f") + rule("Cnt.a") + rule("Cnt.c")
    tap_height = 2 * rule("Cnt.c") + rule("Cnt.a")

    # upper row: VDDH NWell as far left as NW.b1 from the neighbour's band allows
    nwell_left = snap_up(BAND_OVERHANG + rule("NW.b1"))
    left = snap_up(nwell_left + rule("NW.c1"))
    upper_floor = snap_up(ROW_HEIGHT + RAIL_HALF + m1_space + rule("M1.c1") - rule("Cnt.c"))
    ntap = Box(left, upper_floor, left + 1.0, upper_floor + tap_height)
    stack_bottom = snap_up(ntap.y1 + max(rule("Act.b"), rule("pSD.d1") + rule("pSD.c")))

    # keeper, NA | NB | VDDH | NA | NB from the bottom, gates NB then NA
    keeper = Stack("hv_pmos", (left, stack_bottom), sizes.keeper, ["NB", "NA"], horizontal=True).place(canvas)
    k_na, k_vddh, k_nb = keeper.regions
    gate_nb, gate_na = keeper.gate_boxes

    # output pmos, X | VDDH | X, gates in line with the keeper's
    gap = 3 * rule("Gat.c") if False else snap_up(2 * rule("Gat.c") + rule("Gat.b"))
    out_p_left = snap(keeper.activ.x1 + gap)
    out_p = Stack("hv_pmos", (out_p_left, stack_bottom), sizes.out_p_finger, ["NB", "NB"], horizontal=True).place(canvas)
    p_x_low, p_vddh, p_x_high = out_p.regions
    p_gate_low, p_gate_high = out_p.gate_boxes
    p_right = out_p.activ.x1
    canvas.rect("GatPoly", gate_nb.x1 - 0.01, gate_nb.y0, p_gate_low.x0 + 0.01, gate_nb.y1)

    # the ntap spans the P+ columns
    ntap = canvas.rect("Activ", left, ntap.y0, p_right, ntap.y1)
    tap_cuts = contact_row(canvas, ntap.cy, ntap.x0, ntap.x1, True)
    tap_metal = canvas.rect("Metal1", tap_cuts[0].x0 - rule("M1.c1"), tap_cuts[0].y0, tap_cuts[-1].x1 + rule("M1.c1"), tap_cuts[0].y1)

    nwell_right = snap_up(p_right + rule("NW.c1"))
    nwell_bottom = snap(ntap.y0 - rule("NW.e1"))
    nwell_top = round(HEIGHT - snap_up(TAP_HALF + rule("NW.f")), 3)
    if keeper.activ.y1 + rule("NW.c1") > nwell_top + 1e-9:
        raise ValueError("keeper does not fit under the top of the VDDH NWell")

    # NB bar right of the output pmos: joins its gates, reaches the pad above the
    # stacks and runs down under the VDD rail into the lower row
    pad_half = rule("Cnt.a") / 2 + rule("Cnt.d")
    bar_x = snap(p_right + rule("Gat.d") + pad_half)
    nb_pad_y = snap(max(out_p.activ.y1, keeper.activ.y1) + gate_clear + rule("Cnt.a") / 2)
    # the lower NB contact's Metal1 is capped along x, so it sits as close under the rail as M1.b allows
    lower_pad_y = snap(ROW_HEIGHT - RAIL_HALF - m1_space - rule("Cnt.a") / 2)
    low_via_y = snap(ROW_HEIGHT - RAIL_HALF - m1_space - rule("V1.a") / 2 - rule("V1.c"))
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

    # VDDH: keeper and output sources joined, the ntap, both to the track
    canvas.rect("Metal1", k_vddh.x0, k_vddh.y0, p_vddh.x1, k_vddh.y1)
    track = snap((math.floor(((nwell_left + nwell_right) / 2) / SITE_WIDTH) + 0.5) * SITE_WIDTH)
    if not (keeper.activ.x1 < track - rule("V1.a") / 2 and track + rule("V1.a") / 2 < p_vddh.x1):
        raise ValueError(f"VDDH track at x = {track:.3f} misses the joined sources")
    landing(canvas, track, k_vddh.cy)
    landing(canvas, track, tap_metal.cy, vertical=False)

    # NA: keeper bottom drain, strip up to the pad
    strip = rule("M1.a") / 2
    canvas.rect("Metal1", na_x - strip, k_na.y0, k_na.x1, k_na.y1)
    canvas.rect("Metal1", na_x - strip, k_na.y0, na_x + strip, na_metal.y1)
    na_via_y = snap(k_na.y1 + rule("V1.a") / 2 + rule("V1.c1") - 0.02)
    na_upper, na_stub_top = landing(canvas, na_x, na_via_y)

    # NB: keeper top drain, over the stacks to the pad
    nb_y = nb_high_metal.cy
    canvas.rect("Metal1", k_nb.x0, k_nb.y0, k_nb.x1, nb_high_metal.y1)
    nb_bar = canvas.rect("Metal1", k_nb.x0, nb_high_metal.y0, nb_high_metal.x1, nb_high_metal.y1)

    # X: both output drains to a strip right of the output pmos
    x_strip = snap(p_vddh.x1 + m1_space + strip)
    canvas.rect("Metal1", p_x_low.x0, p_x_low.y0, x_strip + strip, p_x_low.y1)
    canvas.rect("Metal1", p_x_high.x0, p_x_high.y0, x_strip + strip, p_x_high.y1)
    canvas.rect("Metal1", x_strip - strip, p_x_low.y0, x_strip + strip, p_x_high.y1)

    # half-latch nmos in the upper left, NA | NB | VSS from the bottom, its gate on the keeper's NB line
    origin = (snap_up(BAND_OVERHANG + rule("NW.d1")), stack_bottom)
    kn_na, kn_vss, kn_gate = long_gate_nmos(canvas, origin, sizes.keeper_n, sizes.keeper_n_length)
    if kn_gate.x1 + rule("NW.d1") > nwell_left + 1e-9:
        raise ValueError("half-latch nmos too close to the VDDH NWell")
    canvas.rect("GatPoly", kn_gate.x1 - 0.01, gate_nb.y0, gate_nb.x0 + 0.01, gate_nb.y1)
    canvas.rect("Metal1", kn_na.x0, kn_na.y0, k_na.x0, kn_na.y1)
    canvas.rect("Metal1", kn_vss.x0, kn_vss.y0, kn_vss.x1, HEIGHT)

    # output nmos in the upper right: VSS | X | VSS, two fingers
    out_n = None
    if output:
        out_n_left = snap_up(nwell_right + rule("NW.d1"))
        out_n = Stack("hv_nmos", (out_n_left, stack_bottom), sizes.out_n_finger, ["NB", "NB"], horizontal=True).place(canvas)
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
        x_pin = Box(x_strip - strip, n_x.cy - pin_half, n_x.x1, n_x.cy + pin_half)
        canvas.pin("Metal1", "X", x_pin)
        right_edge = out_n.activ.x1
    else:
        right_edge = 0

    # lower row: MN2 (A | VDD | NA | VDD | A), then MN1 (VSS | A | NB | A | VSS) under the NB bar
    # the A bar keeps M1.e from the VSS rail and M1.b from the drain straps above it
    a_bar_bottom = snap_up(RAIL_HALF + rule("M1.e"))
    lower_bottom = snap_up(max(hv_activ_bottom(), a_bar_bottom + rule("M1.a") + m1_space - rule("Cnt.c") + rule("M1.c1")))
    length = rule("Gat.a3")
    pair = 2 * end + 2 * length + rule("Cnt.f") * 2 + rule("Cnt.a")
    mn1_left = snap(bar_x - pair / 2)
    mn2_left = snap_up(BAND_OVERHANG + rule("NW.d1"))
    a_gap = snap_up(2 * gate_clear + rule("Cnt.a"))
    if mn2_left + pair + a_gap > mn1_left + 1e-9:
        raise ValueError("pull-downs overlap in the lower row")
    mn2 = Stack("hv_nmos", (mn2_left, lower_bottom), sizes.pulldown_na_finger, ["VDD", "VDD"]).place(canvas)
    mn1 = Stack("hv_nmos", (mn1_left, lower_bottom), sizes.pulldown_a_finger, ["A", "A"]).place(canvas)
    if max(mn1.activ.y1, mn2.activ.y1) + rule("NW.d1") > nwell_bottom + 1e-9:
        raise ValueError("pull-downs too close to the VDDH NWell")
    a_left, na_mid, a_right = mn2.regions
    vss_left, nb_mid, vss_right = mn1.regions
    vdd_gate_left, vdd_gate_right = mn2.gate_boxes
    a_gate_left, a_gate_right = mn1.gate_boxes

    # MN2 gates to the VDD rail
    for gate in (vdd_gate_left, vdd_gate_right):
        canvas.rect("GatPoly", gate.x0, gate.y1 - 0.01, gate.x1, ROW_HEIGHT + rule("Cnt.a") / 2 + rule("Cnt.d"))
        contact(canvas, gate.cx, ROW_HEIGHT)

    # NB: lower pad over MN1's middle drain
    _, nb_low_metal = poly_contact(canvas, bar_x, lower_pad_y, vertical=False)
    canvas.rect("Metal1", nb_mid.x0, nb_mid.y0, nb_mid.x1, nb_low_metal.y1)

    # NA: MN2's middle drain up to a Via1 and a short Metal2 hop over the rail
    na_lower, na_stub_bottom = landing(canvas, na_x, low_via_y, vertical=False)
    canvas.rect("Metal1", na_mid.x0, na_mid.y0, na_mid.x1, na_lower.y1)
    canvas.rect("Metal1", na_mid.x0, na_lower.y0, na_lower.x1, na_lower.y1)
    canvas.rect("Metal2", na_stub_bottom.x0, na_stub_bottom.y0, na_stub_bottom.x1, na_stub_top.y1)

    # A: MN1 gates joined below it, contact in the gap, bar to MN2's middle source
    a_pad_x = snap(mn2.activ.x1 + gate_clear + rule("Cnt.a") / 2)
    a_pad_y = snap(a_bar_bottom + rule("Cnt.a") / 2)
    a_pad, a_metal = poly_contact(canvas, a_pad_x, a_pad_y, vertical=False)
    canvas.rect("GatPoly", a_pad.x0, a_pad_y - rule("Gat.a") / 2 - 0.02, a_gate_right.x1, a_pad_y + rule("Gat.a") / 2 + 0.02)
    for gate in (a_gate_left, a_gate_right):
        canvas.rect("GatPoly", gate.x0, a_pad_y - rule("Gat.a") / 2 - 0.02, gate.x1, gate.y0 + 0.01)
    a_bar = canvas.rect("Metal1", a_left.x0, a_metal.y0, a_metal.x1, a_metal.y0 + rule("M1.a"))
    for region in (a_left, a_right):
        canvas.rect("Metal1", region.x0, a_bar.y0, region.x1, region.y1)
    pin_half = rule("V1.a") / 2 + rule("V1.c")
    canvas.pin("Metal1", "A", Box(a_left.cx - pin_half, a_bar.y0, a_left.cx + pin_half, a_left.y1))

    # VSS: MN1 ends to the bottom rail
    for region in (vss_left, vss_right):
        canvas.rect("Metal1", region.x0, 0, region.x1, region.y1)

    # implants for the hv pmos, one piece over both columns
    psd = Box(keeper.activ.x0 - rule("pSD.i1"), keeper.activ.y0 - rule("pSD.c"), p_right + rule("pSD.i1"), keeper.activ.y1 + rule("pSD.c"))
    canvas.rect("pSD", psd)

    return {
        "nwell": (nwell_left, nwell_bottom, nwell_right, nwell_top),
        "p_right": p_right,
        "right_edge": max(right_edge, mn1.activ.x1),
        "metal_right": metal_right(canvas),
        "track": track,
    }


def metal_right(canvas):
    return max(box.x1 for box in canvas.shapes["Metal1"] if box.y0 > RAIL_HALF and box.y1 < HEIGHT - RAIL_HALF)


def long_gate_nmos(canvas, origin, width, length):
    """Single hv nmos with a horizontal gate of its own length: drain below, source above."""
    x, y = origin
    end = rule("Cnt.f") + rule("Cnt.a") + rule("Cnt.c")
    activ = canvas.rect("Activ", x, y, x + width, y + 2 * end + length)
    gate = canvas.rect("GatPoly", x - rule("Gat.c"), y + end, x + width + rule("Gat.c"), y + end + length)
    regions = []
    for centre in (y + rule("Cnt.c") + rule("Cnt.a") / 2, activ.y1 - rule("Cnt.c") - rule("Cnt.a") / 2):
        cuts = contact_row(canvas, centre, x, x + width, True)
        regions.append(canvas.rect("Metal1", cuts[0].x0 - rule("M1.c1"), cuts[0].y0, cuts[-1].x1 + rule("M1.c1"), cuts[0].y1))
    return regions[0], regions[1], gate


def draw(sizes=None, name="zs_lsup_1"):
    sizes = sizes or Sizes()
    canvas = Canvas(name)
    placed = core(canvas, sizes)
    nwell_left, nwell_bottom, nwell_right, nwell_top = placed["nwell"]
    sites = math.ceil(max(nwell_right + rule("NW.b1") + BAND_OVERHANG,
                          placed["right_edge"] + BAND_OVERHANG + rule("NW.d1"),
                          placed["metal_right"] + rule("M1.b") / 2) / SITE_WIDTH - 1e-9)
    frame = Template(sites, None, None, (nwell_left, nwell_right), placed["p_right"], (nwell_bottom, nwell_top))
    frame.draw(canvas)
    frame.vddh(canvas, placed["track"])
    return canvas
