import math
from dataclasses import dataclass

from ..devices import Stack, contact_row, end_region, gate_length, landing, poly_contact, single_gate
from ..geometry import Box, Canvas, check_spacing, snap, snap_up
from ..rules import rule
from ..template import BAND, BAND_OVERHANG, HEIGHT, NEIGHBOUR_OVERHANG, PSD_BANDS, PSD_OVERHANG, ROW_HEIGHT, SITE_WIDTH, TAP_HALF, Template, tgo_bottom
from .zs_lsup_1 import metal_right

# a kit cell on the left may have N+ Activ Act.b/2 from its edge
NEIGHBOUR_ACTIV = 0.105


@dataclass
class Sizes:
    lv_p: float = 1.00
    lv_n: float = 0.50
    iso_p: float = 0.30
    iso_n: float = 0.30
    isoh_p: float = 0.30
    isoh_n: float = 0.30
    clamp: float = 0.30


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

    # lv NOR and A inverter in the lower row, gates A | A_N | ISO shared by both stacks
    # pmos A_N | A | VDD | A_N | XP | ISO | X, nmos A_N | A | VSS | A_N | X | ISO | VSS
    lv_left = snap_up(max(rule("Act.b") / 2, rule("pSD.c") - PSD_OVERHANG))
    n_bottom = snap_up(PSD_BANDS[0][1] + rule("pSD.j"))
    nmos = Stack("lv_nmos", (lv_left, n_bottom), sizes.lv_n, ["A", "A_N", "ISO"]).place(canvas)
    ntap_bottom = ROW_HEIGHT - TAP_HALF
    p_top = snap(min(ntap_bottom - rule("Gat.d") - rule("Gat.c"), PSD_BANDS[1][1] - rule("pSD.i")))
    p_bottom = snap(p_top - sizes.lv_p)
    if p_bottom < BAND[0] + rule("NW.c") - 1e-9:
        raise ValueError(f"lv pmos of {sizes.lv_p} um does not fit between the band edge and the VDD tap")
    pmos = Stack("lv_pmos", (lv_left, p_bottom), sizes.lv_p, ["A", "A_N", "ISO"]).place(canvas)
    n_an, n_vss_left, n_x, n_vss_right = nmos.regions
    p_an, p_vdd, _, p_x = pmos.regions
    for n_gate, p_gate in zip(nmos.gate_boxes, pmos.gate_boxes):
        canvas.rect("GatPoly", n_gate.x0, n_gate.y1 - 0.01, n_gate.x1, p_gate.y0 + 0.01)
    gate_a, gate_an, gate_iso = pmos.gate_boxes

    # VDD ntap under the rail, clear of the ISO line that rises to the upper row
    ntap_right = snap(gate_iso.x0 - rule("Gat.d"))
    canvas.rect("Activ", 0, ntap_bottom, ntap_right, ROW_HEIGHT + TAP_HALF)
    contact_row(canvas, ROW_HEIGHT, 0, ntap_right, True)

    # supplies of the lv stacks
    canvas.rect("Metal1", p_vdd.x0, p_vdd.y0, p_vdd.x1, ROW_HEIGHT)
    for region in (n_vss_left, n_vss_right):
        canvas.rect("Metal1", region.x0, 0, region.x1, region.y1)

    # channel between the stacks: A pin left of its gate, A_N pad left of its gate, X line
    channel_y = snap((n_x.y1 + p_x.y0) / 2)
    x_line = (snap(n_x.y1 + m1_space), snap(n_x.y1 + m1_space + 2 * landing_half))
    a_x = snap(gate_a.x1 - pad_half)
    an_x = snap(n_x.x0 - m1_space - landing_half)
    if an_x - pad_half < gate_a.x1 + rule("Gat.b") - 1e-9:
        raise ValueError("A_N pad too close to the A gate")
    if a_x - landing_half < m1_space / 2 - 1e-9:
        raise ValueError("A pin too close to the left edge")
    poly_contact(canvas, a_x, channel_y)
    canvas.pin("Metal1", "A", Box(a_x - landing_half, channel_y - pin_height / 2, a_x + landing_half, channel_y + pin_height / 2))
    poly_contact(canvas, an_x, channel_y)
    canvas.rect("Metal1", an_x - landing_half, channel_y - pin_height / 2, an_x + landing_half, channel_y + pin_height / 2)

    # A_N: both drains and the pad joined on Metal2, because the channel has no room for it on Metal1
    n_via_y, p_via_y = n_an.cy, p_an.cy
    for region in (n_an, p_an):
        canvas.rect("Metal1", region.cx - landing_half, region.cy - pin_height / 2, region.cx + landing_half, region.cy + pin_height / 2)
    landing(canvas, n_an.cx, n_via_y)
    landing(canvas, p_an.cx, p_via_y)
    landing(canvas, an_x, channel_y)
    canvas.rect("Metal2", n_an.cx - m2_half, n_via_y - m2_half, an_x + m2_half, n_via_y + m2_half)
    canvas.rect("Metal2", an_x - m2_half, n_via_y - m2_half, an_x + m2_half, p_via_y + m2_half)
    canvas.rect("Metal2", p_an.cx - m2_half, p_via_y - m2_half, an_x + m2_half, p_via_y + m2_half)

    # upper row: the ISO_N gate line through MP0, MN0, MP4 and MN4
    tap_length = snap_up(2 * rule("Cnt.c") + rule("Cnt.a"))
    tap_height = snap_up(rule("Act.d") / tap_length)
    tap_space = max(rule("Act.b"), rule("pSD.d1") + rule("pSD.c"))
    nwell_top = round(HEIGHT - snap_up(TAP_HALF + rule("NW.f")), 3)
    line_y = snap(nwell_top - rule("NW.e1") - tap_height - tap_space - gate_length("hv_pmos") - end)
    stack_bottom = snap(line_y - end)

    # MP0 in the VDD band, far enough in for the oxide and for its own NWell above the band
    oxide_left = tgo_bottom()
    # NWell that rises above the band keeps NW.d from a kit neighbour's nmos and NW.b from a mirrored copy's
    band_rise_left = snap_up(max(rule("NW.d") - NEIGHBOUR_ACTIV, rule("NW.b") / 2))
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
    notch = (snap_up(max(pmos.activ.x1 + rule("TGO.b"), gate_iso.x1 + rule("TGO.d"))),
             snap_up(ntap_bottom + 2 * TAP_HALF + rule("TGO.b")))
    x_mid = (x_line[0] + x_line[1]) / 2
    clamp_bottom = snap(x_mid - sizes.clamp / 2)
    drop = max(0.0, BAND[0] - (clamp_bottom + sizes.clamp))
    clamp_left = snap_up(max(notch[0] + rule("TGO.a"),
                             lower.x1 + math.sqrt(max(0.0, rule("NW.d1") ** 2 - drop ** 2))))
    mn5_activ, mn5_x, mn5_gate, mn5_vss = single_gate(canvas, clamp_left, clamp_bottom, sizes.clamp, gate_length("hv_nmos"))
    canvas.rect("Metal1", mn5_vss.x0, 0, mn5_vss.x1, mn5_vss.y1)

    # X: nmos drain, pmos drain and the clamp on one line, which is the pin
    canvas.rect("Metal1", n_x.x0, n_x.y0, n_x.x1, x_line[1])
    canvas.rect("Metal1", p_x.x0, x_line[0], p_x.x1, p_x.y1)
    canvas.pin("Metal1", "X", Box(n_x.x0, x_line[0], mn5_x.x1, x_line[1]))

    # ISO and ISOH pads below the gate line, Gat.b1 from it
    pad_y = snap(line_y - rule("Gat.b1") - pad_half)
    canvas.rect("GatPoly", gate_iso.x0, gate_iso.y1 - 0.01, gate_iso.x1, pad_y)
    _, iso_metal = poly_contact(canvas, gate_iso.cx, pad_y)
    canvas.rect("GatPoly", mn5_gate.x0, mn5_gate.y1 - 0.01, mn5_gate.x1, pad_y)
    _, isoh_metal = poly_contact(canvas, mn5_gate.cx, pad_y, vertical=False)

    # VDD of MP0 down to the rail
    canvas.rect("Metal1", mp0_vdd.x0, ROW_HEIGHT, mp0_vdd.x1, mp0_vdd.y1)

    # ISO: MP0's drain over the gate line, down past the pad to MN0's drain
    iso_x = snap(max(iso_metal.x1, mp0.gate_boxes[0].x1) + m1_space + strip)
    if iso_x + strip + m1_space > mn0_iso.x0 + 1e-9:
        raise ValueError("ISO strip does not fit between MP0 and MN0")
    canvas.rect("Metal1", mp0_iso.x0, mp0_iso.y0, iso_x + strip, mp0_iso.y1)
    canvas.rect("Metal1", iso_x - strip, iso_metal.y0, iso_x + strip, mp0_iso.y1)
    canvas.rect("Metal1", iso_metal.x0, iso_metal.y0, iso_x + strip, iso_metal.y1)
    canvas.rect("Metal1", iso_x - strip, mn0_iso.y0, mn0_iso.x1, mn0_iso.y1)

    # ISOH: MP4's drain to MN4's and down to the clamp's pad
    canvas.rect("Metal1", mp4_isoh.x0, mp4_isoh.y0, mn4_isoh.x1, mp4_isoh.y1)
    canvas.rect("Metal1", isoh_metal.x0, isoh_metal.y0, mp4_isoh.x0 + rule("M1.a"), isoh_metal.y1)
    canvas.rect("Metal1", mp4_isoh.x0, isoh_metal.y0, mp4_isoh.x0 + rule("M1.a"), mp4_isoh.y1)

    # VSS of MN0 and MN4 up to the rail
    for region in (mn0_vss, mn4_vss):
        canvas.rect("Metal1", region.x0, region.y0, region.x1, HEIGHT)

    # ISO_N pin on the gate line between MN0 and the clamp's pad
    pin_x = snap_up(max(mn0_iso.x1, mn0_vss.x1) + m1_space + landing_half)
    pin_y = snap(line_y + gate_length("hv_pmos") / 2)
    if pin_x + landing_half + m1_space > isoh_metal.x0 + 1e-9 and pin_y - pin_height / 2 < isoh_metal.y1 + m1_space:
        raise ValueError("ISO_N pin too close to the clamp's pad")
    poly_contact(canvas, pin_x, pin_y)
    canvas.pin("Metal1", "ISO_N", Box(pin_x - landing_half, pin_y - pin_height / 2, pin_x + landing_half, pin_y + pin_height / 2))

    # VDDH: MP4's source and the ntap, to the track nearest MP4
    canvas.rect("Metal1", mp4_vddh.x0, mp4_vddh.y0, mp4_vddh.x1, mp4_vddh.y1)
    canvas.rect("Metal1", ntap_cut.x0 - rule("M1.c1"), mp4_vddh.y0, ntap_cut.x1 + rule("M1.c1"), ntap_cut.y1 + rule("M1.c1"))
    track = snap((math.floor(mp4.activ.cx / SITE_WIDTH) + 0.5) * SITE_WIDTH)
    track_landing, _ = landing(canvas, track, ntap.cy, vertical=False)
    canvas.rect("Metal1", min(track_landing.x0, ntap_cut.x0), track_landing.y0, max(track_landing.x1, ntap_cut.x1), track_landing.y1)

    # implants for the pmos
    canvas.rect("pSD", -PSD_OVERHANG, PSD_BANDS[1][0],
                snap_up(max(pmos.activ.x1 + rule("pSD.c"), gate_iso.x1 + rule("pSD.i"))), PSD_BANDS[1][1])
    # MP0's implant joins the kit's band at the edge, which would otherwise leave a pSD.b notch
    canvas.rect("pSD", -PSD_OVERHANG, mp0.activ.y0 - rule("pSD.c"), mp0.activ.x1 + rule("pSD.i1"), PSD_BANDS[2][1])
    for device in (mp0, mp4):
        canvas.rect("pSD", device.activ.x0 - rule("pSD.i1"), device.activ.y0 - rule("pSD.c"),
                    device.activ.x1 + rule("pSD.i1"), device.activ.y1 + rule("pSD.c"))

    sites = math.ceil(max(nwell_right + rule("NW.b1") + NEIGHBOUR_OVERHANG,
                          mn4.activ.x1 + NEIGHBOUR_OVERHANG + rule("NW.d1"),
                          metal_right(canvas) + m1_space / 2) / SITE_WIDTH - 1e-9)
    frame = Template(sites, None, None, (nwell_left, nwell_right), mn4.activ.x1, (well_bottom, nwell_top), tgo_notch=notch)
    frame.draw(canvas)
    frame.vddh(canvas, track)
    return canvas
