"""Discharge mirror with its programmable reference bank"""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from cacwin import tech
from cacwin.layout import Drawing, Port, Rect, snap, track
from cacwin.netlist import Subcircuit
from cacwin.primitives.guard_ring import GuardRing
from cacwin.primitives.mosfet import FingerRow, RowShapes, gate_pin, mos, riser

PORTS = (Port("iref", "INOUT", "ANALOG"), Port("out", "INOUT", "ANALOG"), Port("ssn", "INOUT", "ANALOG"),
         Port("div0", "INPUT", "SIGNAL"), Port("div1", "INPUT", "SIGNAL"), Port("vss", "INOUT", "GROUND"))

# Reference units from left to right, by the group that each one belongs to
REFERENCE_GROUPS = ("d4", "d2", "d4", "iref", "d1", "d4", "d2", "d4")

# Contacted diffusion at the ends of a column, the gap between columns and the routing pitch
COLUMN_END = 300
COLUMN_GAP = tech.MV_DIFF_SPACE
TRACK_PITCH = 500

# Widest metal 1 that keeps the ordinary spacing (m1.3ab)
WIDE_METAL = 3000

# Margin kept inside the latch-up reach, for the corners of the diffusion
LATCH_UP_MARGIN = 1000

# Least gaps between the shapes of two blocks inside one ring, by layer. The markers and implants keep their
# spacing instead of being merged, so every block keeps the shapes it was signed off with.
GAPS = ((tech.DIFF, tech.DIFF, tech.MV_DIFF_SPACE), (tech.POLY, tech.POLY, tech.POLY_SPACE),
        (tech.POLY, tech.DIFF, tech.POLY_TO_DIFF), (tech.LICON, tech.DIFF, tech.POLY_LICON_TO_DIFF),
        (tech.LICON, tech.LICON, tech.LICON_DIFF.space), (tech.LI, tech.LI, tech.SPACE[tech.LI]),
        (tech.MET1, tech.MET1, tech.SPACE[tech.MET1]), (tech.MET2, tech.MET2, tech.SPACE[tech.MET2]),
        (tech.NPC, tech.NPC, tech.NPC_SPACE), (tech.NSDM, tech.NSDM, tech.IMPLANT_SPACE),
        (tech.HVNTM, tech.HVNTM, tech.HVNTM_SPACE))


def clearance(fixed: Drawing, block: Drawing, upward: bool = False, across: int | None = None) -> int:
    """The least shift, to the right or upward, at which block keeps every gap in GAPS to the shapes of fixed.

    With across, block is also shifted that far the other way and only the shapes of fixed beside it count;
    without it, every shape of fixed counts wherever it lies.
    """
    least: int | None = None
    offset = across or 0
    for first, second, gap in GAPS:
        for near, far in {(first, second), (second, first)}:
            obstacles = [polygon.bbox() for polygon in fixed.region(near).each()]
            for polygon in block.region(far).each():
                shape = polygon.bbox()
                for obstacle in obstacles:
                    if upward:
                        shift = obstacle.top + gap - shape.bottom
                        apart = (shape.right + offset <= obstacle.left - gap
                                 or shape.left + offset >= obstacle.right + gap)
                    else:
                        shift = obstacle.right + gap - shape.left
                        apart = (shape.top + offset <= obstacle.bottom - gap
                                 or shape.bottom + offset >= obstacle.top + gap)
                    if across is None or not apart:
                        least = shift if least is None else max(least, shift)
    if least is None:
        raise ValueError(f"{fixed.name}: {block.name} has nothing to keep clear of")
    return least


def free_height(height: int, keep_out: list[tuple[int, int]], downward: bool = False) -> int:
    """The nearest height at or beyond height, upward or downward, that lies inside none of the open ranges."""
    moved = True
    while moved:
        moved = False
        for low, high in keep_out:
            if low < height < high:
                height = low if downward else high
                moved = True
    return height


def within_reach(diffusion: db.Region, taps: db.Region) -> bool:
    """Whether every diffusion lies within the latch-up reach of a tap, less the margin."""
    reach = tech.LATCH_UP_REACH - LATCH_UP_MARGIN
    return (diffusion - taps.sized(reach)).is_empty()


