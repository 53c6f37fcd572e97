import math
from dataclasses import dataclass

from ..devices import Stack, contact_row, poly_contact, via1
from ..geometry import Box, Canvas, snap, snap_up
from ..rules import rule
from ..template import BAND, BAND_OVERHANG, HEIGHT, RAIL_HALF, ROW_HEIGHT, SITE_WIDTH, TAP_HALF, Template, hv_activ_bottom


@dataclass
class Sizes:
    lv_nmos: float = 0.30
    lv_pmos: float = 1.00
    pulldown: float = 2.40
    keeper: float = 0.30
    out_nmos: float = 0.80
    out_pmos: float = 1.20


def gate_contact(canvas, x, gate, above):
    """Contact at one end of a horizontal gate, with its Via1 set off beyond that end so
    the landing keeps M1.b from the diffusion row on the other side of the gate."""
    size = rule("Cnt.a")
    if above:
        y = snap(gate.y1 - rule("Cnt.d") - size / 2)
    else:
        y = snap(gate.y0 + rule("Cnt.d") + size / 2)
    pad, metal = poly_contact(canvas, x, y)
    shift = rule("V1.a") / 2 + rule("V1.c1") + 0.2
    via_y = snap(metal.y0 + shift) if above else snap(metal.y1 - shift)
    lower, _ = via1(canvas, x, via_y)
    canvas.rect("Metal1", lower.x0, min(lower.y0, metal.y0), lower.x1, max(lower.y1, metal.y1))
    return pad


