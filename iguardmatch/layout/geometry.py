"""Layout geometry"""

from dataclasses import dataclass, field

from .rules import GRID

# Magic layer types that the generators may paint, in painting order. NWell
# goes first because painting it over ndiff turns the ndiff into pdiff.
LAYERS = (
    "nwell",
    "ndiff", "pdiff", "psd", "nsd",
    "poly",
    "ndc", "pdc", "psc", "nsc", "pc",
    "m1", "via1", "m2", "via2", "m3",
)

# Metal layers that may carry a port label
LABEL_LAYERS = ("m1", "m2", "m3")


class GeometryError(ValueError):
    """A shape that cannot be drawn."""


def check_grid(value, what):
    if not isinstance(value, int) or isinstance(value, bool):
        raise GeometryError(f"{what} = {value!r} is not an integer number of nanometres")
    if value % GRID:
        raise GeometryError(f"{what} = {value} nm is off the {GRID} nm grid")
    return value


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.layer not in LAYERS:
            raise GeometryError(f"unknown layer {self.layer!r}; known: {', '.join(LAYERS)}")
        for name in ("x0", "y0", "x1", "y1"):
            check_grid(getattr(self, name), f"{self.layer} {name}")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise GeometryError(
                f"{self.layer} rectangle ({self.x0}, {self.y0})-({self.x1}, {self.y1}) "
                "has zero or negative size")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def moved(self, dx, dy):
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def mirrored(self):
        return Rect(self.layer, -self.x1, self.y0, -self.x0, self.y1)


@dataclass(frozen=True)
class Label:
    text: str
    layer: str
    x: int
    y: int

    def __post_init__(self):
        if self.layer not in LABEL_LAYERS:
            raise GeometryError(f"label {self.text!r} is on {self.layer!r}; ports go on "
                                f"{' or '.join(LABEL_LAYERS)}")
        if not self.text or any(c.isspace() for c in self.text):
            raise GeometryError(f"label {self.text!r} is not a net name")
        check_grid(self.x, f"label {self.text} x")
        check_grid(self.y, f"label {self.text} y")

    def moved(self, dx, dy):
        return Label(self.text, self.layer, self.x + dx, self.y + dy)


@dataclass(frozen=True)
class Instance:
    cell: "Cell"
    dx: int = 0
    dy: int = 0
    mirror: bool = False     # about the vertical axis, before the move

    def __post_init__(self):
        check_grid(self.dx, f"instance of {self.cell.name} dx")
        check_grid(self.dy, f"instance of {self.cell.name} dy")


@dataclass
class Cell:
    name: str
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    ports: list = field(default_factory=list)

    def add(self, layer, x0, y0, x1, y1):
        rect = Rect(layer, x0, y0, x1, y1)
        self.rects.append(rect)
        return rect

    def label(self, text, layer, x, y):
        self.labels.append(Label(text, layer, x, y))

    def place(self, cell, dx=0, dy=0, mirror=False):
        self.instances.append(Instance(cell, dx, dy, mirror))

    def flat_rects(self):
        """Every rectangle of the cell and its instances, in this cell's frame."""
        out = list(self.rects)
        for inst in self.instances:
            for rect in inst.cell.flat_rects():
                if inst.mirror:
                    rect = rect.mirrored()
                out.append(rect.moved(inst.dx, inst.dy))
        return out

    def bbox(self, layers=None):
        rects = [r for r in self.flat_rects() if layers is None or r.layer in layers]
        if not rects:
            raise GeometryError(f"cell {self.name} has no shapes")
        return (min(r.x0 for r in rects), min(r.y0 for r in rects),
                max(r.x1 for r in rects), max(r.y1 for r in rects))

    def check_labels(self):
        """Every port label must sit on a shape of its own layer."""
        rects = self.flat_rects()
        for label in self.labels:
            if not any(r.layer == label.layer and r.x0 <= label.x <= r.x1
                       and r.y0 <= label.y <= r.y1 for r in rects):
                raise GeometryError(f"label {label.text} at ({label.x}, {label.y}) "
                                    f"lies on no {label.layer} shape of {self.name}")
        names = {label.text for label in self.labels}
        missing = [p for p in self.ports if p not in names]
        if missing:
            raise GeometryError(f"cell {self.name} has no label for port(s) {', '.join(missing)}")
