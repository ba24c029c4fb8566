"""Thick-oxide logic gates"""

from __future__ import annotations

from dataclasses import dataclass

from cacwin import tech
from cacwin.layout import Drawing, Port, Rect
from cacwin.netlist import Subcircuit
from cacwin.primitives.guard_ring import GuardRing
from cacwin.primitives.mosfet import FingerRow, RowShapes, gate_contact, mos

SUPPLIES = (Port("vdd", "INOUT", "POWER"), Port("vss", "INOUT", "GROUND"))
INVERTER_PORTS = (Port("in", "INPUT", "SIGNAL"), Port("out", "OUTPUT", "SIGNAL"), *SUPPLIES)
NAND2_PORTS = (Port("a", "INPUT", "SIGNAL"), Port("b", "INPUT", "SIGNAL"), Port("out", "OUTPUT", "SIGNAL"), *SUPPLIES)
TRISTATE_PORTS = (Port("in", "INPUT", "SIGNAL"), Port("out", "OUTPUT TRISTATE", "SIGNAL"), Port("en", "INPUT", "SIGNAL"),
                  Port("enb", "INPUT", "SIGNAL"), *SUPPLIES)
STARVED_PORTS = (Port("in", "INPUT", "SIGNAL"), Port("out", "OUTPUT", "SIGNAL"), Port("bias", "INPUT", "ANALOG"),
                 *SUPPLIES)
LATCH_PORTS = (Port("d", "INPUT", "SIGNAL"), Port("qb", "OUTPUT", "SIGNAL"), Port("en", "INPUT", "SIGNAL"),
               Port("enb", "INPUT", "SIGNAL"), *SUPPLIES)

# Widest device that a row of the common frame holds
WIDEST_ROW = 2000

# Room from a row's diffusion to its ring: the gate pad's licon and its spacing to the tap
ROW_CLEARANCE = 2 * tech.POLY_LICON_TO_DIFF + tech.LICON_DIFF.size

# Room beside the rows, and the gap between the rings (Magic's least space from a tap in an n-well to a p-tap)
SIDE_CLEARANCE = tech.MV_NDIFF_TO_PTAP
RING_GAP = 760

# Heights of the inner edges of the p-tap ring and of the n-tap ring above it
SUBSTRATE = (0, WIDEST_ROW + 2 * ROW_CLEARANCE)
WELL_BOTTOM = SUBSTRATE[1] + 2 * tech.TAP_WIDTH + RING_GAP
WELL = (WELL_BOTTOM, WELL_BOTTOM + WIDEST_ROW + 2 * ROW_CLEARANCE)

# Metal 1 track beside a row, clear of the straps' ends with room for a via
WIRE = tech.LICON_DIFF.size + 2 * tech.MCON_CUT.above_enclosure
TRACK_OFFSET = tech.SPACE[tech.MET1] + tech.VIA1_CUT.size // 2 + tech.VIA1_CUT.below_end


def pad_of(row: RowShapes, index: int) -> Rect:
    pad = row.pads[index]
    if pad is None:
        raise ValueError(f"gate {index} of the row has no pad")
    return pad


