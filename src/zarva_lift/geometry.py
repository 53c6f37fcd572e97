import math

import gdstk

GRID = 0.005

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "prBoundary": (189, 4),
}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def snap_up(value):
    steps = value / GRID
    return round((int(steps) + (1 if steps - int(steps) > 1e-6 else 0)) * GRID, 3)


class Box:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.x1 = sorted((snap(x0), snap(x1)))
        self.y0, self.y1 = sorted((snap(y0), snap(y1)))

    @property
    def width(self):
        return round(self.x1 - self.x0, 3)

    @property
    def height(self):
        return round(self.y1 - self.y0, 3)

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def __repr__(self):
        return f"Box({self.x0}, {self.y0}, {self.x1}, {self.y1})"


def box_distance(first, second):
    dx = max(0.0, second.x0 - first.x1, first.x0 - second.x1)
    dy = max(0.0, second.y0 - first.y1, first.y0 - second.y1)
    return math.hypot(dx, dy)


def check_spacing(shapes, others, space, what):
    for shape in shapes:
        for other in others:
            if box_distance(shape, other) < space - 1e-9:
                raise ValueError(f"{what}: {shape} and {other} closer than {space}")


class Canvas:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.shapes = {layer: [] for layer in LAYERS}

    def rect(self, layer, x0, y0=None, x1=None, y1=None):
        box = x0 if isinstance(x0, Box) else Box(x0, y0, x1, y1)
        if box.width <= 0 or box.height <= 0:
            raise ValueError(f"empty {layer} rectangle {box}")
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=number, datatype=datatype))
        self.shapes[layer].append(box)
        return box

    def label(self, layer, text, x, y):
        number, datatype = LAYERS[layer + ".text"]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))

    def pin(self, layer, text, box):
        self.rect(layer, box)
        self.rect(layer + ".pin", box)
        self.label(layer, text, box.cx, box.cy)

    def write_gds(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        merged = gdstk.Cell(self.cell.name)
        for (number, datatype) in sorted(set(LAYERS.values())):
            polygons = [p for p in self.cell.polygons if p.layer == number and p.datatype == datatype]
            if not polygons:
                continue
            for polygon in gdstk.boolean(polygons, [], "or", layer=number, datatype=datatype):
                merged.add(polygon)
        for label in self.cell.labels:
            merged.add(label)
        library.add(merged)
        library.write_gds(path)
