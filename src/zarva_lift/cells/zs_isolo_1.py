import math
from dataclasses import dataclass

from ..devices import Stack, contact_row, end_region, gate_length, landing, landing_pad, poly_contact, single_gate
from ..geometry import Box, Canvas, check_spacing, snap, snap_up
from ..rules import rule
from ..template import (BAND, BAND_OVERHANG, HEIGHT, PSD_BANDS, PSD_OVERHANG, RAIL_HALF, ROW_HEIGHT, SITE_WIDTH,
                        TAP_HALF, Template, edge_activ, hv_activ_bottom, nwell_margin, sites_for, tgo_bottom)


@dataclass
class Sizes:
    lv_p: float = 1.00
    lv_n: float = 0.50
    iso_p: float = 0.30
    iso_n: float = 0.30
    isoh_p: float = 0.30
    isoh_n: float = 0.30
    clamp: float = 0.30
    # hv nmos capacitors on ISO: one to VDD, inverted while ISO is low, one to VSS, inverted while ISO is high
    cap_vdd_w: float = 0.80
    cap_vdd_l: float = 1.70
    cap_vss_w: float = 2.00
    cap_vss_l: float = 1.00


def draw(sizes=None, name="zs_isolo_1"):
    sizes = sizes or Sizes()
    canvas = Canvas(name)
    m1_space = rule("M1.b")
    strip = rule("M1.a") / 2
    half_cut = rule("Cnt.a") / 2
    pad_half = half_cut + rule("Cnt.d")
    landing_half = rule("V1.a") / 2 + rule("V1.c")
    pin_height = snap_up(rule("M1.d") / (2 * landing_half))
    m2_half = rule("M2.a") / 2
    end = end_region()

    # lv NOR and A inverter in the lower row, gates A | ISO | A_N shared by both stacks
    # pmos A_N | A | VDD | ISO | XP | A_N | X, nmos A_N | A | VSS | ISO | X | A_N | VSS
    # MP3 sits next to VDD, because XP between MP2 and an MP3 turned off would float above VDD on MP2's charge
    lv_left = edge_activ()
    n_bottom = snap_up(PSD_BANDS[0][1] + rule("pSD.j"))
    nmos = Stack("lv_nmos", (lv_left, n_bottom), sizes.lv_n, ["A", "ISO", "A_N"]).place(canvas)
    ntap_bottom = ROW_HEIGHT - TAP_HALF
    p_top = snap(min(ntap_bottom - rule("Gat.d") - rule("Gat.c"), PSD_BANDS[1][1] - rule("pSD.i")))
    p_bottom = snap(p_top - sizes.lv_p)
    if p_bottom < BAND[0] + rule("NW.c") - 1e-9:
        raise ValueError(f"lv pmos of {sizes.lv_p} um does not fit between the band edge and the VDD tap")
    pmos = Stack("lv_pmos", (lv_left, p_bottom), sizes.lv_p, ["A", "ISO", "A_N"]).place(canvas)
    n_an, n_vss_left, n_x, n_vss_right = nmos.regions
    p_an, p_vdd, _, p_x = pmos.regions
    for n_gate, p_gate in zip(nmos.gate_boxes, pmos.gate_boxes):
        canvas.rect("GatPoly", n_gate.x0, n_gate.y1 - 0.01, n_gate.x1, p_gate.y0 + 0.01)
    gate_a, gate_iso, gate_an = pmos.gate_boxes

    # VDD ntap under the rail, clear of the ISO column that rises to the upper row
    ntap_right = snap(gate_iso.x0 - rule("Gat.d"))
    canvas.rect("Activ", 0, ntap_bottom, ntap_right, ROW_HEIGHT + TAP_HALF)
    contact_row(canvas, ROW_HEIGHT, 0, ntap_right, True)

    # supplies of the lv stacks
    canvas.rect("Metal1", p_vdd.x0, p_vdd.y0, p_vdd.x1, ROW_HEIGHT)
    for region in (n_vss_left, n_vss_right):
        canvas.rect("Metal1", region.x0, 0, region.x1, region.y1)

    # channel between the stacks: X line low, A pin left of its gate, A_N pad on its gate above the X line
    channel_y = snap((n_x.y1 + p_x.y0) / 2)
    x_line = (snap(n_x.y1 + m1_space), snap(n_x.y1 + m1_space + 2 * landing_half))
    a_x = snap(gate_a.x1 - pad_half)
    an_x = snap(gate_an.cx)
    an_y = snap_up(x_line[1] + m1_space + pin_height / 2)
    if a_x - landing_half < m1_space / 2 - 1e-9:
        raise ValueError("A pin too close to the left edge")
    if an_y + pad_half + rule("Gat.d") > pmos.activ.y0 + 1e-9:
        raise ValueError("A_N pad too close to the lv pmos")
    poly_contact(canvas, a_x, channel_y)
    canvas.pin("Metal1", "A", landing_pad(a_x, channel_y))
    poly_contact(canvas, an_x, an_y)
    an_pad = canvas.rect("Metal1", landing_pad(an_x, an_y))
    check_spacing([an_pad], [p_x], m1_space, "A_N pad and the X drain of the pmos")

    # A_N: both drains and the pad joined on Metal2, because the channel has no room for it on Metal1
    n_via_y, p_via_y = n_an.cy, p_an.cy
    for region in (n_an, p_an):
        canvas.rect("Metal1", landing_pad(region.cx, region.cy))
    landing(canvas, n_an.cx, n_via_y)
    landing(canvas, p_an.cx, p_via_y)
    landing(canvas, an_x, an_y)
    canvas.rect("Metal2", n_an.cx - m2_half, n_via_y - m2_half, an_x + m2_half, n_via_y + m2_half)
    canvas.rect("Metal2", an_x - m2_half, n_via_y - m2_half, an_x + m2_half, p_via_y + m2_half)
    canvas.rect("Metal2", p_an.cx - m2_half, p_via_y - m2_half, an_x + m2_half, p_via_y + m2_half)

    # upper row: the ISO_N gate line through MP0, MN0, MP4 and MN4
    tap_length = snap_up(2 * rule("Cnt.c") + rule("Cnt.a"))
    tap_height = snap_up(rule("Act.d") / tap_length)
    tap_space = max(rule("Act.b"), rule("pSD.d1") + rule("pSD.c"))
    nwell_top = round(HEIGHT - nwell_margin(), 3)
    line_y = snap(nwell_top - rule("NW.e1") - tap_height - tap_space - gate_length("hv_pmos") - end)
    stack_bottom = snap(line_y - end)

    # MP0 in the VDD band, far enough in for the oxide and for its own NWell above the band
    oxide_left = tgo_bottom()
    # NWell that rises above the band keeps NW.d from a kit neighbour's nmos, which may lie Act.b/2 from
    # the edge, and NW.b from a mirrored copy's
    band_rise_left = snap_up(max(rule("NW.d") - rule("Act.b") / 2, rule("NW.b") / 2))
    mp0 = Stack("hv_pmos", (snap_up(max(oxide_left + rule("TGO.c"), band_rise_left + rule("NW.c1"))), stack_bottom),
                sizes.iso_p, ["ISO_N"], horizontal=True).place(canvas)
    mp0_vdd, mp0_iso = mp0.regions
    if mp0.activ.y0 - rule("TGO.a") < ntap_bottom + 2 * TAP_HALF + rule("TGO.b") - 1e-9:
        raise ValueError("MP0's oxide comes within TGO.b of the VDD tap")

    # VDD NWell: the kit's band, the lower lv pmos and MP0 with NW.c1 round it
    band_right = snap_up(mp0.activ.x1 + rule("NW.c1"))
    band = canvas.rect("NWell", -BAND_OVERHANG, BAND[0], band_right, BAND[1])
    lower = canvas.rect("NWell", -BAND_OVERHANG, BAND[0], snap_up(pmos.activ.x1 + rule("NW.c")), snap_up(pmos.activ.y1 + rule("NW.c")))
    rise = canvas.rect("NWell", band_rise_left, BAND[0], band_right, snap_up(mp0.activ.y1 + rule("NW.c1")))
    vdd_wells = [band, lower, rise]

    # MN0 in the left gap
    mn0 = Stack("hv_nmos", (snap_up(band_right + rule("NW.d1")), stack_bottom), sizes.iso_n, ["ISO_N"], horizontal=True).place(canvas)
    mn0_iso, mn0_vss = mn0.regions

    # VDDH NWell NW.b1 from every part of the VDD NWell, diagonally from the lower part
    well_bottom = snap(stack_bottom - rule("NW.c1"))
    rise_over = max(0.0, well_bottom - lower.y1)
    nwell_left = snap_up(max(band_right + rule("NW.b1"), mn0.activ.x1 + rule("NW.d1"),
                             lower.x1 + math.sqrt(max(0.0, rule("NW.b1") ** 2 - rise_over ** 2))))
    mp4 = Stack("hv_pmos", (snap_up(nwell_left + rule("NW.c1")), stack_bottom), sizes.isoh_p, ["ISO_N"], horizontal=True).place(canvas)
    mp4_isoh, mp4_vddh = mp4.regions
    ntap = canvas.rect("Activ", mp4.activ.x0, snap(mp4.activ.y1 + tap_space), mp4.activ.x0 + tap_length,
                       snap(mp4.activ.y1 + tap_space) + tap_height)
    ntap_cut = contact_row(canvas, ntap.cy, ntap.x0, ntap.x1, True)[0]
    nwell_right = snap_up(max(mp4.activ.x1, ntap.x1) + rule("NW.c1"))
    if ntap.y1 + rule("NW.e1") > nwell_top + 1e-9:
        raise ValueError("VDDH ntap does not fit under the top of the VDDH NWell")
    vddh_well = Box(nwell_left, well_bottom, nwell_right, nwell_top)
    check_spacing([vddh_well], vdd_wells, rule("NW.b1"), "VDDH NWell and VDD NWell")

    # MN4 in the right gap
    mn4 = Stack("hv_nmos", (snap_up(nwell_right + rule("NW.d1")), stack_bottom), sizes.isoh_n, ["ISO_N"], horizontal=True).place(canvas)
    mn4_isoh, mn4_vss = mn4.regions

    # the gate line, pmos gates at L 0.40 and nmos gates at L 0.45 aligned at the bottom
    first, last = mp0.gate_boxes[0], mn4.gate_boxes[0]
    canvas.rect("GatPoly", first.x1 - 0.01, line_y, last.x0 + 0.01, line_y + gate_length("hv_pmos"))

    # MN5 clamp in the lower row right of the lv stacks, on the X line
    last_gate = max(box.x1 for box in pmos.gate_boxes)
    notch = (snap_up(max(pmos.activ.x1 + rule("TGO.b"), last_gate + rule("TGO.d"))),
             snap_up(ntap_bottom + 2 * TAP_HALF + rule("TGO.b")))
    x_mid = (x_line[0] + x_line[1]) / 2
    clamp_bottom = snap(x_mid - sizes.clamp / 2)
    drop = max(0.0, BAND[0] - (clamp_bottom + sizes.clamp))
    clamp_left = snap_up(max(notch[0] + rule("TGO.a"),
                             lower.x1 + math.sqrt(max(0.0, rule("NW.d1") ** 2 - drop ** 2))))
    mn5_activ, mn5_x, mn5_gate, mn5_vss = single_gate(canvas, clamp_left, clamp_bottom, sizes.clamp, gate_length("hv_nmos"))
    canvas.rect("Metal1", mn5_vss.x0, 0, mn5_vss.x1, mn5_vss.y1)

    # X: nmos drain, pmos drain and the clamp on one line, which is the pin
    # the pmos drain comes down right of the stack, clear of the A_N pad
    canvas.rect("Metal1", n_x.x0, n_x.y0, n_x.x1, x_line[1])
    x_drop = snap(max(p_x.x1, an_pad.x1) + m1_space + strip)
    canvas.rect("Metal1", p_x.x0, p_x.y0, x_drop + strip, p_x.y0 + rule("M1.a"))
    canvas.rect("Metal1", x_drop - strip, x_line[0], x_drop + strip, p_x.y0 + rule("M1.a"))
    if x_drop + strip + m1_space > mn5_x.x0 + 1e-9:
        raise ValueError("X drop of the pmos runs into the clamp")
    canvas.pin("Metal1", "X", Box(n_x.x0, x_line[0], mn5_x.x1, x_line[1]))

    # ISO and ISOH pads below the gate line, Gat.b1 from it
    pad_y = snap(line_y - rule("Gat.b1") - pad_half)
    # the ISO column jogs right over the end of the A_N column, to keep its pad clear of MP0
    jog = (snap_up(gate_an.y1 + rule("Gat.b")), snap_up(gate_an.y1 + rule("Gat.b") + rule("Gat.a")))
    iso_x = snap(gate_an.cx)
    canvas.rect("GatPoly", gate_iso.x0, gate_iso.y1 - 0.01, gate_iso.x1, jog[1])
    canvas.rect("GatPoly", gate_iso.x0, jog[0], gate_an.x1, jog[1])
    canvas.rect("GatPoly", gate_an.x0, jog[0], gate_an.x1, pad_y)
    _, iso_metal = poly_contact(canvas, iso_x, pad_y)
    canvas.rect("GatPoly", mn5_gate.x0, mn5_gate.y1 - 0.01, mn5_gate.x1, pad_y)
    _, isoh_metal = poly_contact(canvas, mn5_gate.cx, pad_y, vertical=False)

    # VDD of MP0 down to the rail
    canvas.rect("Metal1", mp0_vdd.x0, ROW_HEIGHT, mp0_vdd.x1, mp0_vdd.y1)

    # ISO: MP0's drain over the gate line, down past the pad to MN0's drain
    strip_x = snap(max(iso_metal.x1, mp0.gate_boxes[0].x1) + m1_space + strip)
    if strip_x + strip + m1_space > mn0_iso.x0 + 1e-9:
        raise ValueError("ISO strip does not fit between MP0 and MN0")
    canvas.rect("Metal1", mp0_iso.x0, mp0_iso.y0, strip_x + strip, mp0_iso.y1)
    canvas.rect("Metal1", strip_x - strip, iso_metal.y0, strip_x + strip, mp0_iso.y1)
    canvas.rect("Metal1", iso_metal.x0, iso_metal.y0, strip_x + strip, iso_metal.y1)
    canvas.rect("Metal1", strip_x - strip, mn0_iso.y0, mn0_iso.x1, mn0_iso.y1)

    # ISOH: MP4's drain to MN4's and down to the clamp's pad
    canvas.rect("Metal1", mp4_isoh.x0, mp4_isoh.y0, mn4_isoh.x1, mp4_isoh.y1)
    canvas.rect("Metal1", isoh_metal.x0, isoh_metal.y0, mp4_isoh.x0 + rule("M1.a"), isoh_metal.y1)
    canvas.rect("Metal1", mp4_isoh.x0, isoh_metal.y0, mp4_isoh.x0 + rule("M1.a"), mp4_isoh.y1)

    # capacitors on ISO right of the clamp, fed by a GatPoly column from an ISO pad above the VDD rail
    # without them each 3 V edge of ISO_N, coupled through MP0 and MN0, moves ISO 0.2 V past a rail
    cap_x = snap_up(max(mn5_gate.x1 + rule("Gat.b1"), mn5_activ.x1 + rule("Gat.d")) + pad_half)
    # the feed runs beside the VDD rail for more than 1 um, so it keeps M1.e from it
    cap_pad_y = snap_up(ROW_HEIGHT + RAIL_HALF + rule("M1.e") + half_cut + rule("M1.c1"))
    if cap_pad_y + half_cut + rule("M1.c1") + m1_space > isoh_metal.y0 + 1e-9:
        raise ValueError("ISO pad of the capacitors too close to the ISOH line")
    _, feed = poly_contact(canvas, cap_x, cap_pad_y)
    canvas.rect("Metal1", strip_x - strip, feed.y0, strip_x + strip, iso_metal.y0)
    canvas.rect("Metal1", strip_x - strip, feed.y0, feed.x1, feed.y1)

    capacitor = Stack("hv_nmos", (snap(cap_x + pad_half + rule("Gat.c")), hv_activ_bottom()), sizes.cap_vss_w, ["ISO"],
                      horizontal=True, gate=sizes.cap_vss_l).place(canvas)
    vss_low, vss_high = capacitor.regions
    vss_gate, vss_activ = capacitor.gate_boxes[0], capacitor.activ
    vdd_bottom = snap_up(vss_activ.y1 + rule("Gat.d") + rule("Gat.c"))
    vdd_left = snap_up(cap_x + pad_half + rule("Gat.d"))
    vdd_activ, vdd_iso_left, vdd_gate, vdd_iso_right = single_gate(canvas, vdd_left, vdd_bottom, sizes.cap_vdd_w, sizes.cap_vdd_l)
    if vdd_activ.y1 + rule("NW.d1") > well_bottom + 1e-9:
        raise ValueError("capacitor to VDD too close to the VDDH NWell")
    if max(vdd_iso_left.y1, vdd_iso_right.y1) + m1_space > ROW_HEIGHT - RAIL_HALF + 1e-9:
        raise ValueError("capacitor to VDD too close to the VDD rail")

    # ISO column down to the capacitor to VSS, with a pad for the drains of the capacitor to VDD
    canvas.rect("GatPoly", cap_x - pad_half, vss_gate.y0, cap_x + pad_half, cap_pad_y)
    canvas.rect("GatPoly", cap_x, vss_gate.y0, vss_gate.x0 + 0.01, vss_gate.y1)
    _, side = poly_contact(canvas, cap_x, snap(vdd_iso_left.y0 + rule("Cnt.a") / 2), vertical=False)
    canvas.rect("Metal1", side.x0, vdd_iso_left.y0, vdd_iso_right.x1, vdd_iso_left.y0 + rule("M1.a"))

    # gate of the capacitor to VDD up to a contact under the rail, drains of the capacitor to VSS down to VSS
    canvas.rect("GatPoly", vdd_gate.x0, vdd_gate.y1 - 0.01, vdd_gate.x1, ROW_HEIGHT + pad_half)
    poly_contact(canvas, vdd_gate.cx, ROW_HEIGHT, vertical=False)
    vss_strip = snap(max(vss_activ.x1, vss_high.x1) + m1_space + strip)
    canvas.rect("Metal1", vss_low.x0, 0, vss_low.x1, vss_low.y1)
    canvas.rect("Metal1", vss_high.x0, vss_high.y0, vss_strip + strip, vss_high.y1)
    canvas.rect("Metal1", vss_strip - strip, 0, vss_strip + strip, vss_high.y1)

    # VSS of MN0 and MN4 up to the rail
    for region in (mn0_vss, mn4_vss):
        canvas.rect("Metal1", region.x0, region.y0, region.x1, HEIGHT)

    # ISO_N pin on the gate line between MN0 and the clamp's pad
    pin_x = snap_up(max(mn0_iso.x1, mn0_vss.x1) + m1_space + landing_half)
    pin_y = snap(line_y + gate_length("hv_pmos") / 2)
    if pin_x + landing_half + m1_space > isoh_metal.x0 + 1e-9 and pin_y - pin_height / 2 < isoh_metal.y1 + m1_space:
        raise ValueError("ISO_N pin too close to the clamp's pad")
    poly_contact(canvas, pin_x, pin_y)
    canvas.pin("Metal1", "ISO_N", landing_pad(pin_x, pin_y))

    # VDDH: MP4's source and the ntap, to the track nearest MP4
    canvas.rect("Metal1", mp4_vddh.x0, mp4_vddh.y0, mp4_vddh.x1, mp4_vddh.y1)
    canvas.rect("Metal1", ntap_cut.x0 - rule("M1.c1"), mp4_vddh.y0, ntap_cut.x1 + rule("M1.c1"), ntap_cut.y1 + rule("M1.c1"))
    track = snap((math.floor(mp4.activ.cx / SITE_WIDTH) + 0.5) * SITE_WIDTH)
    track_landing, _ = landing(canvas, track, ntap.cy, vertical=False)
    canvas.rect("Metal1", min(track_landing.x0, ntap_cut.x0), track_landing.y0, max(track_landing.x1, ntap_cut.x1), track_landing.y1)

    # implants for the pmos
    canvas.rect("pSD", -PSD_OVERHANG, PSD_BANDS[1][0],
                snap_up(max(pmos.activ.x1 + rule("pSD.c"), last_gate + rule("pSD.i"))), PSD_BANDS[1][1])
    # MP0's implant joins the kit's band at the edge, which would otherwise leave a pSD.b notch
    canvas.rect("pSD", -PSD_OVERHANG, mp0.activ.y0 - rule("pSD.c"), mp0.activ.x1 + rule("pSD.i1"), PSD_BANDS[2][1])
    for device in (mp0, mp4):
        canvas.rect("pSD", device.activ.x0 - rule("pSD.i1"), device.activ.y0 - rule("pSD.c"),
                    device.activ.x1 + rule("pSD.i1"), device.activ.y1 + rule("pSD.c"))

    frame = Template(sites_for(canvas, nwell_right, max(mn4.activ.x1, vss_activ.x1, vdd_activ.x1)), None, None, (nwell_left, nwell_right), mn4.activ.x1, (well_bottom, nwell_top), tgo_notch=notch)
    frame.draw(canvas)
    frame.vddh(canvas, track)
    return canvas
