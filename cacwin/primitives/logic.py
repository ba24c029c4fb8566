"""Thick-oxide logic gates"""

from __future__ import annotations

from dataclasses import dataclass

from cacwin import tech
from cacwin.layout import Drawing, Port, Rect
from cacwin.netlist import Subcircuit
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

# Widest finger that a row of the common frame holds
WIDEST_ROW = 1000

# Room from a row's diffusion to its tap strip (the gate pad's licon and its spacing), and from the NMOS row's
# facing edge to the PMOS row's, which holds both rows' gate pads and a metal 1 track between them
ROW_CLEARANCE = 2 * tech.POLY_LICON_TO_DIFF + tech.LICON_DIFF.size
FACING_GAP = 1550

# Heights in a gate cell: the facing edges of the NMOS and PMOS rows, the n-tap strip and the middle of the vdd
# rail, which is the top of the cell; the p-tap strip lies from zero to the tap width, under the vss rail
NMOS_TOP = tech.TAP_WIDTH + ROW_CLEARANCE + WIDEST_ROW
PMOS_BOTTOM = NMOS_TOP + FACING_GAP
NTAP_Y = PMOS_BOTTOM + WIDEST_ROW + ROW_CLEARANCE
CELL_HEIGHT = NTAP_Y + tech.TAP_WIDTH // 2
VSS_RAIL = tech.TAP_WIDTH // 2

# Contacted diffusion beside a gate, wide enough that neighbouring pins on metal 2 each take a via2 at one height,
# and
# the width of a pin's metal 2, which encloses a via2
PIN_WIDTH = tech.VIA2_CUT.size + 2 * tech.VIA2_CUT.below_enclosure
INNER = 2 * (PIN_WIDTH + tech.SPACE[tech.MET2]) - tech.nm(tech.MOS_L_MIN_UM)

# Metal 1 track beside a row, clear of the straps' ends with room for a via
WIRE = tech.LICON_DIFF.size + 2 * tech.MCON_CUT.above_enclosure
TRACK_OFFSET = tech.SPACE[tech.MET1] + tech.VIA1_CUT.size // 2 + tech.VIA1_CUT.below_end


def pad_of(row: RowShapes, index: int) -> Rect:
    pad = row.pads[index]
    if pad is None:
        raise ValueError(f"gate {index} of the row has no pad")
    return pad


