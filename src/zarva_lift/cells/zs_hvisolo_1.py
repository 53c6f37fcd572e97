import math
from dataclasses import dataclass

from ..devices import Stack, contact_row, gate_length, landing, landing_pad, poly_contact
from ..geometry import Box, Canvas, snap, snap_up
from ..rules import rule
from ..template import HEIGHT, NEIGHBOUR_OVERHANG, RAIL_HALF, ROW_HEIGHT, SITE_WIDTH, Template, hv_activ_bottom, nwell_margin, sites_for


@dataclass
class Sizes:
    nand_n: float = 0.60
    nand_p: float = 0.56
    out_n_finger: float = 0.40
    out_p_finger: float = 0.56


def source_bar(canvas, region, pad):
    """A source strip joined to its Via1 landing, tall enough for M1.d."""
    x0, x1 = min(region.x0, pad.x0), max(region.x1, pad.x1)
    height = max(region.y1 - region.y0, snap_up(rule("M1.d") / (x1 - x0)))
    return canvas.rect("Metal1", x0, snap(region.cy - height / 2), x1, snap(region.cy - height / 2) + height)


def draw(sizes=None, name="zs_hvisolo_1"):
    sizes = sizes or Sizes()
    canvas = Canvas(name)
    m1_space = rule("M1.b")
    half_cut = rule("Cnt.a") / 2
    pad_half = half_cut + rule("Cnt.d")
    strip = rule("M1.a") / 2
    rail_bottom = ROW_HEIGHT - RAIL_HALF
    nwell_bottom = nwell_margin()
    nwell_top = round(HEIGHT - nwell_bottom, 3)
    # without an lv column the oxide keeps the same distance from the side edges as from the rails
    gap_left = snap_up(max(NEIGHBOUR_OVERHANG + rule("NW.d1"), hv_activ_bottom()))

    # NAND in the upper row, X_N | A | N1 | EN | VSS from the bottom, the nmos in the left gap
    # the X_N line runs along the VDD rail for more than 1 um, so it keeps M1.e from it
    nand_bottom = snap_up(ROW_HEIGHT + RAIL_HALF + rule("M1.e") - rule("Cnt.c"))
    nand_n = Stack("hv_nmos", (gap_left, nand_bottom), sizes.nand_n, ["A", "EN"], horizontal=True, bare=(1,)).place(canvas)
    n_xn, _, n_vss = nand_n.regions
    if nand_n.activ.y1 > HEIGHT - hv_activ_bottom() + 1e-9:
        raise ValueError(f"NAND nmos ends at y = {nand_n.activ.y1:.3f}, closer than TGO.a to the top of the oxide")

    nwell_left = snap_up(max(NEIGHBOUR_OVERHANG + rule("NW.b1"), nand_n.activ.x1 + rule("NW.d1")))
    p_left = snap_up(nwell_left + rule("NW.c1"))
    nand_p = Stack("hv_pmos", (p_left, nand_bottom), sizes.nand_p, ["A", "EN"], horizontal=True).place(canvas)
    p_xn_low, p_vddh, p_xn_high = nand_p.regions
    if nand_p.activ.y1 + rule("NW.c1") > nwell_top + 1e-9:
        raise ValueError(f"NAND pmos ends at y = {nand_p.activ.y1:.3f}, closer than NW.c1 to the top of the VDDH NWell")

    # A and EN: gates joined across the gap, pins on pads left of the nmos
    pad_x = snap(gap_left - rule("Cnt.e") - half_cut)
    for net, n_gate, p_gate in zip(("A", "EN"), nand_n.gate_boxes, nand_p.gate_boxes):
        canvas.rect("GatPoly", n_gate.x1 - 0.01, max(n_gate.y0, p_gate.y0), p_gate.x0 + 0.01, min(n_gate.y1, p_gate.y1))
        poly_contact(canvas, pad_x, n_gate.cy)
        canvas.pin("Metal1", net, landing_pad(pad_x, n_gate.cy, vertical=False))

    # VSS up to the top rail
    canvas.rect("Metal1", n_vss.x0, n_vss.y0, n_vss.x1, HEIGHT)

    # VDDH track over the pmos, landing on their joined source
    track = snap((math.floor(p_vddh.cx / SITE_WIDTH) + 0.5) * SITE_WIDTH)
    upper_landing, _ = landing(canvas, track, p_vddh.cy, vertical=False)
    source_bar(canvas, p_vddh, upper_landing)

    # output inverter in the lower row, two fingers each: ntap1, then the pmos VDDH | X_N | X | X_N | VDDH from the bottom
    tap_height = 2 * rule("Cnt.c") + rule("Cnt.a")
    tap_length = max(sizes.out_p_finger, snap_up(rule("Act.d") / tap_height))
    tap_left = snap_up(max(p_left, nwell_left + rule("NW.e1")))
    tap_bottom = snap_up(max(nwell_bottom + rule("NW.e1"), hv_activ_bottom()))
    ntap = canvas.rect("Activ", tap_left, tap_bottom, tap_left + tap_length, tap_bottom + tap_height)
    tap_cuts = contact_row(canvas, ntap.cy, ntap.x0, ntap.x1, True)
    tap_metal = canvas.rect("Metal1", tap_cuts[0].x0 - rule("M1.c1"), tap_cuts[0].y0, tap_cuts[-1].x1 + rule("M1.c1"), tap_cuts[0].y1)
    out_bottom = snap_up(ntap.y1 + max(rule("Act.b"), rule("pSD.d1") + rule("pSD.c")))
    out_p = Stack("hv_pmos", (p_left, out_bottom), sizes.out_p_finger, ["X_N", "X_N"], horizontal=True).place(canvas)
    o_vddh_low, o_x, o_vddh_high = out_p.regions
    o_gate_low, o_gate_high = out_p.gate_boxes
    p_right = max(nand_p.activ.x1, out_p.activ.x1)
    nwell_right = snap_up(max(p_right + rule("NW.c1"), ntap.x1 + rule("NW.e1")))
    if o_vddh_high.y1 + m1_space > rail_bottom + 1e-9:
        raise ValueError(f"output pmos ends at y = {out_p.activ.y1:.3f}, too close under the VDD rail")

    # ntap and the lower pmos source to the track, the upper source on a landing of its own
    lower_landing, _ = landing(canvas, track, ntap.cy, vertical=False)
    canvas.rect("Metal1", min(tap_metal.x0, o_vddh_low.x0, lower_landing.x0), tap_metal.y0,
                max(tap_metal.x1, o_vddh_low.x1, lower_landing.x1), o_vddh_low.y1)
    high_landing, _ = landing(canvas, track, o_vddh_high.cy, vertical=False)
    source_bar(canvas, o_vddh_high, high_landing)

    # X_N crosses the VDD rail on a GatPoly column right of the pmos, clear of their gates and the landing
    column_x = snap_up(max(nand_p.activ.x1 + rule("Gat.c") + rule("Gat.b") + pad_half,
                           out_p.activ.x1 + rule("Gat.d") + pad_half,
                           upper_landing.x1 + m1_space + strip))
    column_pad, column_metal = poly_contact(canvas, column_x, n_xn.cy, vertical=False)
    canvas.rect("GatPoly", column_pad.x0, o_gate_low.y0, column_pad.x1, column_pad.y1)

    # output nmos in the right gap, VSS | X_N | X | X_N | VSS from the bottom
    # its two longer gates overlap the pmos gates with its top level with the pmos's, so the pmos guard covers both
    longer = 2 * (gate_length("hv_nmos") - gate_length("hv_pmos"))
    out_left = snap_up(max(nwell_right + rule("NW.d1"), column_pad.x1 + rule("Gat.d")))
    out_n = Stack("hv_nmos", (out_left, snap(out_bottom - longer)), sizes.out_n_finger, ["X_N", "X_N"], horizontal=True).place(canvas)
    n_vss_low, n_x, n_vss_high = out_n.regions
    n_gate_low, n_gate_high = out_n.gate_boxes
    for o_gate, n_gate in ((o_gate_low, n_gate_low), (o_gate_high, n_gate_high)):
        canvas.rect("GatPoly", o_gate.x1 - 0.01, max(o_gate.y0, n_gate.y0), n_gate.x0 + 0.01, min(o_gate.y1, n_gate.y1))
    canvas.rect("Metal1", n_vss_low.x0, 0, n_vss_low.x1, n_vss_low.y1)
    vss_strip = snap(max(out_n.activ.x1, n_vss_high.x1) + m1_space + strip)
    canvas.rect("Metal1", n_vss_high.x0, n_vss_high.y0, vss_strip + strip, n_vss_high.y1)
    canvas.rect("Metal1", vss_strip - strip, 0, vss_strip + strip, n_vss_high.y1)

    # X_N: nmos drain, pmos lower drain and the column pad in one line, a strip up to the upper drain
    canvas.rect("Metal1", n_xn.x0, min(n_xn.y0, p_xn_low.y0), column_metal.x1, max(n_xn.y1, p_xn_low.y1))
    canvas.rect("Metal1", column_x - strip, column_metal.y0, column_x + strip, p_xn_high.y1)
    canvas.rect("Metal1", p_xn_high.x0, p_xn_high.y0, column_x + strip, p_xn_high.y1)

    # X: the middle drains in one bar, which is the pin
    bar_bottom = min(o_x.y0, n_x.y0)
    bar_top = max(o_x.y1, n_x.y1, bar_bottom + rule("V1.a") + 2 * rule("V1.c"))
    canvas.pin("Metal1", "X", Box(o_x.x0, bar_bottom, n_x.x1, bar_top))

    # implants for the hv pmos
    for stack in (nand_p, out_p):
        canvas.rect("pSD", stack.activ.x0 - rule("pSD.i1"), stack.activ.y0 - rule("pSD.c"),
                    stack.activ.x1 + rule("pSD.i1"), stack.activ.y1 + rule("pSD.c"))

    frame = Template(sites_for(canvas, nwell_right, out_n.activ.x1), None, None, (nwell_left, nwell_right), p_right)
    frame.draw(canvas)
    frame.vddh(canvas, track)
    return canvas
