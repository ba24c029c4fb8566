"""Discharge mirror with its programmable reference bank"""

from __future__ import annotations

from dataclasses import dataclass

from cacwin import tech
from cacwin.layout import Drawing, Port, Rect, snap, track
from cacwin.netlist import Subcircuit
from cacwin.primitives.guard_ring import GuardRing
from cacwin.primitives.mosfet import END_DIFFUSION, FingerRow, gate_pin, mos, riser

PORTS = (Port("iref", "INOUT", "ANALOG"), Port("out", "INOUT", "ANALOG"), Port("ssn", "INOUT", "ANALOG"),
         Port("div0", "INPUT", "SIGNAL"), Port("div1", "INPUT", "SIGNAL"), Port("vss", "INOUT", "GROUND"))

# Reference units from left to right, by the group that each one belongs to
REFERENCE_GROUPS = ("d4", "d2", "d4", "iref", "d1", "d4", "d2", "d4")

# Contacted diffusion at the ends of a column, the gap between columns and the routing pitch
COLUMN_END = 300
COLUMN_GAP = tech.MV_DIFF_SPACE
TRACK_PITCH = 500
TRACK_CLEARANCE = 400
SWITCH_CLEARANCE = 300

# Widest metal 1 that keeps the ordinary spacing (m1.3ab)
WIDE_METAL = 3000

# Margin kept inside the latch-up reach, for the corners of the diffusion
LATCH_UP_MARGIN = 1000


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
    in one row above the array: d1 through div0 or div1, d2 through div1 and d4 through div0 and div1 in series,
    so N = 1, 2, 4 and 8 for div = 0 to 3.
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

    def switch_room(self) -> int:
        """Width left for the drain switch straps between the reference risers beside M1."""
        pitch = tech.nm(self.unit_w) + COLUMN_GAP
        pad = (tech.VIA1_CUT.size + 2 * tech.VIA1_CUT.below_enclosure) // 2
        return (2 * self.output_parallel + 1) * pitch - 2 * (2 * pad + tech.SPACE[tech.MET1])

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

    def draw(self) -> Drawing:
        drawing = Drawing(self.name)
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

        # Run the drains and the gate line up to their tracks above the array
        order = ("out", "iref", "d1", "d2", "d4")
        first = array.y1 + TRACK_CLEARANCE
        heights = {net: first + rank * TRACK_PITCH for rank, net in enumerate(order)}
        landings: dict[str, list[int]] = {net: [] for net in order}
        for index, strip in tops.items():
            net = columns[index].top
            riser(drawing, strip.cx, strip.cy, heights[net])
            landings[net].append(strip.cx)
        for side in sides:
            riser(drawing, side.cx, side.y1, heights["iref"])
            landings["iref"].append(side.cx)

        # Place the drain switches above the tracks, over the middle of M1 where only short risers reach, or else
        # beyond the right-hand gate strap when they are too wide for that gap
        switches = self.switches()
        bottom_pin = tech.POLY_LICON_TO_DIFF + licon.size + mcon.above_end
        switch_y = heights["d4"] + TRACK_PITCH // 2 + SWITCH_CLEARANCE + bottom_pin
        if switches.width - END_DIFFUSION <= self.switch_room():
            switch_x = snap((array.x0 + array.x1 - switches.width) // 2)
        else:
            switch_x = sides[1].x1 + tech.SPACE[tech.MET1]
        placed = switches.draw(drawing, switch_x, switch_y)
        for strap, net in zip(placed.straps, switches.diffusions):
            if net in heights:
                riser(drawing, strap.cx, strap.y0, heights[net])
                landings[net].append(strap.cx)
        for net in ("div0", "div1"):
            pads = [pad for pad, gate in zip(placed.pads, switches.gates) if gate == net and pad is not None]
            line = drawing.rect(tech.LI, Rect(pads[0].x0, pads[0].y0, pads[-1].x1, pads[0].y1))
            gate_pin(drawing, net, line, placed.gates[switches.gates.index(net)])

        # Draw the tracks between their outermost landings
        half_via = tech.VIA1_CUT.size // 2 + tech.VIA1_CUT.below_enclosure
        for net, xs in landings.items():
            rect = track(drawing, min(xs) - half_via, max(xs) + half_via, heights[net])
            if net in ("out", "iref"):
                drawing.pin(net, tech.MET2, rect)

        # Surround the mirror with its p-tap ring, and add a tap strip across it over the array when the ring
        # alone leaves the tops of the columns or the switches beyond the latch-up reach
        ring = GuardRing("p", "vss")
        inner = ring.surround(drawing)
        reach = tech.LATCH_UP_REACH - LATCH_UP_MARGIN
        lowest_switch = switch_y - bottom_pin
        if min(array.y1 - inner.y0, inner.y1 - array.y1) > reach or inner.y1 - lowest_switch > reach:
            ring.strip(drawing, inner, array.y1 + tech.MV_NDIFF_TO_PTAP)
        drawing.finish()
        return drawing