class GateLayout:
    """A gate cell under construction: its PMOS row in an n-tap ring above its NMOS row in a p-tap ring.

    The rows' facing edges and both rings sit at the same heights in every gate cell, and the n-well and the
    thick-oxide marker reach the cell's sides, so that cells placed side by side share them.
    """

    def __init__(self, name: str, pmos: FingerRow, nmos: FingerRow) -> None:
        for row in (pmos, nmos):
            if row.w > WIDEST_ROW:
                raise ValueError(f"{name}: a {row.w} nm device is wider than the {WIDEST_ROW} nm of a gate row")
        self.drawing = Drawing(name)
        self.pmos = pmos.draw(self.drawing, 0, WELL[0] + ROW_CLEARANCE)
        self.nmos = nmos.draw(self.drawing, 0, SUBSTRATE[1] - ROW_CLEARANCE - nmos.w)

        # Draw both rings around the wider row
        width = max(pmos.width, nmos.width)
        self.well = Rect(-SIDE_CLEARANCE, WELL[0], width + SIDE_CLEARANCE, WELL[1])
        self.substrate = Rect(-SIDE_CLEARANCE, SUBSTRATE[0], width + SIDE_CLEARANCE, SUBSTRATE[1])
        self.well_ring, self.substrate_ring = GuardRing("n", "vdd"), GuardRing("p", "vss")
        self.well_ring.draw(self.drawing, self.well)
        self.substrate_ring.draw(self.drawing, self.substrate)

    def metal(self, inner: Rect) -> Rect:
        """The outer edge of the metal 1 of the ring around inner."""
        return (self.well_ring if inner is self.well else self.substrate_ring).metal(inner)

    def tie(self, strap: Rect) -> Rect:
        """Tie an end strap sideways to the nearer side of its ring."""
        inner = self.well if strap.y0 > self.substrate.y1 else self.substrate
        half = self.well_ring.metal_width // 2
        metal = self.metal(inner)
        if strap.cx < inner.cx:
            return self.drawing.rect(tech.MET1, Rect(metal.x0 + half, strap.y0, strap.x1, strap.y1))
        return self.drawing.rect(tech.MET1, Rect(strap.x0, strap.y0, metal.x1 - half, strap.y1))

    def tie_across(self, strap: Rect) -> Rect:
        """Tie a strap to the side of its ring that faces the other row."""
        half = self.well_ring.metal_width // 2
        if strap.y0 > self.substrate.y1:
            return self.drawing.rect(tech.MET1, Rect(strap.x0, self.metal(self.well).y0 + half, strap.x1, strap.y1))
        return self.drawing.rect(tech.MET1, Rect(strap.x0, strap.y0, strap.x1, self.metal(self.substrate).y1 - half))

    def crossing(self, x0: int, x1: int, top: int, bottom: int) -> Rect:
        """Run metal 1 from the PMOS side down to the NMOS side through windows in both rings' metal."""
        space = tech.SPACE[tech.MET1]
        windows = (Rect(x0 - space, self.well.y0 - tech.TAP_WIDTH, x1 + space, self.well.y0),
                   Rect(x0 - space, self.substrate.y1, x1 + space, self.substrate.y1 + tech.TAP_WIDTH))
        for window in windows:
            self.drawing.clear(tech.MET1, window)
            self.drawing.clear(tech.MCON, window.grown(tech.MCON_CUT.above_end, 0), whole=True)
        return self.drawing.rect(tech.MET1, Rect(x0, bottom, x1, top))

    @property
    def gap(self) -> int:
        """Height of the middle of the gap between the rings."""
        return (self.substrate.y1 + self.well.y0) // 2

    def outward(self, row: RowShapes) -> int:
        """Height of the metal 1 track on the side of a row away from the other row."""
        if row is self.pmos:
            return max(strap.y1 for strap in row.straps) + TRACK_OFFSET
        return min(strap.y0 for strap in row.straps) - TRACK_OFFSET

    def facing(self, row: RowShapes) -> int:
        """Height of the metal 1 track on the side of a row that faces the other row."""
        if row is self.pmos:
            return min(strap.y0 for strap in row.straps) - TRACK_OFFSET
        return max(strap.y1 for strap in row.straps) + TRACK_OFFSET

    def track(self, x0: int, x1: int, cy: int) -> Rect:
        return self.drawing.rect(tech.MET1, Rect(x0, cy - WIRE // 2, x1, cy + WIRE // 2))

    def reach(self, strap: Rect, cy: int) -> Rect:
        """Stretch a strap up or down to a track."""
        return self.drawing.rect(tech.MET1, Rect(strap.x0, min(strap.y0, cy), strap.x1, max(strap.y1, cy)))

    def land(self, cx: int, cy: int) -> Rect:
        """Drop a via from metal 2 onto metal 1 and return its metal 2."""
        via = tech.VIA1_CUT
        return self.drawing.via(via, cx, cy, horizontal=False).grown(via.above_enclosure, via.above_end)

    def contact(self, row: RowShapes, index: int) -> Rect:
        return gate_contact(self.drawing, pad_of(row, index), row.gates[index])

    def land_gate(self, row: RowShapes, index: int) -> Rect:
        self.contact(row, index)
        return self.land(row.gates[index].cx, pad_of(row, index).cy)

    def lift(self, cx: int, cy: int) -> Rect:
        """Contact li up to metal 1 and metal 2 at a point."""
        self.drawing.via(tech.MCON_CUT, cx, cy, horizontal=False)
        return self.land(cx, cy)

    def join(self, row: RowShapes, first: int, last: int) -> Rect:
        """Join two gates' pads on one side with li."""
        pads = pad_of(row, first), pad_of(row, last)
        return self.drawing.rect(tech.LI, Rect(pads[0].x0, pads[0].y0, pads[1].x1, pads[0].y1))

    def carry(self, row: RowShapes, index: int, cx: int) -> Rect:
        """Run a gate's li pad sideways to x = cx and contact it up to metal 2 there."""
        pad = pad_of(row, index)
        self.drawing.rect(tech.LI, Rect(min(pad.x0, cx), pad.y0, max(pad.x1, cx), pad.y1))
        return self.lift(cx, pad.cy)

    def pin(self, net: str, *landings: Rect) -> Rect:
        """Cover a net's landings with one metal 2 rectangle and mark it as the net's pin."""
        rect = Rect(min(land.x0 for land in landings), min(land.y0 for land in landings),
                    max(land.x1 for land in landings), max(land.y1 for land in landings))
        self.drawing.rect(tech.MET2, rect)
        self.drawing.pin(net, tech.MET2, rect)
        return rect

    def finish(self) -> Drawing:
        """Spread the n-well and the thick-oxide marker to the cell's sides, mark the supplies and set the boundary."""
        drawing = self.drawing
        well_outer = self.well.grown(tech.TAP_WIDTH)
        margin = tech.NWELL_OVER_MV_DIFF + tech.HVI_ENCLOSURE
        boundary = Rect(well_outer.x0 - margin, self.substrate.y0 - tech.TAP_WIDTH - tech.HVI_ENCLOSURE,
                        well_outer.x1 + margin, well_outer.y1 + margin)
        drawing.rect(tech.HVI, boundary)
        drawing.rect(tech.NWELL, Rect(boundary.x0, well_outer.y0 - tech.NWELL_OVER_MV_DIFF, boundary.x1,
                                      well_outer.y1 + tech.NWELL_OVER_MV_DIFF))

        # Mark the left side of each ring as its supply pin
        for net, inner in (("vdd", self.well), ("vss", self.substrate)):
            metal = self.metal(inner)
            drawing.pin(net, tech.MET1, Rect(metal.x0, metal.y0, metal.x0 + self.well_ring.metal_width, metal.y1))
        drawing.finish()
        return drawing


def circuit_of(name: str, ports: tuple[Port, ...]) -> Subcircuit:
    return Subcircuit(name, tuple(port.name for port in ports))


@dataclass(frozen=True)
class Inverter:
    """One PMOS over one NMOS."""

    wn: float
    wp: float
    l: float
    name: str = "inverter"
    ports: tuple[Port, ...] = INVERTER_PORTS

    def subcircuit(self) -> Subcircuit:
        circuit = circuit_of(self.name, self.ports)
        wn, wp, l = tech.nm(self.wn), tech.nm(self.wp), tech.nm(self.l)
        circuit.group("pull-up").append(mos("MP", "p", "out", "in", "vdd", "vdd", wp, l))
        circuit.group("pull-down").append(mos("MN", "n", "out", "in", "vss", "vss", wn, l))
        return circuit

    def draw(self) -> Drawing:
        l = tech.nm(self.l)
        cell = GateLayout(self.name, FingerRow("p", tech.nm(self.wp), l, ("in",), ("out", "vdd"), ("bottom",), "vdd"),
                          FingerRow("n", tech.nm(self.wn), l, ("in",), ("out", "vss"), ("top",), "vss"))
        up, down = cell.pmos, cell.nmos
        cell.tie(up.straps[1])
        cell.tie(down.straps[1])
        cell.pin("in", cell.land_gate(up, 0), cell.land_gate(down, 0))
        cell.pin("out", cell.land(up.straps[0].cx, up.straps[0].cy), cell.land(down.straps[0].cx, down.straps[0].cy))
        return cell.finish()


@dataclass(frozen=True)
class StarvedInverter:
    """An inverter whose pull-down runs through a long NMOS on a bias line, so its output rises at once and falls
    slowly, at a rate set by the bias."""

    wn: float = 0.42
    wp: float = 1.0
    l: float = 0.5
    wb: float = 0.42
    lb: float = 4.0
    name: str = "starved_inverter"
    ports: tuple[Port, ...] = STARVED_PORTS

    def subcircuit(self) -> Subcircuit:
        circuit = circuit_of(self.name, self.ports)
        wn, wp, l = tech.nm(self.wn), tech.nm(self.wp), tech.nm(self.l)
        circuit.group("pull-up").append(mos("MP", "p", "out", "in", "vdd", "vdd", wp, l))
        circuit.group("starved pull-down").extend([mos("MN", "n", "out", "in", "mid", "vss", wn, l),
                                                   mos("MB", "n", "mid", "bias", "vss", "vss", tech.nm(self.wb),
                                                       tech.nm(self.lb))])
        return circuit

    def draw(self) -> Drawing:
        l = tech.nm(self.l)
        if self.wb != self.wn:
            raise ValueError(f"{self.name}: the bias device shares the input device's diffusion, so wb must equal wn")
        cell = GateLayout(self.name, FingerRow("p", tech.nm(self.wp), l, ("in",), ("out", "vdd"), ("bottom",), "vdd"),
                          FingerRow("n", tech.nm(self.wn), l, ("in", "bias"), ("out", "mid", "vss"), ("top", "top"),
                                    "vss", (l, tech.nm(self.lb))))
        up, down = cell.pmos, cell.nmos

        # Tie the PMOS source down to the near side of its ring, because the ring reaches far past it over the
        # long NMOS row and a sideways tie would cross the output
        cell.tie_across(up.straps[1])
        cell.tie(down.straps[2])
        cell.pin("in", cell.land_gate(up, 0), cell.land_gate(down, 0))
        cell.pin("bias", cell.land_gate(down, 1))
        cell.pin("out", cell.land(up.straps[0].cx, up.straps[0].cy), cell.land(down.straps[0].cx, down.straps[0].cy))
        return cell.finish()


@dataclass(frozen=True)
class Nand2:
    """Two PMOS in parallel over two NMOS in series, input a on the NMOS next to the output."""

    wn: float = 2.0
    wp: float = 2.0
    l: float = 0.5
    name: str = "nand2"
    ports: tuple[Port, ...] = NAND2_PORTS

    def subcircuit(self) -> Subcircuit:
        circuit = circuit_of(self.name, self.ports)
        wn, wp, l = tech.nm(self.wn), tech.nm(self.wp), tech.nm(self.l)
        circuit.group("pull-up").extend([mos("MPA", "p", "out", "a", "vdd", "vdd", wp, l),
                                         mos("MPB", "p", "out", "b", "vdd", "vdd", wp, l)])
        circuit.group("pull-down").extend([mos("MNA", "n", "out", "a", "mid", "vss", wn, l),
                                           mos("MNB", "n", "mid", "b", "vss", "vss", wn, l)])
        return circuit

    def draw(self) -> Drawing:
        l = tech.nm(self.l)
        cell = GateLayout(self.name,
                          FingerRow("p", tech.nm(self.wp), l, ("a", "b"), ("vdd", "out", "vdd"), ("bottom",) * 2, "vdd"),
                          FingerRow("n", tech.nm(self.wn), l, ("a", "b"), ("out", "mid", "vss"), ("top",) * 2, "vss"))
        up, down = cell.pmos, cell.nmos
        cell.tie(up.straps[0])
        cell.tie(up.straps[2])
        cell.tie(down.straps[2])
        for index, net in enumerate(("a", "b")):
            cell.pin(net, cell.land_gate(up, index), cell.land_gate(down, index))

        # Bring the NMOS output under the PMOS output
        y = cell.outward(down)
        left, middle = down.straps[0], up.straps[1]
        cell.reach(left, y)
        cell.track(left.x0, middle.x1, y)
        cell.pin("out", cell.land(middle.cx, middle.cy), cell.land(middle.cx, y))
        return cell.finish()


@dataclass(frozen=True)
class Tristate:
    """An inverter with a PMOS switch on enb and an NMOS switch on en between it and the output.

    Each PMOS is drawn as two fingers of half its width, so that the PMOS row is no taller than the frame.
    """

    wn: float = 2.0
    wp: float = 4.0
    l: float = 0.5
    name: str = "tristate"
    ports: tuple[Port, ...] = TRISTATE_PORTS

    def subcircuit(self) -> Subcircuit:
        circuit = circuit_of(self.name, self.ports)
        wn, wp, l = tech.nm(self.wn), tech.nm(self.wp), tech.nm(self.l)
        circuit.group("pull-up").extend([mos("MP1", "p", "p1", "in", "vdd", "vdd", wp, l),
                                         mos("MP2", "p", "out", "enb", "p1", "vdd", wp, l)])
        circuit.group("pull-down").extend([mos("MN2", "n", "out", "en", "n1", "vss", wn, l),
                                           mos("MN1", "n", "n1", "in", "vss", "vss", wn, l)])
        return circuit

    def draw(self) -> Drawing:
        l, finger = tech.nm(self.l), tech.nm(self.wp) // 2
        if finger % tech.GRID:
            raise ValueError(f"{self.name}: wp = {self.wp:g} um does not split into two fingers on the grid")
        cell = GateLayout(self.name,
                          FingerRow("p", finger, l, ("in", "enb", "enb", "in"), ("vdd", "p1", "out", "p1", "vdd"),
                                    ("bottom", "top", "top", "bottom"), "vdd"),
                          FingerRow("n", tech.nm(self.wn), l, ("in", "en"), ("vss", "n1", "out"), ("top", "top"), "vss"))
        up, down = cell.pmos, cell.nmos
        cell.tie(up.straps[0])
        cell.tie(up.straps[4])
        cell.tie(down.straps[0])

        # Join each PMOS pair's gates and the two halves of p1
        cell.join(up, 0, 3)
        cell.join(up, 1, 2)
        y = cell.facing(up)
        for strap in (up.straps[1], up.straps[3]):
            cell.reach(strap, y)
        cell.track(up.straps[1].x0, up.straps[3].x1, y)

        # Land the pins
        out = up.straps[2], down.straps[2]
        cell.pin("in", cell.land_gate(up, 0), cell.land_gate(down, 0))
        cell.pin("enb", cell.land_gate(up, 2))
        cell.pin("en", cell.land_gate(down, 1))
        cell.pin("out", cell.land(out[0].cx, out[0].cy), cell.land(out[1].cx, out[1].cy))
        return cell.finish()


@dataclass(frozen=True)
class Latch:
    """A transmission gate into an inverter, with a clocked inverter feeding the inverter's output back.

    Both rows run d, x, the feedback node, the supply and qb from left to right, so the two ends of the
    transmission gate and qb line up. The internal node x crosses from row to row on metal 1 through windows in
    the metal of both rings, because metal 2 is kept for the pins. The tap and li of each ring stay whole, so the
    ring still ties its well or the substrate all round.
    """

    wn: float = 1.0
    wp: float = 2.0
    l: float = 0.5
    name: str = "latch"
    ports: tuple[Port, ...] = LATCH_PORTS

    def subcircuit(self) -> Subcircuit:
        circuit = circuit_of(self.name, self.ports)
        wn, wp, l = tech.nm(self.wn), tech.nm(self.wp), tech.nm(self.l)
        circuit.group("input transmission gate").extend([mos("MNT", "n", "x", "en", "d", "vss", wn, l),
                                                         mos("MPT", "p", "x", "enb", "d", "vdd", wp, l)])
        circuit.group("forward inverter").extend([mos("MPI", "p", "qb", "x", "vdd", "vdd", wp, l),
                                                  mos("MNI", "n", "qb", "x", "vss", "vss", wn, l)])
        circuit.group("feedback inverter").extend([mos("MPF1", "p", "f1", "qb", "vdd", "vdd", wp, l),
                                                   mos("MPF2", "p", "x", "en", "f1", "vdd", wp, l),
                                                   mos("MNF2", "n", "x", "enb", "f2", "vss", wn, l),
                                                   mos("MNF1", "n", "f2", "qb", "vss", "vss", wn, l)])
        return circuit

    def draw(self) -> Drawing:
        l = tech.nm(self.l)
        cell = GateLayout(self.name,
                          FingerRow("p", tech.nm(self.wp), l, ("enb", "en", "qb", "x"), ("d", "x", "f1", "vdd", "qb"),
                                    ("bottom", "bottom", "top", "bottom"), "vdd"),
                          FingerRow("n", tech.nm(self.wn), l, ("en", "enb", "qb", "x"), ("d", "x", "f2", "vss", "qb"),
                                    ("top", "bottom", "bottom", "top"), "vss"))
        up, down = cell.pmos, cell.nmos
        cell.tie_across(up.straps[3])
        cell.tie_across(down.straps[3])

        # Bring x across at its diffusion and at its gate, and join the two in the gap between the rings
        drain = up.straps[1], down.straps[1]
        cell.crossing(drain[0].x0, drain[0].x1, drain[0].y0, drain[1].y1)
        gates = cell.contact(up, 3), cell.contact(down, 3)
        cell.crossing(gates[0].x0, gates[0].x1, gates[0].y0, gates[1].y1)
        cell.track(drain[0].x0, gates[0].x1, cell.gap)

        # Tie each feedback gate to qb on the outward track
        qb = up.straps[4], down.straps[4]
        for row, strap in ((up, qb[0]), (down, qb[1])):
            y = cell.outward(row)
            cell.contact(row, 2)
            cell.reach(strap, y)
            cell.track(row.gates[2].cx - WIRE // 2, strap.x1, y)

        # Land the pins, carrying en and enb of the NMOS row along li to the columns of their PMOS gates
        d = up.straps[0], down.straps[0]
        cell.pin("d", cell.land(d[0].cx, d[0].cy), cell.land(d[1].cx, d[1].cy))
        cell.pin("en", cell.land_gate(up, 1), cell.carry(down, 0, up.gates[1].cx))
        cell.pin("enb", cell.land_gate(up, 0), cell.carry(down, 1, up.gates[0].cx))
        cell.pin("qb", cell.land(qb[0].cx, qb[0].cy), cell.land(qb[1].cx, qb[1].cy))
        return cell.finish()
