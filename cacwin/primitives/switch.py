"""Reset switch of a capacitor node"""

from __future__ import annotations

from dataclasses import dataclass

from cacwin import tech
from cacwin.layout import Drawing, Port, Rect
from cacwin.netlist import Subcircuit
from cacwin.primitives.guard_ring import GuardRing
from cacwin.primitives.mosfet import FingerRow, mos

PORTS = (Port("node", "INOUT", "ANALOG"), Port("level", "INOUT", "ANALOG"), Port("gate", "INPUT", "SIGNAL"),
         Port("gate_b", "INPUT", "SIGNAL"), Port("vss", "INOUT", "GROUND"))

# Metal 1 wire width and the distance of a track's middle from the straps' ends
WIRE = tech.LICON_DIFF.size + 2 * tech.MCON_CUT.above_enclosure
VIA_HALF = tech.VIA1_CUT.size // 2 + tech.VIA1_CUT.below_end
TRACK_OFFSET = tech.SPACE[tech.MET1] + VIA_HALF


@dataclass(frozen=True)
class ResetSwitch:
    """An NMOS switch from level to node, with a dummy of half its width on node driven by gate_b.

    The switch is drawn as two fingers of half its width on either side of the dummy, so each of the two node
    diffusions is shared by a switch finger and the dummy, and node touches no more diffusion than one
    undivided switch would.
    """

    w: float = 1.0
    l: float = 0.5
    name: str = "reset_switch"
    ports: tuple[Port, ...] = PORTS

    def __post_init__(self) -> None:
        half = tech.nm(self.w) // 2
        if tech.nm(self.w) % (2 * tech.GRID) or half < tech.nm(tech.MOS_W_MIN_UM):
            raise ValueError(f"{self.name}: w = {self.w:g} um must halve on the {tech.GRID} nm grid to at least "
                             f"{tech.MOS_W_MIN_UM:g} um")

    def row(self) -> FingerRow:
        return FingerRow("n", tech.nm(self.w) // 2, tech.nm(self.l), ("gate", "gate_b", "gate"),
                         ("level", "node", "node", "level"), ("bottom", "top", "bottom"), "vss")

    def subcircuit(self) -> Subcircuit:
        circuit = Subcircuit(self.name, tuple(port.name for port in self.ports))
        w, l = tech.nm(self.w), tech.nm(self.l)
        circuit.group("switch").append(mos("MS", "n", "level", "gate", "node", "vss", w, l))
        circuit.group("charge-injection dummy").append(mos("MD", "n", "node", "gate_b", "node", "vss", w // 2, l))
        return circuit

    def draw(self, ring: bool = True) -> Drawing:
        """Draw the switch in its p-tap ring, or without it, under a name of its own, for a place inside the ring
        of another block."""
        drawing = Drawing(self.name if ring else f"{self.name}_bare")
        row = self.row()
        shapes = row.draw(drawing, 0, 0)
        level, node = (shapes.straps[0], shapes.straps[3]), (shapes.straps[1], shapes.straps[2])
        pads, gates = shapes.pads, shapes.gates
        below = min(strap.y0 for strap in shapes.straps) - TRACK_OFFSET
        above = max(strap.y1 for strap in shapes.straps) + TRACK_OFFSET

        # Join the level straps below the row and the node straps above it
        for (left, right), y in ((level, below), (node, above)):
            for strap in (left, right):
                drawing.rect(tech.MET1, Rect(strap.x0, min(strap.y0, y), strap.x1, max(strap.y1, y)))
            drawing.rect(tech.MET1, Rect(left.x0, y - WIRE // 2, right.x1, y + WIRE // 2))

        # Join the switch gates on li, and take both gate lines past the tracks on li to their contacts
        switch_pad, dummy_pad = pads[0], pads[1]
        if switch_pad is None or pads[2] is None or dummy_pad is None:
            raise ValueError(f"{self.name}: every gate of the row needs a pad")
        drawing.rect(tech.LI, Rect(switch_pad.x0, switch_pad.y0, pads[2].x1, switch_pad.y1))
        reach = TRACK_OFFSET + VIA_HALF
        contacts = {"gate": (gates[0].cx, below - reach), "gate_b": (gates[1].cx, above + reach)}
        half = tech.LICON_DIFF.size // 2
        for net, pad in (("gate", switch_pad), ("gate_b", dummy_pad)):
            x, y = contacts[net]
            drawing.rect(tech.LI, Rect(x - half, min(y, pad.y0), x + half, max(y, pad.y1)))
            drawing.via(tech.MCON_CUT, x, y, horizontal=False)

        # Land every signal on its own metal 2 pin
        landings = {"level": (level[0].cx, level[0].cy), "node": (node[1].cx, node[1].cy), **contacts}
        for net, (x, y) in landings.items():
            via = tech.VIA1_CUT
            metal = drawing.via(via, x, y, horizontal=False).grown(via.above_enclosure, via.above_end)
            drawing.pin(net, tech.MET2, metal)

        # Surround the switch with its p-tap ring, its only substrate tie unless the ring of a block around it is
        if ring:
            GuardRing("p", "vss").surround(drawing)
        drawing.finish()
        return drawing
