"""Two mirrored rows of logic gates"""

from __future__ import annotations

from dataclasses import dataclass
from typing import Protocol

from cacwin import tech
from cacwin.layout import Drawing, Port, Rect, frame
from cacwin.netlist import Subcircuit, instance
from cacwin.primitives.logic import CELL_HEIGHT, NMOS_TOP, NTAP_Y, PMOS_BOTTOM, WIDEST_ROW

# Room at the left end for the n-well's enclosure of the PMOS diffusion, and at the right end for the metal 2
# straps that join the two vss rails and bring vdd to the bottom side
LEFT_END = tech.NWELL_OVER_MV_DIFF - tech.HVI_ENCLOSURE
RIGHT_END = 1200

# Inset of the tap strips from the ends of the n-well
TAP_INSET = tech.NWELL_OVER_MV_DIFF


class Gate(Protocol):
    @property
    def name(self) -> str: ...

    @property
    def ports(self) -> tuple[Port, ...]: ...

    def subcircuit(self) -> Subcircuit: ...

    def draw(self) -> Drawing: ...


@dataclass(frozen=True)
class Member:
    """One gate of a row: its instance name, its cell and its nets by port."""

    name: str
    gate: Gate
    nets: tuple[tuple[str, str], ...]

    def net(self, port: str) -> str:
        return dict(self.nets)[port]


def member(name: str, gate: Gate, nets: dict[str, str]) -> Member:
    return Member(name, gate, tuple(nets.items()))


