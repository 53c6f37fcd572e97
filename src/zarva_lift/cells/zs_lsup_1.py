import math
from dataclasses import dataclass

from ..devices import Stack, contact_row, gate_length, poly_contact, via1
from ..geometry import Box, Canvas, snap, snap_up
from ..rules import rule
from ..template import HEIGHT, ROW_HEIGHT, RAIL_HALF, SITE_WIDTH, TAP_HALF, Template


@dataclass
class Sizes:
    lv_nmos: float = 0.74
    lv_pmos: float = 1.12
    pulldown: float = 1.50
    keeper: float = 0.30
    out_nmos: float = 1.00
    out_pmos: float = 1.00


def gate_contact(canvas, x, gate):
    """Contact at the bottom of a horizontal gate with a Via1 just below it, so the
    landing keeps M1.b from the row above the gate."""
    size = rule("Cnt.a")
    y = snap(gate.y0 + rule("Cnt.d") + size / 2)
    pad, metal = poly_contact(canvas, x, y)
    lower, _ = via1(canvas, x, snap(metal.y1 - rule("V1.a") / 2 - rule("V1.c1") - 0.2))
    canvas.rect("Metal1", lower.x0, lower.y0, lower.x1, metal.y1)
    return pad


def draw(sizes=None, name="zs_lsup_1"):
    sizes = sizes or Sizes()
    canvas = Canvas(name)
    m1_space = rule("M1.b")

    # lv input inverter, gates vertical as in the kit's rows
    lv_left = 0.20
    lv_nmos_bottom = 0.50
    lv_pmos_bottom = snap_up(1.75 + rule("NW.c"))
    nmos = Stack("lv_nmos", (lv_left, lv_nmos_bottom), sizes.lv_nmos, ["A"]).place(canvas)
    pmos = Stack("lv_pmos", (lv_left, lv_pmos_bottom), sizes.lv_pmos, ["A"]).place(canvas)
    lv_gate = nmos.gate_boxes[0]
    lv_right = nmos.activ.x1
    canvas.rect("GatPoly", lv_gate.x0, nmos.gate_boxes[0].y1, lv_gate.x1, pmos.gate_boxes[0].y0)

    # hv columns
    pulldown_left = snap_up(max(lv_right + rule("NW.c") + rule("NW.d1"), lv_right + rule("TGO.b") + rule("TGO.a")))
    pulldown_right = pulldown_left + sizes.pulldown
    hv_nwell_left = snap_up(max(pulldown_right, pulldown_left + sizes.out_nmos) + rule("NW.d1"))
    hv_left = hv_nwell_left + rule("NW.c1")
    hv_right = hv_left + max(sizes.keeper, sizes.out_pmos, 2 * rule("Cnt.c") + rule("Cnt.a"))
    hv_nwell_right = snap_up(hv_right + rule("NW.c1"))
    sites = math.ceil((hv_nwell_right + rule("NW.b1") + 0.24) / SITE_WIDTH - 1e-9)
    frame = Template(sites, lv_right, lv_gate.x1, (hv_nwell_left, hv_nwell_right), hv_right)
    frame.draw(canvas)
    width = frame.width
    track = frame.vddh_track
    rail_clear = RAIL_HALF + m1_space

    # pull-downs: NB | A | VSS | A_N | NA from the bottom
    bottom = frame.hv_activ_bottom
    pulldown = Stack("hv_nmos", (pulldown_left, bottom), sizes.pulldown, ["A", "A_N"], horizontal=True).place(canvas)
    nb_row, vss_row, na_row = pulldown.regions
    gate_a, gate_an = pulldown.gate_boxes

    # hv ntap and keepers: NB | NA | VDDH | NB | NA from the bottom of the VDDH NWell
    ntap_bottom = snap_up(frame.hv_nwell_bottom + rule("NW.e1"))
    tap_height = 2 * rule("Cnt.c") + rule("Cnt.a")
    ntap = canvas.rect("Activ", hv_left, ntap_bottom, hv_right, ntap_bottom + tap_height)
    tap_contacts = contact_row(canvas, None, ntap.cy, ntap.x0, ntap.x1, True)
    tap_contact = Box(tap_contacts[0].x0 - rule("M1.c1"), tap_contacts[0].y0, tap_contacts[-1].x1 + rule("M1.c1"), tap_contacts[0].y1)
    canvas.rect("Metal1", tap_contact)
    keeper_bottom = snap_up(ntap.y1 + rule("pSD.d1") + max(rule("pSD.c"), rule("pSD.i1") - rule("Cnt.f") - rule("Cnt.a") - rule("Cnt.c")))
    keeper = Stack("hv_pmos", (hv_left, keeper_bottom), sizes.keeper, ["NA", "NB"], horizontal=True).place(canvas)
    k_nb_row, k_vddh_row, k_na_row = keeper.regions
    gate_k2, gate_k1 = keeper.gate_boxes
    if keeper.activ.y1 > ROW_HEIGHT - rail_clear + 0.07:
        raise ValueError("keepers do not fit below the VDD rail")

    # VDDH: ntap and keeper sources to the track
    for row in (tap_contact, k_vddh_row):
        lower, _ = via1(canvas, track, row.cy)
        canvas.rect("Metal1", min(row.x0, lower.x0), row.y0, max(row.x1, lower.x1), row.y1)

    # lv wiring
    vss_source, an_drain = nmos.regions
    vdd_source, pmos_drain = pmos.regions
    canvas.rect("Metal1", vss_source.x0, 0, vss_source.x1, vss_source.y1)
    canvas.rect("Metal1", vdd_source.x0, vdd_source.y0, vdd_source.x1, ROW_HEIGHT)
    canvas.rect("Metal1", an_drain.x0, an_drain.y0, an_drain.x1, pmos_drain.y1)

    # input A: poly pad left of the gate, poly on to the A pull-down
    pad_y = snap((nmos.activ.y1 + pmos.activ.y0) / 2 + 0.06)
    pad_x = snap(lv_gate.x0 - rule("Cnt.a") / 2 - rule("Cnt.d") + 0.01)
    pad, a_metal = poly_contact(canvas, pad_x, pad_y)
    canvas.rect("GatPoly", pad.x0, pad.y0, lv_gate.x1, pad.y1)
    a_pin = Box(min(0.15, a_metal.x0), a_metal.y0, a_metal.x1, a_metal.y1)
    canvas.pin("Metal1", "A", a_pin)
    line_top = gate_a.y1
    line_bottom = max(snap(line_top - rule("Gat.a")), nmos.activ.y1 + rule("Gat.d"))
    canvas.rect("GatPoly", lv_gate.x0, line_bottom, gate_a.x0 + 0.01, line_top)

    # A_N: pad on the left of its pull-down gate
    an_x = snap(gate_an.x0 - rule("Cnt.e") - rule("Cnt.a") / 2 - 0.10)
    an_pad, an_metal = poly_contact(canvas, an_x, gate_an.cy)
    canvas.rect("GatPoly", an_pad.x1 - 0.01, gate_an.y0, gate_an.x0 + 0.01, gate_an.y1)
    canvas.rect("Metal1", an_drain.x0, an_metal.y0, an_metal.x1, an_metal.y1)

    # pull-down VSS to the bottom rail over Metal2
    jumper_x = snap(pulldown.activ.cx)
    lower, upper_top = via1(canvas, jumper_x, vss_row.cy)
    canvas.rect("Metal1", vss_row.x0, lower.y0, vss_row.x1, lower.y1)
    lower_rail, upper_rail = via1(canvas, jumper_x, 0)
    canvas.rect("Metal2", upper_rail.x0, upper_rail.y0, upper_rail.x1, upper_top.y1)

    # NB: a Metal2 spine in the gap between the pull-downs and the VDDH NWell
    nb_x = snap((pulldown_right + hv_left) / 2)
    canvas.rect("Metal1", nb_row.x0, nb_row.y0, nb_x + 0.145, nb_row.y1)
    via1(canvas, nb_x, nb_row.cy)
    canvas.rect("Metal1", nb_x - 0.145, k_nb_row.y0, k_nb_row.x1, k_nb_row.y1)
    via1(canvas, nb_x, k_nb_row.cy)
    k1_pad = gate_contact(canvas, nb_x, gate_k1)
    canvas.rect("GatPoly", k1_pad.x1 - 0.01, gate_k1.y0, gate_k1.x0 + 0.01, gate_k1.y1)

    # NA: up beside the pull-downs, over to the keeper drain and round to the K2 gate
    na_x0 = snap(na_row.x1 + m1_space)
    na_y1 = k_na_row.y1
    canvas.rect("Metal1", na_row.x0, na_row.y0, na_x0 + rule("M1.a"), na_row.y1)
    canvas.rect("Metal1", na_x0, na_row.y0, na_x0 + rule("M1.a"), na_y1)
    canvas.rect("Metal1", na_x0, k_na_row.y0, k_na_row.x1, na_y1)
    k2_x = snap(max(keeper.activ.x1, track + rule("V1.a") / 2 + rule("V1.c1")) + m1_space + 0.13)
    k2_pad, k2_metal = poly_contact(canvas, k2_x, gate_k2.cy)
    canvas.rect("GatPoly", gate_k2.x1 - 0.01, gate_k2.y0, k2_pad.x0 + 0.01, gate_k2.y1)
    canvas.rect("Metal1", k_na_row.x1 - 0.01, k_na_row.y0, k2_metal.x1, k_na_row.y1)
    canvas.rect("Metal1", k2_metal.x0, k2_metal.y0, k2_metal.x1, k_na_row.y1)

    # output inverter, gates shared by both devices
    out_middle = snap(frame.hv_activ_top - rule("NW.c1") - 0.005 - gate_length("hv_pmos") - 0.5 * rule("Cnt.a") - 2 * rule("Cnt.f") - rule("Cnt.a") / 2 - 0.32 + 0.32)
    out_middle = snap(min(out_middle, frame.hv_nwell_top - rule("NW.c1") - Stack("hv_pmos", (0, 0), 1, ["NB", "NB"]).length() / 2))
    n_len = Stack("hv_nmos", (0, 0), 1, ["NB", "NB"]).length()
    p_len = Stack("hv_pmos", (0, 0), 1, ["NB", "NB"]).length()
    out_n = Stack("hv_nmos", (pulldown_left, out_middle - n_len / 2), sizes.out_nmos, ["NB", "NB"], horizontal=True).place(canvas)
    out_p = Stack("hv_pmos", (hv_left, out_middle - p_len / 2), sizes.out_pmos, ["NB", "NB"], horizontal=True).place(canvas)
    for n_gate, p_gate in zip(out_n.gate_boxes, out_p.gate_boxes):
        canvas.rect("GatPoly", n_gate.x1 - 0.01, p_gate.y0, p_gate.x0 + 0.01, p_gate.y1)
    out_nb_x = nb_x
    spine = canvas.rect("GatPoly", out_nb_x - rule("Gat.a") / 2, out_p.gate_boxes[0].y0, out_nb_x + rule("Gat.a") / 2, out_p.gate_boxes[1].y1)
    gate_contact(canvas, out_nb_x, out_p.gate_boxes[0])
    canvas.rect("Metal2", out_nb_x - 0.1, nb_row.cy - 0.145, out_nb_x + 0.1, out_p.gate_boxes[0].cy)

    n_vss_low, n_x, n_vss_high = out_n.regions
    p_vddh_low, p_x, p_vddh_high = out_p.regions
    strap = snap(pulldown_left - m1_space - rule("M1.a") - 0.03)
    canvas.rect("Metal1", strap, n_vss_low.y0, n_vss_low.x1, n_vss_low.y1)
    canvas.rect("Metal1", strap, n_vss_high.y0, n_vss_high.x1, HEIGHT)
    canvas.rect("Metal1", strap, n_vss_low.y0, strap + rule("M1.a") + 0.02, HEIGHT)
    for row in (p_vddh_low, p_vddh_high):
        lower, _ = via1(canvas, track, row.cy)
        canvas.rect("Metal1", min(row.x0, lower.x0), row.y0, max(row.x1, lower.x1), row.y1)
    x_pin = Box(n_x.x0, n_x.y0, p_x.x1, n_x.y1)
    canvas.pin("Metal1", "X", x_pin)

    # implants for the hv pmos
    for device in (keeper, out_p):
        activ = device.activ
        canvas.rect("pSD", activ.x0 - rule("pSD.i1"), activ.y0 - rule("pSD.c"), activ.x1 + rule("pSD.i1"), activ.y1 + rule("pSD.c"))

    # supply labels
    for net, y in (("VSS", 0), ("VDD", ROW_HEIGHT), ("VSS", HEIGHT)):
        canvas.pin("Metal1", net, Box(0, y - RAIL_HALF, width, y + RAIL_HALF))
    frame.vddh(canvas)
    return canvas
