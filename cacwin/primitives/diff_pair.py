"""PMOS input pair of the comparator"""

from __future__ import annotations

from dataclasses import dataclass

from cacwin import tech
from cacwin.layout import Drawing, Port, Rect, track
from cacwin.netlist import Subcircuit
from cacwin.primitives.guard_ring import GuardRing
from cacwin.primitives.mosfet import FingerRow, gate_pin, riser

PORTS = (Port("inp", "INPUT", "ANALOG"), Port("inn", "INPUT", "ANALOG"), Port("outp", "OUTPUT", "ANALOG"),
         Port("outn", "OUTPUT", "ANALOG"), Port("tail", "INOUT", "ANALOG"), Port("vdd", "INOUT", "POWER"))

# Clearances from the finger row to its routing and ring
TRACK_PITCH = 500
TRACK_CLEARANCE = 300


@dataclass(frozen=True)
class DiffPair:
    """Two PMOS sides of w x l, each split into fingers, in a common-centroid row with dummies at both ends.

    Side a (gate inp, drain outp) takes the outer fingers and side b (gate inn, drain outn) the inner ones, so both
    centroids fall on the middle of the row and each side has as many fingers of either current direction. Where
    each outer group holds an odd number of fingers, the dummies sit against side a's drain and tail.
    """

    w: float
    l: float
    fingers: int
    name: str = "diff_pair"
    ports: tuple[Port, ...] = PORTS

    def pattern(self) -> str:
        """Finger order from left to right: d for a dummy, a and b for the two sides."""
        quarter = self.fingers // 2
        return "d" + "a" * quarter + "b" * self.fingers + "a" * (self.fingers - quarter) + "d"

    def row(self) -> FingerRow:
        gate_net = {"a": "inp", "b": "inn", "d": "vdd"}
        drain_net = {"a": "outp", "b": "outn"}
        pattern = self.pattern()
        gates = tuple(gate_net[finger] for finger in pattern)

        # Alternate tail and drain along the row, so each drain lies between two fingers of one side. An outer
        # group of an odd number of fingers starts with side a's drain against the left dummy, which keeps every
        # finger between tail and its drain.
        diffusions = ["tail", "outp" if self.fingers // 2 % 2 else "tail"]
        for finger in pattern[1:-1]:
            diffusions.append(drain_net[finger] if diffusions[-1] == "tail" else "tail")
        diffusions.append("tail")
        contacts = tuple("bottom" if finger == "b" else "top" for finger in pattern)
        return FingerRow("p", tech.nm(self.w / self.fingers), tech.nm(self.l), gates, tuple(diffusions), contacts, "vdd")

    def subcircuit(self) -> Subcircuit:
        circuit = Subcircuit(self.name, tuple(port.name for port in self.ports))
        row = self.row()
        pattern = self.pattern()
        devices = row.devices("M")
        for label, kind in (("side a", "a"), ("side b", "b"), ("dummies", "d")):
            members = circuit.group(label)
            members += [device for device, finger in zip(devices, pattern) if finger == kind]
        return circuit

    def draw(self) -> Drawing:
        drawing = Drawing(self.name)
        row = self.row()
        shapes = row.draw(drawing, 0, 0)
        top, bottom = row.w + row.pad_reach, -row.pad_reach

        # Route the drains up to their tracks and the sources down to the tail track
        tracks = {"outp": top + TRACK_CLEARANCE, "outn": top + TRACK_CLEARANCE + TRACK_PITCH,
                  "tail": bottom - TRACK_CLEARANCE}
        ends = shapes.diffusion.x0, shapes.diffusion.x1
        for net, y in tracks.items():
            drawing.pin(net, tech.MET2, track(drawing, ends[0], ends[1], y))
        for strap, net in zip(shapes.straps, row.diffusions):
            riser(drawing, strap.cx, strap.cy, tracks[net])

        # Join each side's gate pads and bring each gate net up to a metal 1 pin
        for net in ("inp", "inn"):
            pads = [pad for pad, name in zip(shapes.pads, row.gates) if name == net and pad is not None]
            line = drawing.rect(tech.LI, Rect(pads[0].x0, pads[0].y0, pads[-1].x1, pads[0].y1))
            gate_pin(drawing, net, line, shapes.gates[row.gates.index(net)])

        # Tie the dummy gates to the ring
        ring = GuardRing("n", "vdd")
        inner = ring.inner_around(drawing)
        for pad, gate in zip(shapes.pads, row.gates):
            if gate == "vdd" and pad is not None:
                drawing.rect(tech.LI, Rect(pad.x0, pad.y0, pad.x1, inner.y1 + tech.TAP_WIDTH // 2))

        # Surround the pair with its n-tap ring, which is the only tie of the well
        ring.draw(drawing, inner)
        metal = ring.metal(inner)
        drawing.pin("vdd", tech.MET1, Rect(metal.x0, metal.y0, metal.x0 + ring.metal_width, metal.y1))
        drawing.finish()
        return drawing
