# ======================================================================
# gds.py   shapes, labels and the GDS writer
# ======================================================================

import dataclasses
import pathlib

import klayout.db as db

from . import template

DBU = 0.001


class DrawingError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Shape:
    layer: str
    box: tuple
    net: str | None = None
    pin: bool = False

    def __post_init__(self):
        where = f"{self.layer} box {self.box} nm" + (f" of net {self.net}" if self.net else "")
        if not isinstance(self.box, tuple) or len(self.box) != 4 or \
                not all(isinstance(value, int) and not isinstance(value, bool) for value in self.box):
            raise DrawingError(f"{where} is not four whole nanometres")
        left, bottom, right, top = self.box
        if right <= left or top <= bottom:
            raise DrawingError(f"empty {where}")


@dataclasses.dataclass(frozen=True)
class Label:
    layer: str
    text: str
    x: int
    y: int


@dataclasses.dataclass
class Drawing:
    name: str
    width: int
    shapes: list = dataclasses.field(default_factory=list)
    labels: list = dataclasses.field(default_factory=list)
    landings: list = dataclasses.field(default_factory=list)

    def add(self, layer, left, bottom, right, top, net=None, pin=False):
        try:
            shape = Shape(layer, (left, bottom, right, top), net, pin)
        except DrawingError as error:
            raise DrawingError(f"{self.name}: {error}") from None
        self.shapes.append(shape)

    def on(self, layer):
        return [shape for shape in self.shapes if shape.layer == layer]

    def pins(self):
        return [shape for shape in self.shapes if shape.pin]


def layout(drawing, kit):
    """A klayout.db layout of the drawing, one top cell, in 1 nm units."""
    result = db.Layout()
    result.dbu = DBU
    top = result.create_cell(drawing.name)

    def index(name, purpose):
        return result.layer(*kit.layer(name, purpose))

    # Shapes, pins and labels
    for shape in drawing.shapes:
        box = db.Box(*shape.box)
        top.shapes(index(shape.layer, "drawing")).insert(box)
        if shape.pin:
            top.shapes(index(shape.layer, "pin")).insert(box)
    for label in drawing.labels:
        top.shapes(index(label.layer, "text")).insert(db.Text(label.text, label.x, label.y))

    # Placement boundary
    top.shapes(index("prBoundary", "boundary")).insert(db.Box(0, 0, drawing.width, template.HEIGHT))
    return result


def save(layout, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    layout.write(str(path), options)
    return pathlib.Path(path)