def draw(sizes=None, name="zs_lsup_1"):
    sizes = sizes or Sizes()
    canvas = Canvas(name)
    m1_space = rule("M1.b")
    rail_clear = RAIL_HALF + m1_space
    via_half = rule("V1.a") / 2 + rule("V1.c1")

    # lv input inverter, gates vertical as in the kit's rows
    lv_left = 0.20
    lv_nmos_bottom = 0.50
    line_width = rule("Gat.a") + 0.05
    if lv_nmos_bottom < TAP_HALF + 2 * rule("Gat.d") + line_width:
        raise ValueError("the lv nmos leaves no room for the A line under it")
    lv_pmos_bottom = snap_up(BAND[0] + rule("NW.c"))
    nmos = Stack("lv_nmos", (lv_left, lv_nmos_bottom), sizes.lv_nmos, ["A"]).place(canvas)
    pmos = Stack("lv_pmos", (lv_left, lv_pmos_bottom), sizes.lv_pmos, ["A"]).place(canvas)
    lv_gate = nmos.gate_boxes[0]
    lv_right = nmos.activ.x1
    canvas.rect("GatPoly", lv_gate.x0, lv_gate.y1, lv_gate.x1, pmos.gate_boxes[0].y0)

    # hv pull-downs, gates vertical: NB | A | VSS | A_N | NA from the left
    pulldown_left = snap_up(max(lv_right + rule("NW.c") + rule("NW.d1"), lv_right + rule("TGO.b") + rule("TGO.a")))
    an_pad_top = snap_up(rail_clear + 2 * via_half)
    pulldown_bottom = snap_up(max(an_pad_top - via_half + rule("Cnt.a") / 2 + rule("Cnt.e"), hv_activ_bottom()))
    pulldown = Stack("hv_nmos", (pulldown_left, pulldown_bottom), sizes.pulldown, ["A", "A_N"]).place(canvas)
    if pulldown.activ.y1 + rule("Cnt.c") > ROW_HEIGHT - rail_clear:
        raise ValueError("pull-downs do not fit below the VDD rail")
    nb_column, vss_column, na_column = pulldown.regions
    gate_a, gate_an = pulldown.gate_boxes
    pulldown_right = pulldown.activ.x1

    # columns of the VDDH NWell
    hv_nwell_left = snap_up(max(pulldown_right, pulldown_left + sizes.out_nmos) + rule("NW.d1"))
    hv_left = snap_up(hv_nwell_left + rule("NW.c1"))
    hv_right = snap_up(hv_left + max(sizes.keeper, sizes.out_pmos, 2 * rule("Cnt.c") + rule("Cnt.a")))
    hv_nwell_right = snap_up(hv_right + rule("NW.c1"))
    sites = math.ceil((hv_nwell_right + rule("NW.b1") + BAND_OVERHANG) / SITE_WIDTH - 1e-9)
    frame = Template(sites, lv_right, lv_gate.x1, (hv_nwell_left, hv_nwell_right), hv_right)
    frame.draw(canvas)
    track = frame.vddh_track
    nb_x = snap((pulldown_right + hv_left) / 2)

    # hv ntap, then keepers NB | NA | VDDH | NB | NA from the bottom
    ntap_bottom = snap_up(frame.hv_nwell_bottom + rule("NW.e1"))
    tap_height = 2 * rule("Cnt.c") + rule("Cnt.a")
    ntap = canvas.rect("Activ", hv_left, ntap_bottom, hv_right, ntap_bottom + tap_height)
    tap_contacts = contact_row(canvas, ntap.cy, ntap.x0, ntap.x1, True)
    tap_metal = canvas.rect("Metal1", tap_contacts[0].x0 - rule("M1.c1"), tap_contacts[0].y0, tap_contacts[-1].x1 + rule("M1.c1"), tap_contacts[0].y1)
    keeper_bottom = snap_up(ntap.y1 + rule("pSD.d1") + max(rule("pSD.c"), rule("pSD.i1") - rule("Cnt.f") - rule("Cnt.a") - rule("Cnt.c")))
    keeper = Stack("hv_pmos", (hv_left, keeper_bottom), sizes.keeper, ["NA", "NB"], horizontal=True).place(canvas)
    k_nb_row, k_vddh_row, k_na_row = keeper.regions
    gate_k2, gate_k1 = keeper.gate_boxes
    if k_na_row.y1 > ROW_HEIGHT - rail_clear:
        raise ValueError("keepers do not fit below the VDD rail")

    # output inverter: X | NB | VSS and X | NB | VDDH from the bottom, one gate for both
    out_n = Stack("hv_nmos", (pulldown_left, 0), sizes.out_nmos, ["NB"], horizontal=True)
    out_p = Stack("hv_pmos", (hv_left, 0), sizes.out_pmos, ["NB"], horizontal=True)
    out_bottom = snap(min(frame.hv_nwell_top - rule("NW.c1") - out_p.length(), frame.hv_activ_top - out_n.length()))
    out_n.origin = (pulldown_left, out_bottom)
    out_p.origin = (hv_left, out_bottom)
    out_n.place(canvas)
    out_p.place(canvas)
    n_gate, p_gate = out_n.gate_boxes[0], out_p.gate_boxes[0]
    canvas.rect("GatPoly", n_gate.x1 - 0.01, n_gate.y0, p_gate.x0 + 0.01, n_gate.y1)
    n_x, n_vss = out_n.regions
    p_x, p_vddh = out_p.regions

    # supplies
    vss_source, an_drain = nmos.regions
    vdd_source, pmos_drain = pmos.regions
    canvas.rect("Metal1", vss_source.x0, 0, vss_source.x1, vss_source.y1)
    canvas.rect("Metal1", vdd_source.x0, vdd_source.y0, vdd_source.x1, ROW_HEIGHT)
    canvas.rect("Metal1", vss_column.x0, 0, vss_column.x1, vss_column.y1)
    canvas.rect("Metal1", n_vss.x0, n_vss.y0, n_vss.x1, HEIGHT)
    for row in (tap_metal, k_vddh_row, p_vddh):
        lower, _ = via1(canvas, track, row.cy)
        canvas.rect("Metal1", min(row.x0, lower.x0), row.y0, max(row.x1, lower.x1), row.y1)

    # A: pad left of the lv gate, poly under the lv nmos to the A pull-down
    pad_y = snap((nmos.activ.y1 + pmos.activ.y0) / 2)
    pad_x = snap(lv_gate.x0 - rule("Cnt.a") / 2 - rule("Cnt.d") + 0.01)
    pad, a_metal = poly_contact(canvas, pad_x, pad_y)
    canvas.rect("GatPoly", pad.x0, pad.y0, lv_gate.x1, pad.y1)
    canvas.pin("Metal1", "A", Box(min(0.15, a_metal.x0), a_metal.y0, a_metal.x1, a_metal.y1))
    line_top = snap(min(nmos.activ.y0, pulldown.activ.y0) - rule("Gat.d"))
    line_bottom = snap(line_top - line_width)
    canvas.rect("GatPoly", lv_gate.x0, line_bottom, gate_a.x1, line_top)
    canvas.rect("GatPoly", gate_a.x0, line_bottom, gate_a.x1, gate_a.y0 + 0.01)

    # A_N: lv drains, over Metal2 to a pad under the inner pull-down gate
    canvas.rect("Metal1", an_drain.x0, an_drain.y0, an_drain.x1, pmos_drain.y1)
    an_y = snap(pulldown.activ.y0 - rule("Cnt.e") - rule("Cnt.a") / 2)
    an_pad, an_metal = poly_contact(canvas, gate_an.cx, an_y)
    canvas.rect("GatPoly", gate_an.x0, an_pad.y1 - 0.01, gate_an.x1, gate_an.y0 + 0.01)
    landing, an_right = via1(canvas, gate_an.cx, an_y)
    canvas.rect("Metal1", landing.x0, landing.y0, landing.x1, snap_up(landing.y0 + rule("M1.d") / landing.width + 0.005))
    an_via_y = snap(max(an_y, an_drain.y0 + via_half))
    _, an_left = via1(canvas, an_drain.cx, an_via_y)
    canvas.rect("Metal2", an_left.x0, min(an_left.y0, an_right.y0), an_right.x1, max(an_left.y1, an_right.y1))

    # NB: Metal2 spine in the gap between the pull-downs and the VDDH NWell
    nb_low = snap(k_nb_row.cy)
    canvas.rect("Metal1", nb_column.x0, nb_low - via_half, nb_column.x1, nb_low + via_half)
    via1(canvas, nb_column.cx, nb_low)
    canvas.rect("Metal2", nb_column.cx - via_half, nb_low - via_half, nb_x + via_half, nb_low + via_half)
    canvas.rect("Metal1", nb_x - via_half, k_nb_row.y0, k_nb_row.x1, k_nb_row.y1)
    via1(canvas, nb_x, nb_low)
    k1_pad = gate_contact(canvas, nb_x, gate_k1, above=False)
    canvas.rect("GatPoly", k1_pad.x1 - 0.01, gate_k1.y0, gate_k1.x0 + 0.01, gate_k1.y1)
    out_pad = gate_contact(canvas, nb_x, n_gate, above=True)
    canvas.rect("Metal2", nb_x - via_half, nb_low - via_half, nb_x + via_half, snap(out_pad.y1 + 0.25))

    # NA: pull-down drain to the keeper drain and round to the K2 gate
    na_y0, na_y1 = k_na_row.y0, k_na_row.y1
    canvas.rect("Metal1", na_column.x0, na_column.y0, na_column.x1, na_y1)
    canvas.rect("Metal1", na_column.x0, na_y0, k_na_row.x1, na_y1)
    k2_x = snap(max(keeper.activ.x1, track + via_half) + m1_space + 0.13)
    k2_pad, k2_metal = poly_contact(canvas, k2_x, gate_k2.cy)
    canvas.rect("GatPoly", gate_k2.x1 - 0.01, gate_k2.y0, k2_pad.x0 + 0.01, gate_k2.y1)
    canvas.rect("Metal1", k_na_row.x1 - 0.01, na_y0, k2_metal.x1, na_y1)
    canvas.rect("Metal1", k2_metal.x0, k2_metal.y0, k2_metal.x1, na_y1)

    # X across both output devices
    canvas.pin("Metal1", "X", Box(n_x.x0, n_x.y0, p_x.x1, n_x.y1))

    # implants for the hv pmos
    for device in (keeper, out_p):
        activ = device.activ
        canvas.rect("pSD", activ.x0 - rule("pSD.i1"), activ.y0 - rule("pSD.c"), activ.x1 + rule("pSD.i1"), activ.y1 + rule("pSD.c"))

    frame.vddh(canvas)
    return canvas
