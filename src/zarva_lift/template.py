import math
from dataclasses import dataclass

from .geometry import Box, Canvas, snap_up
from .rules import rule

SITE_WIDTH = 0.48
ROW_HEIGHT = 3.78
HEIGHT = 2 * ROW_HEIGHT
RAIL_HALF = 0.22

# the kit's row pattern, as its cells draw it
BAND = (1.75, 5.81)
BAND_OVERHANG = 0.24
# some kit cells reach further, up to 0.30 um (sg13g2_slgcp_1), so spacings to a neighbour's band use this
NEIGHBOUR_OVERHANG = 0.30
TAP_HALF = 0.15
PSD_BANDS = ((-0.18, 0.18), (1.76, 3.60), (3.96, 5.80), (HEIGHT - 0.18, HEIGHT + 0.18))
PSD_OVERHANG = 0.07


class TemplateError(ValueError):
    pass


def nwell_margin():
    """Lowest edge of an NWell, NW.f above the ptap1 strip under VSS; the top edge mirrors it."""
    return snap_up(TAP_HALF + rule("NW.f"))


def edge_activ():
    """Nearest a cell's own Activ comes to a side edge: half of Act.b, and far enough in for pSD.c
    inside the kit's pSD overhang."""
    return snap_up(max(rule("Act.b") / 2, rule("pSD.c") - PSD_OVERHANG))


def sites_for(canvas, nwell_right, nmos_right):
    """Whole sites that keep the VDDH NWell NW.b1 and the rightmost hv nmos NW.d1 from the right
    neighbour's band, and every Metal1 drawn so far half of M1.b from the right edge."""
    metal_right = max(box.x1 for box in canvas.shapes["Metal1"])
    need = max(nwell_right + rule("NW.b1") + NEIGHBOUR_OVERHANG, nmos_right + NEIGHBOUR_OVERHANG + rule("NW.d1"),
               metal_right + rule("M1.b") / 2)
    return math.ceil(need / SITE_WIDTH - 1e-9)


def tgo_bottom():
    # half of TGO.e keeps the mirrored row's oxide apart, TGO.b keeps the tap strip clear
    return snap_up(max(rule("TGO.e") / 2, TAP_HALF + rule("TGO.b")))


def hv_activ_bottom():
    return snap_up(tgo_bottom() + rule("TGO.a"))


