"""Drawing helpers on klayout.db"""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from cacwin import tech
from cacwin.tech import GRID, Cut, Layer


def snap(value: int) -> int:
    return int(round(value / GRID)) * GRID


@dataclass(frozen=True)
class Rect:
    """An axis-aligned rectangle in nanometres."""

    x0: int
    y0: int
    x1: int
    y1: int

    @property
    def width(self) -> int:
        return self.x1 - self.x0

    @property
    def height(self) -> int:
        return self.y1 - self.y0

    @property
    def cx(self) -> int:
        return snap((self.x0 + self.x1) // 2)

    @property
    def cy(self) -> int:
        return snap((self.y0 + self.y1) // 2)

    def grown(self, dx: int, dy: int | None = None) -> Rect:
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other: Rect) -> Rect:
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def moved(self, dx: int, dy: int) -> Rect:
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)


def centred(cx: int, cy: int, width: int, height: int) -> Rect:
    x0, y0 = snap(cx - width // 2), snap(cy - height // 2)
    return Rect(x0, y0, x0 + width, y0 + height)


def with_area(rect: Rect, least: int) -> Rect:
    """Grow a rectangle along its longer side until it has at least the given area."""
    if rect.width * rect.height >= least:
        return rect
    if rect.height >= rect.width:
        extra = snap((-(-least // rect.width) - rect.height + 2 * GRID) // 2)
        return rect.grown(0, extra)
    extra = snap((-(-least // rect.height) - rect.width + 2 * GRID) // 2)
    return rect.grown(extra, 0)


@dataclass(frozen=True)
class Pin:
    """A port of a drawn cell: its net, metal and shape."""

    net: str
    layer: Layer
    rect: Rect


class Drawing:
    """One cell under construction, with its pins."""

    def __init__(self, name: str) -> None:
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU_UM
        self.cell = self.layout.create_cell(name)
        self.name = name
        self.pins: list[Pin] = []
        self.boundary: Rect | None = None

    def index(self, layer: Layer, datatype: int | None = None) -> int:
        return self.layout.layer(layer.number, layer.datatype if datatype is None else datatype)

    def rect(self, layer: Layer, rect: Rect) -> Rect:
        if rect.x0 % GRID or rect.y0 % GRID or rect.x1 % GRID or rect.y1 % GRID:
            raise ValueError(f"{self.name}: {layer.name} {rect} is off the {GRID} nm grid")
        if rect.x1 <= rect.x0 or rect.y1 <= rect.y0:
            raise ValueError(f"{self.name}: {layer.name} {rect} is empty")
        self.cell.shapes(self.index(layer)).insert(db.Box(rect.x0, rect.y0, rect.x1, rect.y1))
        return rect

    def clear(self, layer: Layer, window: Rect, whole: bool = False) -> None:
        """Take a window out of the shapes drawn so far on a layer, or with whole, remove every shape it overlaps."""
        shapes = self.cell.shapes(self.index(layer))
        box = db.Box(window.x0, window.y0, window.x1, window.y1)
        hit = list(shapes.each_overlapping(box))
        cut = db.Region(box)
        pieces = [] if whole else [piece for shape in hit for piece in (db.Region(shape.polygon) - cut).each()]
        for shape in hit:
            shapes.erase(shape)
        for piece in pieces:
            shapes.insert(piece)

    def region(self, layer: Layer) -> db.Region:
        return db.Region(self.cell.begin_shapes_rec(self.index(layer))).merged()

    def cuts(self, cut: Cut, area: Rect, columns: int | None = None, rows: int | None = None) -> Rect:
        """Fill area (the region the cuts may occupy) with an array of cuts, centred, and return the array's extent."""
        pitch = cut.size + cut.space
        across = columns if columns is not None else max(0, (area.width - cut.size) // pitch + 1)
        up = rows if rows is not None else max(0, (area.height - cut.size) // pitch + 1)
        if across < 1 or up < 1:
            raise ValueError(f"{self.name}: no {cut.layer.name} fits in {area}")
        x0 = snap(area.cx - ((across - 1) * pitch + cut.size) // 2)
        y0 = snap(area.cy - ((up - 1) * pitch + cut.size) // 2)
        for column in range(across):
            for row in range(up):
                x, y = x0 + column * pitch, y0 + row * pitch
                self.rect(cut.layer, Rect(x, y, x + cut.size, y + cut.size))
        return Rect(x0, y0, x0 + (across - 1) * pitch + cut.size, y0 + (up - 1) * pitch + cut.size)

    def via(self, cut: Cut, cx: int, cy: int, columns: int = 1, rows: int = 1, horizontal: bool = True) -> Rect:
        """Draw a via array at a point with the metal above and below it, and return the cut area."""
        pitch = cut.size + cut.space
        area = self.cuts(cut, centred(cx, cy, (columns - 1) * pitch + cut.size, (rows - 1) * pitch + cut.size), columns, rows)
        for layer, side, end in ((cut.below, cut.below_enclosure, cut.below_end),
                                 (cut.above, cut.above_enclosure, cut.above_end)):
            grown = area.grown(end, side) if horizontal else area.grown(side, end)
            self.rect(layer, grown)
        return area

    def pin(self, net: str, layer: Layer, rect: Rect, marked: bool = True) -> None:
        """Mark a port: a pin shape and a label on the metal, which must already be drawn there. An unmarked pin
        is only remembered for the cell that places this one."""
        if marked:
            self.cell.shapes(self.index(layer, tech.PIN_PURPOSE)).insert(db.Box(rect.x0, rect.y0, rect.x1, rect.y1))
            self.cell.shapes(self.index(layer, tech.LABEL_PURPOSE)).insert(db.Text(net, db.Trans(rect.cx, rect.cy)))
        self.pins.append(Pin(net, layer, rect))

    def label(self, net: str, layer: Layer, x: int, y: int) -> None:
        """Name a net on its metal without making it a port."""
        self.cell.shapes(self.index(layer, tech.LABEL_PURPOSE)).insert(db.Text(net, db.Trans(x, y)))

    def place(self, other: Drawing, x: int, y: int, mirror: bool = False, flip: bool = False) -> list[Pin]:
        """Place a finished cell as an instance with its boundary's lower left corner at (x, y), mirrored left to
        right or flipped top to bottom if asked, and return its pins where they land."""
        if other.boundary is None:
            raise ValueError(f"{self.name}: {other.name} must be finished before it is placed")
        if mirror and flip:
            raise ValueError(f"{self.name}: {other.name} is either mirrored or flipped, not both")
        if not self.layout.has_cell(other.name):
            self.layout.create_cell(other.name).copy_tree(other.cell)
        cell = self.layout.cell(other.name)
        if mirror:
            trans = db.Trans(db.Trans.M90, x + other.boundary.width, y)
        elif flip:
            trans = db.Trans(db.Trans.M0, x, y + other.boundary.height)
        else:
            trans = db.Trans(x, y)
        self.cell.insert(db.CellInstArray(cell.cell_index(), trans))
        return placed_pins(other, x, y, mirror, flip)

    def paste(self, other: Drawing) -> None:
        """Copy the shapes of another drawing's cell into this cell where they lie."""
        self.cell.copy_shapes(other.cell)

    def extent(self) -> Rect:
        box = self.cell.bbox()
        return Rect(box.left, box.bottom, box.right, box.top)

    def finish(self, margin: int = 0, bounds: Rect | None = None) -> Rect:
        """Move the cell so that its boundary, the given bounds or else its extent, starts at the origin, draw the
        boundary and return it."""
        box = (self.extent() if bounds is None else bounds).grown(margin)
        box = Rect(snap(box.x0 - GRID // 2), snap(box.y0 - GRID // 2), snap(box.x1 + GRID // 2), snap(box.y1 + GRID // 2))
        self.cell.transform(db.Trans(-box.x0, -box.y0))
        self.pins = [Pin(pin.net, pin.layer, pin.rect.moved(-box.x0, -box.y0)) for pin in self.pins]
        boundary = box.moved(-box.x0, -box.y0)
        self.rect(tech.BOUNDARY, boundary)
        self.boundary = boundary
        return boundary

    def write_gds(self, path: str) -> None:
        options = db.SaveLayoutOptions()
        options.format = "GDS2"

        # Leave out the write time, so that the same description always gives the same file
        options.gds2_write_timestamps = False
        self.layout.write(path, options)


def placed_pins(drawing: Drawing, x: int, y: int, mirror: bool = False, flip: bool = False) -> list[Pin]:
    """The pins of a finished cell as they lie once it is placed at (x, y) by Drawing.place."""
    if drawing.boundary is None:
        raise ValueError(f"{drawing.name}: the cell has no boundary yet")
    width, height = drawing.boundary.width, drawing.boundary.height
    pins = []
    for pin in drawing.pins:
        rect = pin.rect
        if mirror:
            rect = Rect(width - rect.x1, rect.y0, width - rect.x0, rect.y1)
        if flip:
            rect = Rect(rect.x0, height - rect.y1, rect.x1, height - rect.y0)
        pins.append(Pin(pin.net, pin.layer, rect.moved(x, y)))
    return pins


@dataclass(frozen=True)
class Port:
    """A port of a cell as its netlist, its layout and its abstract declare it."""

    name: str
    direction: str
    use: str


def track(drawing: Drawing, x0: int, x1: int, cy: int) -> Rect:
    """Draw a horizontal metal 2 track wide enough to land vias along it."""
    half = (tech.VIA1_CUT.size + 2 * tech.VIA1_CUT.above_end) // 2
    return drawing.rect(tech.MET2, Rect(x0, cy - half, x1, cy + half))


def by_net(pins: list[Pin]) -> dict[str, Pin]:
    """Pins by net, for a cell with one pin per net."""
    return {pin.net: pin for pin in pins}


def pins_by_net(pins: list[Pin]) -> dict[str, list[Pin]]:
    """Pins by net, for a cell with any number of pins per net."""
    found: dict[str, list[Pin]] = {}
    for pin in pins:
        found.setdefault(pin.net, []).append(pin)
    return found


def pack(extent: dict[str, tuple[int, int]], nets: tuple[str, ...], space: int) -> dict[str, int]:
    """Give the nets tracks in order, sharing a track where spans keep the given spacing; track 0 is the first."""
    tracks: list[list[tuple[int, int]]] = []
    chosen = {}
    for net in nets:
        x0, x1 = extent[net]
        for index, taken in enumerate(tracks):
            if all(x0 >= end + space or x1 <= start - space for start, end in taken):
                taken.append((x0, x1))
                chosen[net] = index
                break
        else:
            tracks.append([(x0, x1)])
            chosen[net] = len(tracks) - 1
    return chosen


def box(drawing: Drawing, layer: Layer) -> Rect:
    """The extent of one layer in a drawing."""
    region = drawing.region(layer)
    if region.is_empty():
        raise ValueError(f"{drawing.name} has no {layer.name} to place by")
    extent = region.bbox()
    return Rect(extent.left, extent.bottom, extent.right, extent.top)


def frame(drawing: Drawing) -> Rect:
    if drawing.boundary is None:
        raise ValueError(f"{drawing.name}: the cell has no boundary yet")
    return drawing.boundary


# Pad of a via stack on metal 3 and metal 4, and the width of a metal 4 wire that joins stacks
STACK_PAD = 400


def metal3(drawing: Drawing, x: int, y0: int, y1: int, upright: bool = False) -> Rect:
    """Run metal 3 from a via2 at (x, y0) to a via2 on a track at (x, y1); upright when y0 is on a column."""
    drawing.via(tech.VIA2_CUT, x, y0, horizontal=not upright)
    drawing.via(tech.VIA2_CUT, x, y1)
    half = (tech.VIA2_CUT.size + 2 * tech.VIA2_CUT.above_enclosure) // 2
    return drawing.rect(tech.MET3, Rect(x - half, min(y0, y1) - half, x + half, max(y0, y1) + half))


def stack(drawing: Drawing, x: int, y: int) -> Rect:
    """Stack via2 and via3 at a point, with metal 3 and metal 4 pads of the least area; returns the metal 3 pad."""
    drawing.via(tech.VIA2_CUT, x, y)
    drawing.via(tech.VIA3_CUT, x, y)
    pad = with_area(centred(x, y, STACK_PAD, STACK_PAD), tech.MIN_AREA[tech.MET3])
    drawing.rect(tech.MET4, pad)
    return drawing.rect(tech.MET3, pad)


def metal4(drawing: Drawing, points: list[tuple[int, int]]) -> None:
    """Run metal 4 as wide as a stack's pad through points joined by horizontal and vertical pieces."""
    half = STACK_PAD // 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        drawing.rect(tech.MET4, Rect(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half))