def ring_taps(inner: Rect, strip: int | None = None) -> db.Region:
    """The taps of a ring drawn around inner, with a strip across it at height strip."""
    outer = inner.grown(tech.TAP_WIDTH)
    taps = db.Region(db.Box(outer.x0, outer.y0, outer.x1, outer.y1)) - db.Region(db.Box(inner.x0, inner.y0,
                                                                                          inner.x1, inner.y1))
    if strip is not None:
        taps.insert(db.Box(outer.x0, strip, outer.x1, strip + tech.TAP_WIDTH))
    return taps


@dataclass(frozen=True)
class Column:
    """One unit of the mirror: a vertical diffusion under the shared gate sheet."""

    top: str
    bottom: str
    role: str


@dataclass(frozen=True)
class Mirror:
    """The discharge transistor M1 and its reference bank, every source on ssn.

    Each unit is one column of diffusion under a poly sheet that all units share, so the gate line iref is one
    piece of poly. The reference units take the drains named in REFERENCE_GROUPS (d1 is the second single unit,
    d2 the pair and d4 the quad, and the first single unit is the diode itself). M1 sits in the middle as
    output_parallel chains of two series units, and a dummy column closes each end. The drain switches sit
    in one row right of the array, at the bottom of the same ring: d1 through div0 or div1, d2 through div1 and d4
    through div0 and div1 in series, so N = 1, 2, 4 and 8 for div = 0 to 3. The drains and the gate line run on
    metal 2 over the units to the switches. A block given as beside, such as the capacitor's reset switch, is
    placed in the ring above the switches, which makes the mirror's tier of the filter cell.
    """

    unit_w: float
    unit_l: float
    output_parallel: int
    switch_w: float
    switch_l: float
    name: str = "mirror"
    ports: tuple[Port, ...] = PORTS

    def columns(self) -> list[Column]:
        half = [Column("ssn" if index % 2 == 0 else "out", "mid", "output") for index in range(self.output_parallel)]
        references = [Column(net, "ssn", "reference") for net in REFERENCE_GROUPS]
        dummy = Column("ssn", "ssn", "dummy")
        middle = list(reversed(half)) + half
        return [dummy] + references[:4] + middle + references[4:] + [dummy]

    def switches(self) -> FingerRow:
        return FingerRow("n", tech.nm(self.switch_w), tech.nm(self.switch_l), ("div1", "div0", "div1", "div0", "div1"),
                         ("d4", "n4", "iref", "d1", "iref", "d2"), ("top", "bottom", "top", "bottom", "top"), "vss")

    def subcircuit(self) -> Subcircuit:
        circuit = Subcircuit(self.name, tuple(port.name for port in self.ports))
        width, length = tech.nm(self.unit_w), tech.nm(self.unit_l)
        for label, role in (("output transistor M1", "output"), ("reference bank", "reference"), ("dummies", "dummy")):
            members = circuit.group(label)
            for index, column in enumerate(self.columns()):
                if column.role == role:
                    members.append(mos(f"{role[0].upper()}{index}", "n", column.top, "iref", column.bottom, "vss",
                                       width, length))
        circuit.group("drain switches").extend(self.switches().devices("S"))
        return circuit

    def draw(self, beside: Drawing | None = None) -> Drawing:
        drawing = Drawing(self.name if beside is None else f"{self.name}_tier")
        if beside is not None and not beside.region(tech.TAP).is_empty():
            raise ValueError(f"{self.name}: {beside.name} must leave its substrate tie to the mirror's ring")
        width, length = tech.nm(self.unit_w), tech.nm(self.unit_l)
        columns = self.columns()
        licon, mcon = tech.LICON_DIFF, tech.MCON_CUT
        pitch = width + COLUMN_GAP
        gate_y0, gate_y1 = COLUMN_END, COLUMN_END + length
        height = 2 * COLUMN_END + length

        # Draw the columns with a contact row at each end
        ends: list[dict[str, Rect]] = []
        for index in range(len(columns)):
            x = index * pitch
            drawing.rect(tech.DIFF, Rect(x, 0, x + width, height))
            contacts = {}
            for end, y in (("bottom", 0), ("top", gate_y1)):
                area = Rect(x + licon.below_end, y + (COLUMN_END - licon.size) // 2, x + width - licon.below_end,
                            y + (COLUMN_END + licon.size) // 2)
                cuts = drawing.cuts(licon, area, rows=1)
                contacts[end] = drawing.rect(tech.LI, cuts.grown(licon.above_end, 0))
            ends.append(contacts)
        array = Rect(0, 0, len(columns) * pitch - COLUMN_GAP, height)
        drawing.rect(tech.NSDM, array.grown(tech.IMPLANT_ENCLOSURE))
        drawing.rect(tech.HVNTM, array.grown(tech.HVNTM_ENCLOSURE))
        drawing.rect(tech.HVI, array.grown(tech.HVI_ENCLOSURE))

        # Draw the shared gate sheet, contacted down both sides
        reach = tech.POLY_LICON_TO_DIFF + licon.size + tech.POLY_LICON_ENCLOSURE
        drawing.rect(tech.POLY, Rect(array.x0 - reach, gate_y0, array.x1 + reach, gate_y1))
        sides = []
        for x0 in (array.x0 - tech.POLY_LICON_TO_DIFF - licon.size, array.x1 + tech.POLY_LICON_TO_DIFF):
            area = Rect(x0, gate_y0 + tech.POLY_LICON_ENCLOSURE, x0 + licon.size, gate_y1 - tech.POLY_LICON_ENCLOSURE)
            cuts = drawing.cuts(licon, area, columns=1)
            drawing.rect(tech.NPC, cuts.grown(tech.NPC_LICON_ENCLOSURE))
            li = drawing.rect(tech.LI, cuts.grown(0, licon.above_end))
            vias = drawing.cuts(mcon, li, columns=1)
            sides.append(drawing.rect(tech.MET1, vias.grown(mcon.above_enclosure, mcon.above_end)))

        # Join the sources along the bottom row on metal 1, each row of cuts enclosed at its ends, and the middle
        # nodes of M1 on li
        bottoms = [contacts["bottom"] for contacts in ends]
        row_y = bottoms[0]
        for column, li in zip(columns, bottoms):
            if column.bottom == "ssn":
                cuts = drawing.cuts(mcon, li.grown(-mcon.above_end, 0), rows=1)
                drawing.rect(tech.MET1, cuts.grown(mcon.above_end, mcon.above_enclosure))
        ssn = drawing.rect(tech.MET1, Rect(array.x0, row_y.y0 - mcon.above_enclosure + (row_y.height - mcon.size) // 2,
                                           array.x1, row_y.y1 + mcon.above_enclosure - (row_y.height - mcon.size) // 2))
        drawing.pin("ssn", tech.MET1, ssn)
        middle = [li for column, li in zip(columns, bottoms) if column.bottom == "mid"]
        drawing.rect(tech.LI, Rect(middle[0].x0, middle[0].y0, middle[-1].x1, middle[0].y1))

        # Strap the top contacts, taking the source columns down to the source row on bars narrow enough to keep
        # the spacing of ordinary metal 1
        tops = {}
        for index, (column, contacts) in enumerate(zip(columns, ends)):
            li = contacts["top"]
            vias = drawing.cuts(mcon, li.grown(-mcon.above_end, 0), rows=1)
            strip = drawing.rect(tech.MET1, vias.grown(mcon.above_end, mcon.above_enclosure))
            if column.top == "ssn":
                bar = min(strip.width, WIDE_METAL)
                x0 = snap(strip.cx - bar // 2)
                drawing.rect(tech.MET1, Rect(x0, ssn.y0, x0 + bar, strip.y1))
            else:
                tops[index] = strip

        # Place the drain switches right of the array's gate contact, at the bottom of the ring that the array
        # sets, and the block beside them right of the array too, measuring each drawn on its own first
        ring = GuardRing("p", "vss")
        edge = ring.inner_around(drawing)
        alone = Drawing(f"{self.name}_switches")
        self.draw_switches(alone, 0, 0)
        switch_x = clearance(drawing, alone)
        switch_y = edge.y0 - ring.inner_around(alone).y0
        beside_x = None if beside is None else clearance(drawing, beside)
        placed, switch_pins = self.draw_switches(drawing, switch_x, switch_y)

        # Stack the tracks of d4, d2, d1 and iref from the source row up and put out alone above them, at the top
        # of the gate where it keeps away from the switching lines. A via's pad must stay clear of the switches'
        # gate pins, and must either meet a column's top strap or keep the metal spacing from it, because the pad
        # is wider than its riser and would otherwise leave a notch.
        half_via = tech.VIA1_CUT.size // 2 + tech.VIA1_CUT.below_end
        space = tech.SPACE[tech.MET1]
        row = next(iter(tops.values()))
        keep_out = [(pin.y0 - space - half_via, pin.y1 + space + half_via) for pin in switch_pins]
        keep_out += [(row.y0 - space - half_via, row.y0 - half_via), (row.y1 + half_via, row.y1 + space + half_via)]
        heights: dict[str, int] = {}
        height = ssn.y1 + space + half_via
        for net in ("d4", "d2", "d1", "iref"):
            heights[net] = free_height(height, keep_out)
            height = heights[net] + TRACK_PITCH
        top = free_height(gate_y1 - half_via, keep_out, downward=True)
        heights["out"] = top if top >= height else free_height(height, keep_out)

        # Run the drains, the gate contacts and the switches' straps to their tracks
        landings: dict[str, list[int]] = {net: [] for net in heights}
        for index, strip in tops.items():
            net = columns[index].top
            riser(drawing, strip.cx, strip.cy, heights[net])
            landings[net].append(strip.cx)
        for side in sides:
            riser(drawing, side.cx, side.cy, heights["iref"])
            landings["iref"].append(side.cx)
        for strap, net in zip(placed.straps, self.switches().diffusions):
            if net in heights:
                riser(drawing, strap.cx, strap.cy, heights[net])
                landings[net].append(strap.cx)

        # Draw the tracks between their outermost landings
        half_pad = tech.VIA1_CUT.size // 2 + tech.VIA1_CUT.below_enclosure
        for net, xs in landings.items():
            rect = track(drawing, min(xs) - half_pad, max(xs) + half_pad, heights[net])
            if net in ("out", "iref"):
                drawing.pin(net, tech.MET2, rect)

        # Place the block beside the array over the switches and their tracks, or over a tap strip across the
        # ring when the ring alone would leave a diffusion beyond the latch-up reach
        lower = ring.inner_around(drawing)
        strip_y = None
        if beside is not None and beside_x is not None:
            beside_y = clearance(drawing, beside, upward=True, across=beside_x)
            own = ring.inner_around(beside)
            diffusion = drawing.region(tech.DIFF) + beside.region(tech.DIFF).moved(beside_x, beside_y)
            if not within_reach(diffusion, ring_taps(lower.union(own.moved(beside_x, beside_y)))):
                strip_y = lower.y1
                beside_y = strip_y + tech.TAP_WIDTH - own.y0
            for pin in drawing.place(beside, beside_x, beside_y):
                if pin.net != "vss":
                    drawing.pin(pin.net, pin.layer, pin.rect)

        # Surround the mirror with its p-tap ring, and draw the strip where it is needed
        inner = ring.surround(drawing)
        if strip_y is not None:
            ring.strip(drawing, inner, strip_y)
        if not within_reach(drawing.region(tech.DIFF), ring_taps(inner, strip_y)):
            raise ValueError(f"{drawing.name}: a diffusion lies beyond the latch-up reach of the ring")
        drawing.finish()
        return drawing

    def draw_switches(self, drawing: Drawing, x: int, y: int) -> tuple[RowShapes, list[Rect]]:
        """Draw the drain switches with the row's lower left corner at (x, y), join each div bit's gates on li and
        mark its pin on one of them; returns the row's shapes and the pins' metal."""
        switches = self.switches()
        placed = switches.draw(drawing, x, y)
        pins = []
        for net in ("div0", "div1"):
            pads = [pad for pad, gate in zip(placed.pads, switches.gates) if gate == net and pad is not None]
            line = drawing.rect(tech.LI, Rect(pads[0].x0, pads[0].y0, pads[-1].x1, pads[0].y1))
            pins.append(gate_pin(drawing, net, line, placed.gates[switches.gates.index(net)]))
        return placed, pins