@dataclass(frozen=True)
class GateRow:
    """Gates side by side in two rows that share the n-well and the vdd rail between them.

    The lower row stands on a p-tap strip under its vss rail, the upper row is flipped under a second one, and
    one n-tap strip under the vdd rail runs between them. The strips are the rows' only ties and reach every
    diffusion within a micrometre or two, so the gates carry no taps. Each gate's pins are metal 2 columns, marked
    as ports of the row when it is signed off alone and otherwise only handed to the block that places it.
    """

    lower: tuple[Member, ...]
    upper: tuple[Member, ...]
    name: str = "gate_row"
    marked: bool = True

    @property
    def ports(self) -> tuple[Port, ...]:
        found: dict[str, Port] = {"vdd": Port("vdd", "INOUT", "POWER"), "vss": Port("vss", "INOUT", "GROUND")}
        for part in self.lower + self.upper:
            for port in part.gate.ports:
                net = part.net(port.name)
                if net not in found:
                    found[net] = Port(net, port.direction, port.use)
        return tuple(found.values())

    def subcircuit(self) -> Subcircuit:
        circuit = Subcircuit(self.name, tuple(port.name for port in self.ports))
        circuit.group("gates").extend(instance(part.name, part.gate, dict(part.nets))
                                      for part in self.lower + self.upper)
        return circuit

    def gate_subcircuits(self) -> list[Subcircuit]:
        """The subcircuit of each kind of gate in the rows, once each, so that the row's netlist stands alone."""
        kinds: dict[str, Subcircuit] = {}
        for part in self.lower + self.upper:
            kinds.setdefault(part.gate.name, part.gate.subcircuit())
        return list(kinds.values())

    def draw(self) -> Drawing:
        drawing = Drawing(self.name)
        kinds: dict[str, Drawing] = {}
        for part in self.lower + self.upper:
            if part.gate.name not in kinds:
                kinds[part.gate.name] = part.gate.draw()

        # Place the lower row upright and the upper row flipped over it
        ends = []
        for parts, flipped in ((self.lower, False), (self.upper, True)):
            x = LEFT_END
            for part in parts:
                cell = kinds[part.gate.name]
                for pin in drawing.place(cell, x, CELL_HEIGHT if flipped else 0, flip=flipped):
                    drawing.pin(part.net(pin.net), pin.layer, pin.rect, self.marked)
                x += frame(cell).width
            ends.append(x)
        end = max(ends) + RIGHT_END
        top = 2 * CELL_HEIGHT

        # Draw the three tap strips with their rails, the implants and the n-well
        rails = {"vss": [_strip(drawing, "p", end, 0), _strip(drawing, "p", end, top - tech.TAP_WIDTH)],
                 "vdd": [_strip(drawing, "n", end, NTAP_Y)]}
        for low, high in ((NMOS_TOP - WIDEST_ROW, NMOS_TOP), (top - NMOS_TOP, top - NMOS_TOP + WIDEST_ROW)):
            drawing.rect(tech.NSDM, Rect(0, low - tech.IMPLANT_ENCLOSURE, end, high + tech.IMPLANT_ENCLOSURE))
            drawing.rect(tech.HVNTM, Rect(0, low - tech.HVNTM_ENCLOSURE, end, high + tech.HVNTM_ENCLOSURE))
        for low, high in ((PMOS_BOTTOM, PMOS_BOTTOM + WIDEST_ROW), (top - PMOS_BOTTOM - WIDEST_ROW, top - PMOS_BOTTOM)):
            drawing.rect(tech.PSDM, Rect(0, low - tech.IMPLANT_ENCLOSURE, end, high + tech.IMPLANT_ENCLOSURE))
        well = Rect(0, PMOS_BOTTOM - tech.NWELL_OVER_MV_DIFF, end, top - PMOS_BOTTOM + tech.NWELL_OVER_MV_DIFF)
        drawing.rect(tech.NWELL, well)

        # Join the two vss rails on metal 2 past the last gate, and bring vdd down to the bottom side beside them
        pad = (tech.VIA1_CUT.size + 2 * tech.VIA1_CUT.above_enclosure) // 2
        lower, upper = rails["vss"]
        x = end - RIGHT_END // 4
        for rail in (lower, upper):
            drawing.via(tech.VIA1_CUT, x, rail.cy)
        drawing.rect(tech.MET2, Rect(x - pad, lower.cy - pad, x + pad, upper.cy + pad))
        x = end - 3 * RIGHT_END // 4
        middle = rails["vdd"][0]
        drawing.via(tech.VIA1_CUT, x, middle.cy)
        strap = drawing.rect(tech.MET2, Rect(x - pad, -tech.HVI_ENCLOSURE, x + pad, middle.cy + pad))
        drawing.pin("vdd", tech.MET2, strap, self.marked)

        # Mark the rails and cover the rows with the thick-oxide marker
        for net, pieces in rails.items():
            for rail in pieces:
                drawing.pin(net, tech.MET1, rail, self.marked)
        bounds = Rect(0, -tech.HVI_ENCLOSURE, end, top + tech.HVI_ENCLOSURE)
        drawing.rect(tech.HVI, bounds)
        drawing.finish(bounds=bounds)
        return drawing


def _strip(drawing: Drawing, kind: str, end: int, y: int) -> Rect:
    """Draw a tap strip along the row at height y, contacted up to its metal 1 rail; returns the rail."""
    licon, mcon = tech.LICON_DIFF, tech.MCON_CUT
    tap = drawing.rect(tech.TAP, Rect(TAP_INSET, y, end - TAP_INSET, y + tech.TAP_WIDTH))
    margin = (tech.TAP_WIDTH - licon.size) // 2
    cuts = drawing.cuts(licon, Rect(tap.x0 + tech.TAP_LICON_END, tap.y0 + margin, tap.x1 - tech.TAP_LICON_END,
                                    tap.y1 - margin), rows=1)
    li = drawing.rect(tech.LI, cuts.grown(licon.above_end, 0))
    vias = drawing.cuts(mcon, li.grown(-mcon.above_end, 0), rows=1)
    rail = drawing.rect(tech.MET1, vias.grown(mcon.above_end, mcon.above_enclosure).union(
        Rect(0, vias.y0 - mcon.above_enclosure, end, vias.y1 + mcon.above_enclosure)))
    drawing.rect(tech.NSDM if kind == "n" else tech.PSDM, tap.grown(tech.IMPLANT_ENCLOSURE))
    return rail