class GateLayout:
    """A gate cell under construction: its PMOS row over its NMOS row, without taps.

    The cell is drawn for a gate row, which runs a p-tap strip under every cell and an n-tap strip over it, and
    draws the wells, implants and thick-oxide marker. The rows' facing edges sit at the same heights in every cell,
    and every supply strap is tied straight outward to the rail over its strip.
    """

    def __init__(self, name: str, pmos: FingerRow, nmos: FingerRow) -> None:
        for row in (pmos, nmos):
            if row.w > WIDEST_ROW:
                raise ValueError(f"{name}: a {row.w} nm finger is wider than the {WIDEST_ROW} nm of a gate row")
        self.drawing = Drawing(name)
        self.pmos = pmos.draw(self.drawing, 0, PMOS_BOTTOM)
        self.nmos = nmos.draw(self.drawing, 0, NMOS_TOP - nmos.w)

    def tie(self, strap: Rect) -> Rect:
        """Tie a supply strap straight outward to its rail."""
        if strap.y0 > NMOS_TOP:
            return self.drawing.rect(tech.MET1, Rect(strap.x0, strap.y0, strap.x1, CELL_HEIGHT))
        return self.drawing.rect(tech.MET1, Rect(strap.x0, VSS_RAIL, strap.x1, strap.y1))

    def crossing(self, x0: int, x1: int, top: int, bottom: int) -> Rect:
        """Run metal 1 from the PMOS side down to the NMOS side."""
        return self.drawing.rect(tech.MET1, Rect(x0, bottom, x1, top))

    @property
    def gap(self) -> int:
        """Height of the middle of the gap between the rows."""
        return (NMOS_TOP + PMOS_BOTTOM) // 2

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
        if rect.width < PIN_WIDTH:
            rect = rect.grown((PIN_WIDTH - rect.width) // 2, 0)
        self.drawing.rect(tech.MET2, rect)
        self.drawing.pin(net, tech.MET2, rect)
        return rect

    def finish(self) -> Drawing:
        """Set the boundary from the rail under the cell to the middle of the rail over it, as wide as the cell's
        shapes, whose thick-oxide marker keeps the diffusion of neighbouring cells apart."""
        extent = self.drawing.extent()
        self.drawing.finish(bounds=Rect(extent.x0, 0, extent.x1, CELL_HEIGHT))
        return self.drawing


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
        l, wp = tech.nm(self.l), tech.nm(self.wp)
        if wp <= WIDEST_ROW:
            pmos = FingerRow("p", wp, l, ("in",), ("vdd", "out"), ("bottom",), "vdd", inner=INNER, end=INNER)
        elif wp % (2 * tech.GRID) == 0 and wp <= 2 * WIDEST_ROW:
            pmos = FingerRow("p", wp // 2, l, ("in", "in"), ("vdd", "out", "vdd"), ("bottom", "bottom"), "vdd", inner=INNER, end=INNER)
        else:
            raise ValueError(f"{self.name}: wp = {self.wp:g} um does not fit one or two fingers of a gate row")
        cell = GateLayout(self.name, pmos, FingerRow("n", tech.nm(self.wn), l, ("in",), ("vss", "out"), ("top",), "vss", inner=INNER, end=INNER))
        up, down = cell.pmos, cell.nmos

        # Tie the sources, and join the PMOS fingers' gates
        for strap, net in zip(up.straps, pmos.diffusions):
            if net == "vdd":
                cell.tie(strap)
        cell.tie(down.straps[0])
        if len(pmos.gates) > 1:
            cell.join(up, 0, 1)
        cell.pin("in", cell.land_gate(up, 0), cell.land_gate(down, 0))
        cell.pin("out", cell.land(up.straps[1].cx, up.straps[1].cy), cell.land(down.straps[1].cx, down.straps[1].cy))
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
        cell = GateLayout(self.name, FingerRow("p", tech.nm(self.wp), l, ("in",), ("out", "vdd"), ("bottom",), "vdd", inner=INNER, end=INNER),
                          FingerRow("n", tech.nm(self.wn), l, ("in", "bias"), ("out", "mid", "vss"), ("top", "top"),
                                    "vss", (l, tech.nm(self.lb)), INNER, INNER))
        up, down = cell.pmos, cell.nmos

        # Tie the PMOS source down to the near side of its ring, because the ring reaches far past it over the
        # long NMOS row and a sideways tie would cross the output
        cell.tie(up.straps[1])
        cell.tie(down.straps[2])
        cell.pin("in", cell.land_gate(up, 0), cell.land_gate(down, 0))
        cell.pin("bias", cell.land_gate(down, 1))
        cell.pin("out", cell.land(up.straps[0].cx, up.straps[0].cy), cell.land(down.straps[0].cx, down.straps[0].cy))
        return cell.finish()


@dataclass(frozen=True)
class Nand2:
    """Two PMOS in parallel over two NMOS in series, input a on the NMOS next to the output."""

    wn: float = 1.0
    wp: float = 1.0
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
                          FingerRow("p", tech.nm(self.wp), l, ("a", "b"), ("vdd", "out", "vdd"), ("bottom",) * 2, "vdd", inner=INNER, end=INNER),
                          FingerRow("n", tech.nm(self.wn), l, ("a", "b"), ("out", "mid", "vss"), ("top",) * 2, "vss", inner=INNER, end=INNER))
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

    wn: float = 1.0
    wp: float = 2.0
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
                                    ("bottom", "top", "top", "bottom"), "vdd", inner=INNER, end=INNER),
                          FingerRow("n", tech.nm(self.wn), l, ("in", "en"), ("vss", "n1", "out"), ("top", "top"), "vss", inner=INNER, end=INNER))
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
    wp: float = 1.0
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
                                    ("bottom", "bottom", "top", "bottom"), "vdd", inner=INNER, end=INNER),
                          FingerRow("n", tech.nm(self.wn), l, ("en", "enb", "qb", "x"), ("d", "x", "f2", "vss", "qb"),
                                    ("top", "bottom", "bottom", "top"), "vss", inner=INNER, end=INNER))
        up, down = cell.pmos, cell.nmos
        cell.tie(up.straps[3])
        cell.tie(down.straps[3])

        # Bring x across at its diffusion and at its gate, and join the two in the gap between the rows
        drain = up.straps[1], down.straps[1]
        cell.crossing(drain[0].x0, drain[0].x1, drain[0].y0, drain[1].y1)
        gates = cell.contact(up, 3), cell.contact(down, 3)
        cell.crossing(gates[0].x0, gates[0].x1, gates[0].y0, gates[1].y1)
        cell.track(drain[0].x0, gates[0].x1, cell.gap)

        # Land the pins, carrying en and enb of the NMOS row along li to the columns of their PMOS gates
        d = up.straps[0], down.straps[0]
        cell.pin("d", cell.land(d[0].cx, d[0].cy), cell.land(d[1].cx, d[1].cy))
        cell.pin("en", cell.land_gate(up, 1), cell.carry(down, 0, up.gates[1].cx))
        cell.pin("enb", cell.land_gate(up, 0), cell.carry(down, 1, up.gates[0].cx))

        # Tie each feedback gate to qb on metal 2, because the supply straps beside them run outward on metal 1
        qb = up.straps[4], down.straps[4]
        cell.pin("qb", cell.land(qb[0].cx, qb[0].cy), cell.land(qb[1].cx, qb[1].cy), cell.land_gate(up, 2),
                 cell.land_gate(down, 2))
        return cell.finish()
