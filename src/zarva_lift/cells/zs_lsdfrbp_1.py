import math
from dataclasses import dataclass

from ..devices import Stack, contact_row, end_region, gate_length, landing, landing_pad, poly_contact, shared_region
from ..geometry import Box, Canvas, snap, snap_up
from ..rules import rule
from ..template import (BAND, BAND_OVERHANG, HEIGHT, NEIGHBOUR_OVERHANG, PSD_BANDS, PSD_OVERHANG, RAIL_HALF, ROW_HEIGHT,
                        SITE_WIDTH, TAP_HALF, Template, edge_activ, hv_activ_bottom, nwell_margin, sites_for)


@dataclass
class Sizes:
    chain: float = 0.30
    chain_length: float = 0.50
    cap_w: float = 2.00
    cap_l: float = 1.00
    pulse_p: float = 0.50
    pulse_n: float = 1.00
    data_p: float = 2.00
    reset_p: float = 0.50
    data_n: float = 0.50
    reset_n: float = 0.30
    line_n: float = 0.50
    line_dr: float = 1.00
    pulldown_finger: float = 2.00
    keeper: float = 0.30
    keeper_n: float = 0.30
    out_p: float = 0.56
    out_n: float = 0.40


class Wires:
    """Metal drawn along centre lines, each leg horizontal or vertical."""

    def __init__(self, canvas):
        self.canvas = canvas

    def path(self, layer, width, points):
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.canvas.rect(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def m1(self, *points):
        self.path("Metal1", rule("M1.a"), points)

    def m2(self, *points):
        self.path("Metal2", rule("M2.a"), points)


def join_columns(canvas, lower, upper):
    for low, high in zip(lower, upper):
        canvas.rect("GatPoly", low.x0, low.y1 - 0.01, low.x1, high.y0 + 0.01)


def block(canvas, x, y, width, bottom, mid, notch=(0, 0), trim=0.0):
    """Two horizontal lv pmos gates over one Activ: a source region `bottom` tall, the lower gate, a
    region `mid` tall, the upper gate and an end region. notch (dx, y) narrows the source region by
    dx at its left below y; the contacts of the two upper regions keep trim further from the right end.
    Returns the regions' Metal1 from the bottom, the gates and the Activ's box."""
    length = gate_length("lv_pmos")
    end = end_region()
    lower = snap(y + bottom)
    upper = snap(lower + length + mid)
    top = snap(upper + length + end)
    dx, notch_y = notch
    if dx:
        canvas.rect("Activ", x + dx, y, x + width, notch_y)
        canvas.rect("Activ", x, notch_y, x + width, top)
    else:
        canvas.rect("Activ", x, y, x + width, top)
    gates = [canvas.rect("GatPoly", x - rule("Gat.c"), g, x + width + rule("Gat.c"), g + length) for g in (lower, upper)]
    reach = rule("Cnt.c") + rule("Cnt.a") / 2
    regions = []
    for centre, start, stop in ((y + reach, x + dx, x + width), (lower + length + mid / 2, x, x + width - trim),
                                (top - reach, x, x + width - trim)):
        cuts = contact_row(canvas, centre, start, stop, True)
        regions.append(canvas.rect("Metal1", cuts[0].x0 - rule("M1.c1"), cuts[0].y0, cuts[-1].x1 + rule("M1.c1"), cuts[0].y1))
    return regions, gates, Box(x, y, x + width, top)


def draw(sizes=None, name="zs_lsdfrbp_1"):
    sizes = sizes or Sizes()
    canvas = Canvas(name)
    wires = Wires(canvas)
    m1_space = rule("M1.b")
    m2_space = rule("M2.b")
    half_cut = rule("Cnt.a") / 2
    pad_half = half_cut + rule("Cnt.d")
    gate_clear = rule("Cnt.e") + half_cut
    poly_clear = rule("Gat.d")
    poly_space = rule("Gat.b")
    strip = rule("M1.a") / 2
    cap = rule("M1.c1")
    m2_half = rule("M2.a") / 2
    via_long = rule("V1.a") / 2 + rule("V1.c1")
    via_short = rule("V1.a") / 2 + rule("V1.c")
    end = end_region()
    shared = shared_region()
    lv = gate_length("lv_pmos")
    rail_low = ROW_HEIGHT - RAIL_HALF
    rail_high = ROW_HEIGHT + RAIL_HALF
    tap_space = max(rule("Act.b"), rule("pSD.d1") + rule("pSD.c"))
    # a contact's Metal1 edge lies this far inside the Activ edge next to it
    inset = rule("Cnt.c") - cap
    # a riser beside a stack clears the Metal1 of its contacts by M1.b
    riser_off = m1_space + strip - inset
    landing_m1 = landing_pad(0, 0, vertical=False)

    # lower row, lv: pulse NAND, third chain inverter, first and second chain inverters
    # CLK joins its two columns on a GatPoly bar under the nmos
    bar = (snap_up(TAP_HALF + poly_clear), snap_up(TAP_HALF + poly_clear + rule("Gat.a")))
    n_bottom = snap_up(max(bar[1] + poly_space + rule("Gat.c"), PSD_BANDS[0][1] + rule("pSD.j")))
    p_top = snap(PSD_BANDS[1][1] - rule("pSD.i"))
    # the kit's band is kept at the left edge, so the NAND nmos, which reach above its lower edge,
    # keep NW.d from it and from a neighbour's overhang
    band_right = snap_up(max(NEIGHBOUR_OVERHANG, rule("NW.a") - BAND_OVERHANG))
    nand_x = snap_up(band_right + rule("NW.d"))
    nand_p = Stack("lv_pmos", (nand_x, snap(p_top - sizes.pulse_p)), sizes.pulse_p, ["CLK", "C3"]).place(canvas)
    nand_n = Stack("lv_nmos", (nand_x, n_bottom), sizes.pulse_n, ["CLK", "C3"], bare=(1,)).place(canvas)
    join_columns(canvas, nand_n.gate_boxes, nand_p.gate_boxes)
    inv3_x = snap(nand_p.activ.x1 + rule("Act.b"))
    inv3_p = Stack("lv_pmos", (inv3_x, snap(p_top - sizes.chain)), sizes.chain, ["C2"], gate=sizes.chain_length).place(canvas)
    inv3_n = Stack("lv_nmos", (inv3_x, n_bottom), sizes.chain, ["C2"], gate=sizes.chain_length).place(canvas)
    join_columns(canvas, inv3_n.gate_boxes, inv3_p.gate_boxes)
    inv12_x = snap(inv3_p.activ.x1 + rule("Act.b"))
    inv12_p = Stack("lv_pmos", (inv12_x, snap(p_top - sizes.chain)), sizes.chain, ["C1", "CLK"], gate=sizes.chain_length).place(canvas)
    inv12_n = Stack("lv_nmos", (inv12_x, n_bottom), sizes.chain, ["C1", "CLK"], gate=sizes.chain_length).place(canvas)
    join_columns(canvas, inv12_n.gate_boxes, inv12_p.gate_boxes)

    # MC1 with its gate along y, diagonally NW.d clear of the NWell over the chain pmos
    cap_y = snap_up(PSD_BANDS[0][1] + rule("pSD.j"))
    chain_well = (snap_up(inv12_p.activ.x1 + rule("NW.c")), snap(min(inv3_p.activ.y0, inv12_p.activ.y0) - rule("NW.c")))
    rise = chain_well[1] - (cap_y + sizes.cap_w)
    cap_x = snap_up(max(inv12_p.activ.x1 + rule("Act.b"), chain_well[0] + math.sqrt(max(0.0, rule("NW.d") ** 2 - rise ** 2))))
    mc1 = Stack("lv_nmos", (cap_x, cap_y), sizes.cap_w, ["C1"], gate=sizes.cap_l).place(canvas)
    mc1_left, mc1_right = mc1.regions
    cap_gate = mc1.gate_boxes[0]
    cap_activ = mc1.activ

    # upper row, lv: the wide pmos in two blocks straddling the top edge of the VDD rail, A with MP8
    # and MP9 (VDD | DB | DR | P_N | SET from the bottom), B with MP6 and MP10 (VDD | D | DB | P_N | CLR)
    # their VDD contacts lie under the rail, the pad of each lower gate clears the rail by M1.b
    pad_y = snap_up(rail_high + m1_space + half_cut)
    block_y = snap(ROW_HEIGHT - rule("Cnt.c") - half_cut)
    # A's implant follows the kit's pmos band to the edge, but keeps out of the tap strip there, where a
    # neighbour's ntap1 runs to the edge. Beside a mirrored copy the gap between the two implants in the
    # strip must meet pSD.b and pSD.l, so A's source is notched near the edge and its gate raised.
    tap_strip = (PSD_BANDS[1][1], PSD_BANDS[2][0])
    edge_gap = snap_up(max(rule("pSD.b") / 2, rule("pSD.l") / (2 * (tap_strip[1] - tap_strip[0]))))
    # A's gates end half of Gat.b from the edge, for a mirrored copy beside it
    a_x = snap_up(max(edge_activ(), rule("pSD.i") - PSD_OVERHANG, rule("Gat.b") / 2 + rule("Gat.c")))
    # the contacts of the upper regions end short of the right end, so a riser beside it clears them
    trim = snap_up(max(0.0, riser_off - gate_clear))
    notch = (snap_up(edge_gap + rule("pSD.c") - a_x), snap_up(tap_strip[1] + rule("pSD.c")))
    bottom = snap_up(max(end, tap_strip[1] + rule("pSD.i") - block_y, notch[1] + rule("Act.c") - block_y, pad_y - pad_half - block_y))
    mid = snap_up(max(shared, pad_y + pad_half + poly_space - block_y - bottom - lv))
    (_, a_dr, a_set), (a_db_gate, a_pn_gate), a_activ = block(canvas, a_x, block_y, sizes.data_p, bottom, mid, notch, trim)
    # between the blocks: A's DB pad and riser, then B's D gate far enough for Gat.b
    db_x = snap_up(a_activ.x1 + gate_clear)
    b_x = snap_up(max(db_x + pad_half + poly_space + rule("Gat.c"), db_x + strip + m1_space - inset))
    (_, b_db, b_clr), (b_d_gate, b_pn_gate), b_activ = block(canvas, b_x, block_y, sizes.data_p, bottom, mid, trim=trim)
    d_x = snap_up(b_activ.x1 + gate_clear)

    # MP11 and MP7 beside B, raised over B's D pad: DB | RB | VDD | RB | RST
    reset_x = snap_up(d_x + strip + m1_space - inset)
    reset_y = snap_up(pad_y + pad_half + poly_clear)
    reset_p = Stack("lv_pmos", (reset_x, reset_y), sizes.reset_p, ["RB", "RB"]).place(canvas)
    r_db, r_vdd, r_rst = reset_p.regions

    # upper row nmos, their tops pSD.j under the VSS pSD strip, each stack as wide as its narrowest
    # device with the Activ of the wider ones widened below, Gat.d clear of the next column
    n_top = snap(PSD_BANDS[3][0] - rule("pSD.j"))
    # MN6, MN7, MN13 over MP7 and MP11 and the D column: DB | D | RST | RB | VSS | RB | RST
    u1 = Stack("lv_nmos", (snap(reset_x - shared - lv), snap(n_top - sizes.reset_n)), sizes.reset_n, ["D", "RB", "RB"]).place(canvas)
    canvas.rect("Activ", u1.activ.x0, snap(n_top - sizes.data_n), snap(u1.gate_boxes[2].x0 - poly_clear), u1.activ.y0 + 0.01)
    join_columns(canvas, reset_p.gate_boxes, u1.gate_boxes[1:])
    u1_db, u1_rst_left, u1_vss, u1_rst = u1.regions
    d_column = u1.gate_boxes[0]

    # MN10, MN9, MN11, MN12, MN8 over the blocks: VSS | DB | SET | P_N | VSS | P_N | CLR | DR | VSS | DB | DR
    # the first P_N column comes down to the blocks' upper gate next to A
    pn_x = snap_up(a_activ.x1 + poly_clear + lv / 2)
    u2_x = snap(pn_x - (end + lv + shared + lv / 2))
    u2 = Stack("lv_nmos", (u2_x, snap(n_top - sizes.line_n)), sizes.line_n, ["DB", "P_N", "P_N", "DR", "DB"]).place(canvas)
    u2_wide = canvas.rect("Activ", snap(u2.gate_boxes[3].x1 + poly_clear), snap(n_top - sizes.line_dr), u2.activ.x1, u2.activ.y0 + 0.01)
    u2_vss = [u2.regions[0], u2.regions[2], u2.regions[4]]
    u2_set, u2_clr, u2_dr = u2.regions[1], u2.regions[3], u2.regions[5]
    db1_col, pn1_col, pn2_col, dr_col, db2_col = u2.gate_boxes

    # lv ntap1 under the VDD rail below MP11 and MP7, clear of the blocks' VDD contacts
    lv_tap = canvas.rect("Activ", reset_p.activ.x0, ROW_HEIGHT - TAP_HALF, reset_p.activ.x1, ROW_HEIGHT + TAP_HALF)
    contact_row(canvas, ROW_HEIGHT, lv_tap.x0, lv_tap.x1, True)

    # lv NWell over the lower pmos, stepped up over the chain, over the upper pmos, and the kit's band
    # at the left edge
    lv_right = snap_up(max(reset_p.activ.x1, b_activ.x1, inv12_p.activ.x1) + rule("NW.c"))
    lower_top = snap_up(max(stack.activ.y1 for stack in (nand_p, inv3_p, inv12_p)) + rule("NW.c"))
    canvas.rect("NWell", -BAND_OVERHANG, snap(nand_p.activ.y0 - rule("NW.c")), snap_up(nand_p.activ.x1 + rule("NW.c")), lower_top)
    canvas.rect("NWell", -BAND_OVERHANG, chain_well[1], chain_well[0], lower_top)
    canvas.rect("NWell", -BAND_OVERHANG, snap(min(a_activ.y0, reset_p.activ.y0) - rule("NW.c")), lv_right,
                snap_up(max(a_activ.y1, reset_p.activ.y1) + rule("NW.c")))
    canvas.rect("NWell", -BAND_OVERHANG, BAND[0], band_right, BAND[1])

    # lv pmos implant, one piece each row and one over MP11 and MP7, clear of the ntap1
    canvas.rect("pSD", -PSD_OVERHANG, snap(nand_p.activ.y0 - rule("pSD.i")), snap_up(inv12_p.activ.x1 + rule("pSD.c")), PSD_BANDS[1][1])
    canvas.rect("pSD", snap(a_activ.x0 - rule("pSD.i")), tap_strip[1], snap_up(b_activ.x1 + rule("pSD.i")),
                snap_up(a_activ.y1 + rule("pSD.c")))
    canvas.rect("pSD", edge_gap, snap(a_activ.y0 - rule("pSD.c")), snap_up(b_activ.x1 + rule("pSD.i")), tap_strip[1] + 0.01)
    canvas.rect("pSD", snap(reset_p.activ.x0 - rule("pSD.i")), snap(reset_p.activ.y0 - rule("pSD.i")),
                snap_up(reset_p.activ.x1 + rule("pSD.i")), snap_up(reset_p.activ.y1 + rule("pSD.i")))

    # lower row, hv: the latch nmos left of the VDDH NWell, the latch and output pmos in it, the
    # output nmos right of it, all with gate L below gate L_N, so that the L drains face the pull-downs
    latch_y = snap_up(max(hv_activ_bottom(), nwell_margin() + rule("NW.c1")))
    notch = (snap_up(max(cap_activ.x1 + rule("TGO.b"), cap_gate.x1 + rule("TGO.d"))),
             snap_up(cap_activ.y1 + max(rule("TGO.b"), rule("TGO.d"))))
    ln_x = snap_up(notch[0] + rule("TGO.a"))
    latch_n = Stack("hv_nmos", (ln_x, latch_y), sizes.keeper_n, ["L", "L_N"], horizontal=True).place(canvas)
    nwell_left = snap_up(max(latch_n.activ.x1 + rule("NW.d1"), lv_right + rule("NW.b1")))
    keeper = Stack("hv_pmos", (snap_up(nwell_left + rule("NW.c1")), latch_y), sizes.keeper, ["L", "L_N"], horizontal=True).place(canvas)
    out_p = Stack("hv_pmos", (snap_up(keeper.activ.x1 + max(rule("Act.b"), rule("Gat.b1"))), latch_y), sizes.out_p, ["L", "L_N"],
                  horizontal=True).place(canvas)
    nwell_right = snap_up(out_p.activ.x1 + rule("NW.c1"))
    out_n = Stack("hv_nmos", (snap_up(nwell_right + rule("NW.d1")), latch_y), sizes.out_n, ["L", "L_N"], horizontal=True).place(canvas)
    ln_ln, ln_vss, ln_l = latch_n.regions
    k_ln, k_vddh, k_l = keeper.regions
    op_qn, op_vddh, op_q = out_p.regions
    on_qn, on_vss, on_q = out_n.regions

    # gate lines through all four, Gat.a wide between the stacks and kept to the edges where the
    # two lines face each other, away from the drain strips
    lines = []
    for index in range(2):
        gates = [latch_n.gate_boxes[index], keeper.gate_boxes[index], out_p.gate_boxes[index], out_n.gate_boxes[index]]
        if index == 0:
            low = min(gate.y1 for gate in gates) - rule("Gat.a")
        else:
            low = max(gate.y0 for gate in gates)
        for left, right in zip(gates, gates[1:]):
            canvas.rect("GatPoly", left.x1 - 0.01, low, right.x0 + 0.01, low + rule("Gat.a"))
        lines.append(snap((max(gate.y0 for gate in gates) + min(gate.y1 for gate in gates)) / 2))
    l_line_y, ln_line_y = lines

    # VDDH ntap1 above the pmos, NW.e1 inside the top of the VDDH NWell
    tap_height = snap_up(2 * rule("Cnt.c") + rule("Cnt.a"))
    tap_y = snap_up(keeper.activ.y1 + tap_space)
    hv_tap = canvas.rect("Activ", keeper.activ.x0, tap_y, out_p.activ.x1, tap_y + tap_height)
    hv_tap_cuts = contact_row(canvas, hv_tap.cy, hv_tap.x0, hv_tap.x1, True)
    nwell_top = snap_up(hv_tap.y1 + rule("NW.e1"))
    canvas.rect("pSD", snap(keeper.activ.x0 - rule("pSD.i1")), snap(latch_y - rule("pSD.c")),
                snap_up(out_p.activ.x1 + rule("pSD.i1")), snap_up(keeper.activ.y1 + rule("pSD.c")))

    # upper row, hv: the pull-downs, two fingers each: VSS | RST | L | RST | VSS | CLR | L | CLR | VSS | SET | L_N | SET | VSS,
    # NW.d1 above the VDDH NWell
    pd_y = snap_up(nwell_top + rule("NW.d1"))
    pd_x = snap_up(max(lv_right + rule("NW.d1"), max(u1.activ.x1, reset_p.activ.x1) + rule("TGO.b") + rule("TGO.a")))
    pd = Stack("hv_nmos", (pd_x, pd_y), sizes.pulldown_finger, ["RST", "RST", "CLR", "CLR", "SET", "SET"], bare=(1, 2, 3, 5)).place(canvas)
    rst1, rst2, clr1, clr2, set1, set2 = pd.gate_boxes
    # the L and L_N drains are contacted only at their lower ends, where the wiring to the latch
    # starts; the rest of each drain is bare diffusion, which carries the small pull-down current.
    # The L link crosses the VSS region between the L drains below its contacts.
    drain_reach = 2 * (rule("Cnt.c") + rule("Cnt.a")) + rule("Cnt.b")
    drains = []
    for left, right in ((rst1, rst2), (clr1, clr2), (set1, set2)):
        cuts = contact_row(canvas, snap((left.x1 + right.x0) / 2), pd.activ.y0, pd.activ.y0 + drain_reach, False)
        drains.append(canvas.rect("Metal1", cuts[0].x0, cuts[0].y0 - cap, cuts[0].x1, cuts[-1].y1 + cap))
    pd_l1, pd_l2, pd_ln = drains
    link_y = snap(pd_l1.y0 + strip)
    cuts = contact_row(canvas, snap((rst2.x1 + clr1.x0) / 2), snap(link_y + strip + m1_space + cap - rule("Cnt.c")), pd.activ.y1, False)
    pd_vss = [pd.regions[0], canvas.rect("Metal1", cuts[0].x0, cuts[0].y0 - cap, cuts[0].x1, cuts[-1].y1 + cap), pd.regions[4], pd.regions[6]]

    # lower row wiring
    # supplies
    for region in (nand_p.regions[0], nand_p.regions[2], inv3_p.regions[1], inv12_p.regions[1]):
        canvas.rect("Metal1", region.x0, region.y0, region.x1, rail_low + 0.01)
    for region in (nand_n.regions[2], inv3_n.regions[1], inv12_n.regions[1], mc1_left, mc1_right):
        canvas.rect("Metal1", region.x0, -0.01, region.x1, region.y1)

    # channel heights: the C3 and C2 pads low, the P_N crossing above them, C1 on MC1's gate
    c3_y = snap_up(max(nand_n.activ.y1 + gate_clear, nand_n.regions[2].y1 + m1_space + strip))
    pn_low_y = snap_up(c3_y + strip + m1_space + strip)
    c1_y = snap_up(max(inv12_n.activ.y1 + gate_clear, inv12_n.regions[1].y1 + m1_space + strip))
    mc1_y = snap_up(max(cap_activ.y1 + gate_clear, mc1_left.y1 + m1_space + strip))

    # outputs down to their pads
    for p_stack, n_stack, index in ((inv3_p, inv3_n, 0), (inv12_p, inv12_n, 0), (inv12_p, inv12_n, 2)):
        top, bottom = p_stack.regions[index], n_stack.regions[index]
        canvas.rect("Metal1", top.cx - strip, bottom.y0, top.cx + strip, top.y1)
    c3_col = nand_p.gate_boxes[1]
    poly_contact(canvas, c3_col.cx, c3_y, vertical=False)
    wires.m1((c3_col.cx, c3_y), (inv3_p.regions[0].cx, c3_y))
    c2_col = inv3_p.gate_boxes[0]
    poly_contact(canvas, c2_col.cx, c3_y, vertical=False)
    wires.m1((c2_col.cx, c3_y), (inv12_p.regions[0].cx, c3_y))
    c1_col = inv12_p.gate_boxes[0]
    poly_contact(canvas, c1_col.cx, c1_y, vertical=False)
    c1_out = inv12_p.regions[2]
    wires.m1((c1_col.cx, c1_y), (c1_out.cx, c1_y))
    mc1_x = snap(cap_gate.x0 + rule("Cnt.d") + half_cut)
    canvas.rect("GatPoly", cap_gate.x0, cap_gate.y1 - 0.01, cap_gate.x1, mc1_y + pad_half)
    poly_contact(canvas, mc1_x, mc1_y, vertical=False)
    wires.m1((c1_out.cx, mc1_y), (mc1_x, mc1_y))

    # P_N: the pmos middle drain to the nmos end drain, over the C3 pad
    pn_top, pn_bottom = nand_p.regions[1], nand_n.regions[0]
    wires.m1((pn_top.cx, pn_top.y0 + strip), (pn_top.cx, pn_low_y), (pn_bottom.cx, pn_low_y), (pn_bottom.cx, pn_bottom.y1 - strip))

    # CLK: both columns down to the bar, the pin on a pad at the left end of the bar
    clk_x = snap(nand_x - poly_clear - pad_half)
    clk_pin = landing_pad(clk_x, 0, vertical=True)
    clk_pin = Box(clk_pin.x0, snap_up(RAIL_HALF + m1_space), clk_pin.x1, snap_up(RAIL_HALF + m1_space) + clk_pin.height)
    clk_y = snap_up(clk_pin.y0 + half_cut)
    clk_pad, _ = poly_contact(canvas, clk_x, clk_y, vertical=False)
    canvas.rect("GatPoly", clk_pad.x0, bar[0], inv12_n.gate_boxes[1].x1, bar[1])
    canvas.rect("GatPoly", clk_pad.x0, bar[0], clk_pad.x1, clk_pad.y1)
    for column in (nand_n.gate_boxes[0], inv12_n.gate_boxes[1]):
        canvas.rect("GatPoly", column.x0, bar[0], column.x1, column.y0 + 0.01)
    canvas.pin("Metal1", "CLK", clk_pin)

    # the latch nmos VSS to MC1's right strip
    canvas.rect("Metal1", mc1_right.x0, ln_vss.y0, ln_vss.x1, ln_vss.y1)

    # latch wiring, lower row
    # L and L_N strips from the latch nmos to the keeper; the L riser and L_N drop between them
    l_x = snap_up(latch_n.activ.x1 - inset + m1_space + via_short)
    ln_drop_x = snap(keeper.activ.x0 + inset - m1_space - strip)
    canvas.rect("Metal1", ln_l.x0, min(ln_l.y0, k_l.y0), k_l.x1, max(ln_l.y1, k_l.y1))
    canvas.rect("Metal1", ln_ln.x0, min(ln_ln.y0, k_ln.y0), k_ln.x1, max(ln_ln.y1, k_ln.y1))
    poly_contact(canvas, l_x, l_line_y, vertical=False)
    poly_contact(canvas, ln_drop_x, ln_line_y, vertical=False)
    wires.m1((l_x, ln_l.cy), (l_x, l_line_y))
    wires.m1((ln_drop_x, ln_ln.cy), (ln_drop_x, ln_line_y))

    # VDDH: the pmos middle strips joined, a Metal2 stub up to the ntap1 strip, which runs to the track
    canvas.rect("Metal1", k_vddh.x0, k_vddh.y0, op_vddh.x1, k_vddh.y1)
    vddh_x = snap((k_vddh.x1 + op_vddh.x0) / 2)
    landing(canvas, vddh_x, k_vddh.cy, vertical=False)
    tap_metal = canvas.rect("Metal1", hv_tap_cuts[0].x0 - cap, hv_tap_cuts[0].y0, hv_tap_cuts[-1].x1 + cap, hv_tap_cuts[0].y1)
    landing(canvas, vddh_x, tap_metal.cy, vertical=False)
    wires.m2((vddh_x, k_vddh.cy), (vddh_x, tap_metal.cy))

    # Q and Q_N from the output pmos to the output nmos, VSS of the output nmos at its right
    canvas.rect("Metal1", op_q.x0, min(op_q.y0, on_q.y0), on_q.x1, max(op_q.y1, on_q.y1))
    canvas.rect("Metal1", op_qn.x0, min(op_qn.y0, on_qn.y0), on_qn.x1, max(op_qn.y1, on_qn.y1))
    out_vss_x = snap(out_n.activ.x1 - inset + m1_space + strip)
    canvas.rect("Metal1", on_vss.x0, on_vss.y0, out_vss_x + strip, on_vss.y1)
    canvas.rect("Metal1", out_vss_x - strip, -0.01, out_vss_x + strip, on_vss.y1)

    # upper row wiring, lv
    # A's DB pad and B's DB strip to it; the blocks' upper gates joined between them
    canvas.rect("GatPoly", a_db_gate.x1 - 0.01, a_db_gate.y0, snap(db_x + pad_half), a_db_gate.y1)
    db_pad, db_pad_metal = poly_contact(canvas, db_x, pad_y, vertical=False)
    canvas.rect("GatPoly", db_pad.x0, a_db_gate.y0, db_pad.x1, db_pad.y0 + 0.01)
    canvas.rect("Metal1", db_x - strip, db_pad_metal.y0, b_db.x0 + 0.01, b_db.y1)
    canvas.rect("GatPoly", a_pn_gate.x1 - 0.01, a_pn_gate.y0, b_pn_gate.x0 + 0.01, a_pn_gate.y1)

    # B's D pad
    canvas.rect("GatPoly", b_d_gate.x1 - 0.01, b_d_gate.y0, snap(d_x + pad_half), b_d_gate.y1)
    d_pad, d_pad_metal = poly_contact(canvas, d_x, pad_y, vertical=False)
    canvas.rect("GatPoly", d_pad.x0, b_d_gate.y0, d_pad.x1, d_pad.y0 + 0.01)

    # channel tracks over the blocks: DB, then the P_N bar, then DR under MN8's widened Activ
    db_line_y = snap_up(max(a_activ.y1 + gate_clear, a_set.y1 + m1_space + strip))
    pn_line_y = snap_up(db_line_y + strip + m1_space + via_short)
    dr_line_y = snap_up(pn_line_y + via_short + m1_space + strip)

    # P_N: the first column down to the upper gate, a bar to the second, the hop from the NAND on Metal2
    canvas.rect("GatPoly", pn1_col.x0, a_pn_gate.y1 - 0.01, pn1_col.x1, pn1_col.y0 + 0.01)
    canvas.rect("GatPoly", pn1_col.x0, pn_line_y - pad_half, pn2_col.x1, pn_line_y + pad_half)
    canvas.rect("GatPoly", pn2_col.x0, pn_line_y, pn2_col.x1, pn2_col.y0 + 0.01)
    hop_x = snap((pn1_col.cx + pn2_col.cx) / 2)
    contact_box = Box(hop_x - half_cut, pn_line_y - half_cut, hop_x + half_cut, pn_line_y + half_cut)
    canvas.rect("Cont", contact_box)
    wide = snap_up(rule("M1.d") / (2 * via_short))
    canvas.rect("Metal1", hop_x - wide / 2, pn_line_y - via_short, hop_x + wide / 2, pn_line_y + via_short)
    landing(canvas, hop_x, pn_line_y, vertical=False)
    nand_hop_y = snap(pn_top.cy)
    landing(canvas, pn_top.cx, nand_hop_y)
    wires.m2((pn_top.cx, nand_hop_y), (hop_x, nand_hop_y), (hop_x, pn_line_y))

    # DB: riser to the DB line, which joins both DB columns, then up past the D column's pad and
    # across to the drains of MN6 and MP7, low enough to leave room for RST above it
    d_col_y = snap_up(max(reset_p.activ.y1 + gate_clear, b_pn_gate.y1 + poly_space + pad_half))
    db_high_y = snap_up(d_col_y + half_cut + cap + m1_space + strip)
    db_link_x = snap_up(u2_dr.x1 + m1_space + strip)
    wires.m1((db_x, pad_y), (db_x, db_line_y))
    wires.m1((db1_col.cx, db_line_y), (db_link_x, db_line_y), (db_link_x, db_high_y), (r_db.cx, db_high_y),
             (r_db.cx, r_db.y1 - strip))
    wires.m1((u1_db.cx, db_high_y), (u1_db.cx, u1_db.y0 + strip))
    for column in (db1_col, db2_col):
        canvas.rect("GatPoly", column.x0, db_line_y - pad_half, column.x1, column.y0 + 0.01)
        poly_contact(canvas, column.cx, db_line_y, vertical=False)

    # DR: MN8's drain down to the DR line, MN12's pad shifted off MN8's widened Activ, A's middle
    # strip up to the line on Metal2
    dr_pad_x = snap(min(dr_col.cx, u2_wide.x0 - rule("Cnt.e") - half_cut))
    canvas.rect("GatPoly", dr_col.x0, dr_line_y - pad_half, dr_col.x1, dr_col.y0 + 0.01)
    poly_contact(canvas, dr_pad_x, dr_line_y, vertical=False)
    dr_west = snap(a_activ.x0 + via_long + (a_activ.x1 - a_activ.x0) / 4)
    wires.m1((dr_west, dr_line_y), (u2_dr.cx, dr_line_y), (u2_dr.cx, u2_dr.y0 + strip))
    landing(canvas, dr_west, a_dr.cy, vertical=False)
    landing(canvas, dr_west, dr_line_y, vertical=False)
    wires.m2((dr_west, a_dr.cy), (dr_west, dr_line_y))

    # D: riser from B's D pad to the D column's pad, which keeps clear of MP7's Activ and drain
    d_col_x = snap(min(d_column.cx, r_db.x0 - m1_space - strip))
    canvas.rect("GatPoly", d_col_x - pad_half, d_col_y - pad_half, d_column.x1, d_col_y + pad_half)
    canvas.rect("GatPoly", d_column.x0, d_col_y, d_column.x1, d_column.y0 + 0.01)
    poly_contact(canvas, d_col_x, d_col_y)
    wires.m1((d_x, pad_y), (d_x, d_col_y), (d_col_x, d_col_y))
    d_pin = Box(snap(b_clr.x1 + m1_space), d_pad_metal.y1, snap(b_clr.x1 + m1_space + 2 * via_short),
                snap(d_pad_metal.y1 + landing_pad(0, 0).height))
    canvas.pin("Metal1", "D", d_pin)

    # RESET_B: the two RB columns joined by a bar, the pin on a pad over MP7's source
    rb_y = snap(db_line_y)
    rb_cols = reset_p.gate_boxes
    canvas.rect("GatPoly", rb_cols[0].x0, rb_y - pad_half, rb_cols[1].x1, rb_y + pad_half)
    for column in rb_cols:
        canvas.rect("GatPoly", column.x0, column.y1 - 0.01, column.x1, rb_y)
    poly_contact(canvas, r_vdd.cx, rb_y)
    canvas.pin("Metal1", "RESET_B", landing_pad(r_vdd.cx, rb_y))

    # supplies of the upper lv devices
    canvas.rect("Metal1", r_vdd.x0, rail_high - 0.01, r_vdd.x1, r_vdd.y1)
    for region in u2_vss + [u1_vss]:
        canvas.rect("Metal1", region.x0, region.y0, region.x1, HEIGHT + 0.01)

    # pull-downs: the RST pair joined by a bar under the Activ, the CLR and SET pairs by bars over it
    bar_y = snap(pd.activ.y0 - gate_clear)
    top_bar_y = snap_up(pd.activ.y1 + gate_clear)
    canvas.rect("GatPoly", rst1.x0, bar_y - pad_half, rst2.x1, rst1.y0 + 0.01)
    for first, second in ((clr1, clr2), (set1, set2)):
        canvas.rect("GatPoly", first.x0, first.y1 - 0.01, second.x1, top_bar_y + pad_half)
    for region in pd_vss:
        canvas.rect("Metal1", region.x0, region.y0, region.x1, HEIGHT + 0.01)

    # RST: MP11's drain to MN13's, and across to a pad left of the pull-downs; MN6's source joins
    # it under the VSS contacts
    rst_pad_x = snap(pd.activ.x0 - gate_clear)
    canvas.rect("GatPoly", snap(rst_pad_x - pad_half), bar_y - pad_half, rst1.x1, bar_y + pad_half)
    poly_contact(canvas, rst_pad_x, bar_y, vertical=False)
    wires.m1((r_rst.cx, u1_rst.y1 - strip), (r_rst.cx, bar_y), (rst_pad_x, bar_y))
    rst_link_y = snap(u1_vss.y0 - m1_space - strip)
    wires.m1((u1_rst_left.cx, u1_rst_left.y0 + strip), (u1_rst_left.cx, rst_link_y), (r_rst.cx, rst_link_y))

    # CLR and SET: Metal2 from the nmos drains down to the blocks' top strips, and on over the top
    # of the cell to a landing on their bars; SET runs above CLR
    nmos_via_y = snap(u2.activ.y0 + via_long)
    set_low_x = snap(min(u2_set.cx, db_x - strip - m1_space - via_long))
    set_jog_y = snap_up(db_line_y + via_long + m2_space)
    for region in (u2_set, u2_clr):
        canvas.rect("Metal1", landing_pad(region.cx, snap(region.y1 + cap - landing_pad(0, 0).height / 2)))
        landing(canvas, region.cx, nmos_via_y)
    landing(canvas, set_low_x, a_set.cy, vertical=False)
    landing(canvas, u2_clr.cx, b_clr.cy, vertical=False)
    set_top_y = snap_up(nmos_via_y + via_long + m2_space + m2_half)
    for column in (clr2, set1):
        poly_contact(canvas, column.cx, top_bar_y, vertical=False)
    # the CLR via stays at the height of CLR's Metal2, so that SET passes above it
    canvas.rect("Metal1", snap(clr2.cx - via_long), snap(nmos_via_y - via_short), snap(clr2.cx + via_long), top_bar_y + pad_half)
    landing(canvas, clr2.cx, nmos_via_y, vertical=False)
    canvas.rect("Metal1", landing_pad(set1.cx, top_bar_y, vertical=False))
    landing(canvas, set1.cx, top_bar_y, vertical=False)
    wires.m2((u2_clr.cx, b_clr.cy), (u2_clr.cx, nmos_via_y), (clr2.cx, nmos_via_y))
    wires.m2((set_low_x, a_set.cy), (set_low_x, set_jog_y), (u2_set.cx, set_jog_y), (u2_set.cx, set_top_y),
             (set1.cx, set_top_y), (set1.cx, top_bar_y))

    # the two L drains of the pull-downs joined across the fingers between them, then L and L_N hop
    # straight down to the latch on Metal2
    wires.m1((pd_l1.cx, link_y), (pd_l2.cx, link_y))
    hop_y = snap_up(pd.activ.y0 + rule("Cnt.c") + via_long)
    poly_contact(canvas, pd_ln.cx, ln_line_y, vertical=False)
    canvas.rect("Metal1", landing_pad(pd_ln.cx, snap(min(ln_line_y + half_cut, op_q.y0 - m1_space) - landing_m1.height / 2),
                                      vertical=False))
    for region, target_y in ((pd_l1, ln_l.cy), (pd_ln, ln_line_y)):
        landing(canvas, region.cx, hop_y)
        landing(canvas, region.cx, target_y, vertical=False)
        wires.m2((region.cx, hop_y), (region.cx, target_y))

    # Q and Q_N pins on the output nmos drains
    canvas.pin("Metal1", "Q", landing_pad(on_q.cx, snap(min(on_q.cy, tap_metal.y0 - m1_space - landing_m1.height / 2)),
                                          vertical=False))
    canvas.pin("Metal1", "Q_N", landing_pad(on_qn.cx, on_qn.cy, vertical=False))

    hv_right = max(pd.activ.x1, out_n.activ.x1)
    lv_activ_right = max(u1.activ.x1, reset_p.activ.x1)
    lv_gate_right = max(box.x1 for box in u1.gate_boxes + reset_p.gate_boxes)
    frame = Template(sites_for(canvas, nwell_right, hv_right), lv_activ_right, lv_gate_right, (nwell_left, nwell_right),
                     hv_right, (nwell_margin(), nwell_top), tgo_notch=notch, lv_drawn=True)
    frame.draw(canvas)
    track = snap((frame.sites - 1.5) * SITE_WIDTH)
    canvas.rect("Metal1", tap_metal.x1 - 0.01, tap_metal.y0, track + via_long, tap_metal.y1)
    landing(canvas, track, tap_metal.cy, vertical=False)
    frame.vddh(canvas, track)
    return canvas