@dataclass
class Template:
    """Edges of the double-height frame for one cell.

    lv_activ_right is the right edge of the lv column's Activ and lv_gate_right that
    of its last gate, both None for a cell without lv devices; hv_nwell is the x span
    of the VDDH NWell and hv_nwell_y its y span where it does not run the full height.
    With lv_drawn the cell draws its own lv NWell, ntap1 and pmos implant, and the frame
    only keeps the oxide clear of them.
    """

    sites: int
    lv_activ_right: float
    lv_gate_right: float
    hv_nwell: tuple
    hv_activ_right: float
    hv_nwell_y: tuple = None
    tgo_notch: tuple = None
    lv_drawn: bool = False

    @property
    def has_lv(self):
        return self.lv_activ_right is not None

    @property
    def width(self):
        return round(self.sites * SITE_WIDTH, 3)

    @property
    def lv_nwell_right(self):
        # without an lv column the left neighbour's band is the nearest other NWell
        if not self.has_lv:
            return NEIGHBOUR_OVERHANG
        return snap_up(self.lv_activ_right + rule("NW.c"))

    @property
    def lv_ntap_right(self):
        return self.lv_activ_right

    @property
    def tgo_left(self):
        if not self.has_lv:
            return tgo_bottom()
        return snap_up(max(self.lv_activ_right + rule("TGO.b"), self.lv_gate_right + rule("TGO.d")))

    @property
    def tgo_right(self):
        if not self.has_lv:
            return round(self.width - tgo_bottom(), 3)
        return snap_up(self.hv_activ_right + rule("TGO.a"))

    @property
    def tgo_bottom(self):
        return tgo_bottom()

    @property
    def tgo_top(self):
        return round(HEIGHT - self.tgo_bottom, 3)

    @property
    def hv_nwell_bottom(self):
        if self.hv_nwell_y:
            return self.hv_nwell_y[0]
        return nwell_margin()

    @property
    def hv_nwell_top(self):
        if self.hv_nwell_y:
            return self.hv_nwell_y[1]
        return round(HEIGHT - nwell_margin(), 3)

    @property
    def hv_activ_bottom(self):
        return hv_activ_bottom()

    @property
    def hv_activ_top(self):
        return round(HEIGHT - self.hv_activ_bottom, 3)

    @property
    def vddh_track(self):
        """Centre of the VDDH Metal2 track: the routing track nearest the hv NWell's middle."""
        middle = (self.hv_nwell[0] + self.hv_nwell[1]) / 2
        return round((math.floor(middle / SITE_WIDTH) + 0.5) * SITE_WIDTH, 3)

    def validate(self):
        left, right = self.hv_nwell
        problems = []
        if left - self.lv_nwell_right < rule("NW.b1") - 1e-9:
            band = "lv band" if self.has_lv else "neighbour's band"
            problems.append(f"hv NWell at x = {left:.3f} is closer than NW.b1 to the {band} ending at {self.lv_nwell_right:.3f}")
        lowest = nwell_margin()
        if self.hv_nwell_bottom < lowest - 1e-9 or self.hv_nwell_top > HEIGHT - lowest + 1e-9:
            problems.append(f"hv NWell y span {self.hv_nwell_bottom:.3f} to {self.hv_nwell_top:.3f} comes within NW.f of a ptap1 strip")
        neighbour = self.width - NEIGHBOUR_OVERHANG
        if neighbour - right < rule("NW.b1") - 1e-9:
            problems.append(f"hv NWell ending at x = {right:.3f} is closer than NW.b1 to the neighbour's band at {neighbour:.3f}")
        if self.tgo_right > self.width - rule("TGO.b"):
            problems.append(f"ThickGateOx ends at {self.tgo_right:.3f}, closer than TGO.b to the right edge")
        if problems:
            raise TemplateError("; ".join(problems))

    def draw(self, canvas: Canvas):
        self.validate()
        width = self.width
        canvas.rect("prBoundary", 0, 0, width, HEIGHT)

        # supply rails
        for net, y in (("VSS", 0), ("VDD", ROW_HEIGHT), ("VSS", HEIGHT)):
            canvas.pin("Metal1", net, Box(0, y - RAIL_HALF, width, y + RAIL_HALF))

        # wells
        column = self.has_lv and not self.lv_drawn
        if column:
            canvas.rect("NWell", -BAND_OVERHANG, BAND[0], self.lv_nwell_right, BAND[1])
        canvas.rect("NWell", self.hv_nwell[0], self.hv_nwell_bottom, self.hv_nwell[1], self.hv_nwell_top)

        # tap strips under the rails
        for y in (0, HEIGHT):
            canvas.rect("Activ", 0, y - TAP_HALF, width, y + TAP_HALF)
        self.tap_contacts(canvas, 0, width, 0)
        self.tap_contacts(canvas, 0, width, HEIGHT)
        if column:
            canvas.rect("Activ", 0, ROW_HEIGHT - TAP_HALF, self.lv_ntap_right, ROW_HEIGHT + TAP_HALF)
            self.tap_contacts(canvas, 0, self.lv_ntap_right, ROW_HEIGHT)

        # pSD bands, full width under VSS, lv column or a stub at the left, a stub at the right
        stub = snap_up(max(rule("pSD.a"), rule("pSD.k") / (PSD_BANDS[1][1] - PSD_BANDS[1][0])))
        if column:
            psd_right = snap_up(max(self.lv_activ_right + rule("pSD.c"), self.lv_gate_right + rule("pSD.i")))
        else:
            psd_right = stub
        for low, high in PSD_BANDS:
            if low < 0 or high > HEIGHT:
                canvas.rect("pSD", -PSD_OVERHANG, low, width + PSD_OVERHANG, high)
            else:
                canvas.rect("pSD", -PSD_OVERHANG, low, psd_right, high)
                canvas.rect("pSD", width - stub, low, width + PSD_OVERHANG, high)

        # a notch keeps the oxide off lv devices drawn by the cell in its lower left corner
        if self.tgo_notch:
            x, y = self.tgo_notch
            canvas.rect("ThickGateOx", x, self.tgo_bottom, self.tgo_right, y)
            canvas.rect("ThickGateOx", self.tgo_left, y, self.tgo_right, self.tgo_top)
        else:
            canvas.rect("ThickGateOx", self.tgo_left, self.tgo_bottom, self.tgo_right, self.tgo_top)

    def tap_contacts(self, canvas, x0, x1, y):
        size = rule("Cnt.a")
        count = int((x1 - x0 - size) // SITE_WIDTH) + 1
        for index in range(count):
            x = x0 + SITE_WIDTH / 3 + index * SITE_WIDTH
            if x + size > x1 - rule("Cnt.c"):
                break
            canvas.rect("Cont", x, y - size / 2, x + size, y + size / 2)

    def vddh(self, canvas: Canvas, track=None):
        half = rule("M2.a") / 2
        x = self.vddh_track if track is None else track
        box = Box(x - half, 0, x + half, HEIGHT)
        canvas.pin("Metal2", "VDDH", box)
        return box
