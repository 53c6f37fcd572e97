import math
from dataclasses import dataclass, field

from .geometry import Box, snap, snap_up
from .rules import rule

GATE_LENGTH = {
    "lv_nmos": "Gat.a1",
    "lv_pmos": "Gat.a2",
    "hv_nmos": "Gat.a3",
    "hv_pmos": "Gat.a4",
}


def gate_length(kind):
    return rule(GATE_LENGTH[kind])


def end_region():
    return rule("Cnt.f") + rule("Cnt.a") + rule("Cnt.c")


def shared_region():
    return 2 * rule("Cnt.f") + rule("Cnt.a")


def contact_count(span):
    size, space = rule("Cnt.a"), rule("Cnt.b")
    usable = span - 2 * rule("Cnt.c")
    return max(0, math.floor((usable + space) / (size + space) + 1e-9))


def contact_row(canvas, centre, start, end, horizontal):
    """Contacts centred on `centre` across the row, spread between start and end."""
    size, space = rule("Cnt.a"), rule("Cnt.b")
    count = contact_count(end - start)
    if count < 1:
        raise ValueError("region too narrow for a contact")
    pitch = size + space
    first = (start + end) / 2 - (count * pitch - space) / 2
    boxes = []
    for index in range(count):
        low = snap(first + index * pitch)
        c0, c1 = centre - size / 2, centre + size / 2
        box = Box(low, c0, low + size, c1) if horizontal else Box(c0, low, c1, low + size)
        boxes.append(canvas.rect("Cont", box))
    return boxes


@dataclass
class Stack:
    """Diffusion regions and gates in a row; `horizontal` gates run along x.

    Regions listed in `bare` get no contact, and None in `regions`. A `gate` length, where given,
    replaces the kind's minimum."""

    kind: str
    origin: tuple
    width: float
    gates: list
    horizontal: bool = False
    bare: tuple = ()
    gate: float = None
    activ: Box = None
    regions: list = field(default_factory=list)
    gate_boxes: list = field(default_factory=list)

    def gate_length(self):
        return gate_length(self.kind) if self.gate is None else self.gate

    def length(self):
        total = 2 * end_region() + len(self.gates) * self.gate_length()
        return total + (len(self.gates) - 1) * shared_region()

    def place(self, canvas):
        along0, across0 = self.origin if not self.horizontal else (self.origin[1], self.origin[0])
        length = self.gate_length()
        total = self.length()
        self.activ = self._box(along0, across0, along0 + total, across0 + self.width)
        canvas.rect("Activ", self.activ)

        cursor = along0
        spans = []
        for index in range(len(self.gates) + 1):
            span = end_region() if index in (0, len(self.gates)) else shared_region()
            spans.append((cursor, cursor + span))
            cursor += span
            if index < len(self.gates):
                gate = (cursor, cursor + length)
                self.gate_boxes.append(gate)
                cursor += length

        endcap = rule("Gat.c")
        boxes = []
        for low, high in self.gate_boxes:
            boxes.append(canvas.rect("GatPoly", self._box(low, across0 - endcap, high, across0 + self.width + endcap)))
        self.gate_boxes = boxes

        for index, (low, high) in enumerate(spans):
            if index in self.bare:
                self.regions.append(None)
                continue
            if index == 0:
                centre = low + rule("Cnt.c") + rule("Cnt.a") / 2
            elif index == len(spans) - 1:
                centre = high - rule("Cnt.c") - rule("Cnt.a") / 2
            else:
                centre = (low + high) / 2
            contacts = contact_row(canvas, centre, across0, across0 + self.width, self.horizontal)
            first, last = contacts[0], contacts[-1]
            cap = rule("M1.c1")
            if self.horizontal:
                metal = Box(first.x0 - cap, first.y0, last.x1 + cap, first.y1)
            else:
                metal = Box(first.x0, first.y0 - cap, first.x1, last.y1 + cap)
            self.regions.append(canvas.rect("Metal1", metal))
        return self

    def _box(self, a0, c0, a1, c1):
        if self.horizontal:
            return Box(c0, a0, c1, a1)
        return Box(a0, c0, a1, c1)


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


def landing_pad(x, y, vertical=True):
    """Metal1 centred on (x, y) that holds a whole Via1 landing and meets M1.d; vertical puts the
    landing's long side along y."""
    across = rule("V1.a") + 2 * rule("V1.c")
    along = rule("V1.a") + 2 * rule("V1.c1")
    width = across if vertical else along
    height = max(along if vertical else across, snap_up(rule("M1.d") / width))
    x0, y0 = snap(x - width / 2), snap(y - height / 2)
    return Box(x0, y0, x0 + width, y0 + height)


def single_gate(canvas, x, y, width, length):
    """One device with a vertical gate, its contacts' Metal1 capped along x only."""
    end = end_region()
    cap = rule("M1.c1")
    activ = canvas.rect("Activ", x, y, x + 2 * end + length, y + width)
    gate = canvas.rect("GatPoly", x + end, y - rule("Gat.c"), x + end + length, y + width + rule("Gat.c"))
    metals = []
    for centre in (x + rule("Cnt.c") + rule("Cnt.a") / 2, activ.x1 - rule("Cnt.c") - rule("Cnt.a") / 2):
        cuts = contact_row(canvas, centre, y, y + width, False)
        metals.append(canvas.rect("Metal1", cuts[0].x0 - cap, cuts[0].y0, cuts[0].x1 + cap, cuts[-1].y1))
    return activ, metals[0], gate, metals[1]
