"""Layout geometry core"""

from dataclasses import dataclass, field

from .tech import GRID, LAYERS


def _check_layer(layer):
    if layer not in LAYERS:
        raise ValueError(f"unknown layer {layer!r}")


def _check_grid(*values):
    for value in values:
        if not isinstance(value, int) or value % GRID:
            raise ValueError(f"coordinate {value!r} is off the {GRID} nm grid")


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        _check_layer(self.layer)
        _check_grid(self.x0, self.y0, self.x1, self.y1)
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle on {self.layer}: {self.box}")

    @property
    def box(self):
        return (self.x0, self.y0, self.x1, self.y1)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def points(self):
        return [(self.x0, self.y0), (self.x1, self.y0), (self.x1, self.y1), (self.x0, self.y1)]

    def transformed(self, transform):
        (ax, ay), (bx, by) = transform.apply((self.x0, self.y0)), transform.apply((self.x1, self.y1))
        return Rect(self.layer, min(ax, bx), min(ay, by), max(ax, bx), max(ay, by))

    def contains(self, x, y):
        return self.x0 <= x <= self.x1 and self.y0 <= y <= self.y1


@dataclass(frozen=True)
class Polygon:
    layer: str
    points: tuple

    def __post_init__(self):
        _check_layer(self.layer)

        # points given as lists would make the shape unhashable
        object.__setattr__(self, "points", tuple((x, y) for x, y in self.points))
        if len(self.points) < 4:
            raise ValueError(f"polygon on {self.layer} has fewer than four points")
        for (x0, y0), (x1, y1) in zip(self.points, self.points[1:] + self.points[:1]):
            _check_grid(x0, y0)
            if x0 != x1 and y0 != y1:
                raise ValueError(f"polygon on {self.layer} is not Manhattan at {(x0, y0)}")

    @property
    def box(self):
        xs = [x for x, _ in self.points]
        ys = [y for _, y in self.points]
        return (min(xs), min(ys), max(xs), max(ys))

    def transformed(self, transform):
        return Polygon(self.layer, tuple(transform.apply(p) for p in self.points))

    def contains(self, x, y):
        inside = False
        points = self.points
        for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
            if (y0 > y) != (y1 > y):
                if x < x0 + (y - y0) * (x1 - x0) / (y1 - y0):
                    inside = not inside
        return inside


@dataclass(frozen=True)
class Transform:
    """Mirror about the y axis (mirror_x) and/or the x axis (mirror_y), then shift."""

    dx: int = 0
    dy: int = 0
    mirror_x: bool = False
    mirror_y: bool = False

    def apply(self, point):
        x, y = point
        if self.mirror_x:
            x = -x
        if self.mirror_y:
            y = -y
        return (x + self.dx, y + self.dy)


PORT_DIRECTIONS = ("input", "output", "inout")
PORT_USES = ("signal", "power", "ground")


@dataclass
class Port:
    name: str
    direction: str
    use: str = "signal"
    shapes: list = field(default_factory=list)
    abutment: bool = False

    def __post_init__(self):
        if self.direction not in PORT_DIRECTIONS:
            raise ValueError(f"port {self.name}: unknown direction {self.direction!r}")
        if self.use not in PORT_USES:
            raise ValueError(f"port {self.name}: unknown use {self.use!r}")


@dataclass
class Cell:
    name: str
    width: int
    height: int
    site: str = "unithd"
    shapes: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    antenna: dict = field(default_factory=dict)

    def add(self, *shapes):
        for shape in shapes:
            if not isinstance(shape, (Rect, Polygon)):
                raise TypeError(f"{self.name}: not a shape: {shape!r}")
            self.shapes.append(shape)
        return shapes[0] if len(shapes) == 1 else shapes

    def rect(self, layer, x0, y0, x1, y1):
        return self.add(Rect(layer, x0, y0, x1, y1))

    def port(self, name, direction, shapes, use="signal", abutment=False):
        for old in self.ports:
            if old.name == name:
                raise ValueError(f"{self.name}: port {name} given twice")
        port = Port(name, direction, use, list(shapes), abutment)
        for shape in port.shapes:
            if shape not in self.shapes and shape.layer not in ("nwell", "pwell"):
                self.shapes.append(shape)
        self.ports.append(port)
        return port

    def place(self, other, transform):
        """Copy another cell's shapes into this one."""
        for shape in other.shapes:
            self.shapes.append(shape.transformed(transform))

    def layer_shapes(self, layer):
        return [s for s in self.shapes if s.layer == layer]

    def port_named(self, name):
        for port in self.ports:
            if port.name == name:
                return port
        raise KeyError(f"{self.name} has no port {name}")

    def bbox(self):
        boxes = [s.box for s in self.shapes]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))
