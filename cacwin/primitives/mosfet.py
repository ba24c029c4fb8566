"""Thick-oxide transistor rows"""

from __future__ import annotations

from dataclasses import dataclass

from cacwin import tech
from cacwin.layout import Drawing, Rect, snap, with_area
from cacwin.netlist import Device

# Widths of the contacted diffusion between two gates and at the ends of a row
INNER_DIFFUSION = 300
END_DIFFUSION = 300


def mos(name: str, kind: str, drain: str, gate: str, source: str, body: str, w: int, l: int) -> Device:
    model = tech.NFET if kind == "n" else tech.PFET
    return Device(name, model, (drain, gate, source, body), (("l", tech.um(l)), ("w", tech.um(w))))


@dataclass(frozen=True)
class RowShapes:
    """Where a drawn row put its diffusion, its source and drain straps and its gate pads."""

    diffusion: Rect
    straps: tuple[Rect, ...]
    gates: tuple[Rect, ...]
    pads: tuple[Rect | None, ...]


@dataclass(frozen=True)
class FingerRow:
    """Gates side by side across one diffusion, each diffusion between them contacted up to metal 1.

    Gate i lies between diffusions i and i + 1. A gate contacted on the top or bottom ends in a poly pad with
    its licons and li, and a gate marked "" ends in a plain endcap. Every gate is l long unless lengths gives
    each gate its own length, which lets devices in series share a diffusion, and inner is the width of each
    diffusion between two gates and end that of the two at the ends.
    """

    kind: str
    w: int
    l: int
    gates: tuple[str, ...]
    diffusions: tuple[str, ...]
    contacts: tuple[str, ...]
    body: str
    lengths: tuple[int, ...] = ()
    inner: int = INNER_DIFFUSION
    end: int = END_DIFFUSION

    def __post_init__(self) -> None:
        if len(self.diffusions) != len(self.gates) + 1 or len(self.contacts) != len(self.gates):
            raise ValueError("a finger row needs one diffusion more than gates, and one contact side per gate")
        if self.lengths and len(self.lengths) != len(self.gates):
            raise ValueError("a finger row with its own lengths needs one length per gate")

    @property
    def gate_lengths(self) -> tuple[int, ...]:
        return self.lengths or (self.l,) * len(self.gates)

    def devices(self, prefix: str) -> list[Device]:
        return [mos(f"{prefix}{index}", self.kind, self.diffusions[index], gate, self.diffusions[index + 1],
                    self.body, self.w, length)
                for index, (gate, length) in enumerate(zip(self.gates, self.gate_lengths))]

    @property
    def width(self) -> int:
        return 2 * self.end + sum(self.gate_lengths) + (len(self.gates) - 1) * self.inner

    @property
    def pad_reach(self) -> int:
        """How far a gate pad reaches beyond the diffusion edge."""
        return tech.POLY_LICON_TO_DIFF + tech.LICON_DIFF.size + tech.POLY_LICON_ENCLOSURE

    def draw(self, drawing: Drawing, x: int, y: int) -> RowShapes:
        """Draw the row with its diffusion's lower left corner at (x, y)."""
        diffusion = drawing.rect(tech.DIFF, Rect(x, y, x + self.width, y + self.w))
        licon, mcon = tech.LICON_DIFF, tech.MCON_CUT

        # Place the gates and the diffusion between them
        edges, position = [], x + self.end
        for length in self.gate_lengths:
            edges.append((position, position + length))
            position += length + self.inner
        spans = [(x, edges[0][0])] + [(edges[i][1], edges[i + 1][0]) for i in range(len(edges) - 1)]
        spans.append((edges[-1][1], x + self.width))

        # Contact each diffusion and strap it with li and metal 1
        straps = []
        contact_area = Rect(0, y + licon.below_end, 0, y + self.w - licon.below_end)
        for left, right in spans:
            middle = snap((left + right) // 2)
            column = Rect(middle - licon.size // 2, contact_area.y0, middle - licon.size // 2 + licon.size, contact_area.y1)
            cuts = drawing.cuts(licon, column, columns=1)
            li = drawing.rect(tech.LI, cuts.grown(0, licon.above_end))
            vias = drawing.cuts(mcon, li, columns=1)
            strap = with_area(vias.grown(mcon.above_enclosure, mcon.above_end), tech.MIN_AREA[tech.MET1])
            straps.append(drawing.rect(tech.MET1, strap))

        # Draw each gate with its pad or endcap
        gates, pads = [], []
        reach = self.pad_reach
        for (left, right), side in zip(edges, self.contacts):
            y0 = y - (reach if side == "bottom" else tech.POLY_ENDCAP)
            y1 = y + self.w + (reach if side == "top" else tech.POLY_ENDCAP)
            gates.append(drawing.rect(tech.POLY, Rect(left, y0, right, y1)))
            pads.append(self._pad(drawing, left, right, y, side))

        # Open the nitride over each side's gate contacts in one strip
        for side in ("top", "bottom"):
            sided = [pad for pad, at in zip(pads, self.contacts) if pad is not None and at == side]
            if sided:
                strip = Rect(sided[0].x0, sided[0].y0, sided[-1].x1, sided[0].y1)
                drawing.rect(tech.NPC, strip.grown(tech.NPC_LICON_ENCLOSURE - tech.LICON_DIFF.above_end, tech.NPC_LICON_ENCLOSURE))

        # Cover the row with its implant and the thick-oxide markers
        implant = diffusion.grown(tech.IMPLANT_ENCLOSURE)
        drawing.rect(tech.NSDM if self.kind == "n" else tech.PSDM, implant)
        drawing.rect(tech.HVI, diffusion.grown(tech.HVI_ENCLOSURE))
        if self.kind == "n":
            drawing.rect(tech.HVNTM, diffusion.grown(tech.HVNTM_ENCLOSURE))
        return RowShapes(diffusion, tuple(straps), tuple(gates), tuple(pads))

    def _pad(self, drawing: Drawing, left: int, right: int, y: int, side: str) -> Rect | None:
        if side not in ("top", "bottom"):
            return None
        licon = tech.LICON_DIFF
        if side == "top":
            cut_y0 = y + self.w + tech.POLY_LICON_TO_DIFF
        else:
            cut_y0 = y - tech.POLY_LICON_TO_DIFF - licon.size
        row = Rect(left + tech.POLY_LICON_ENCLOSURE, cut_y0, right - tech.POLY_LICON_ENCLOSURE, cut_y0 + licon.size)
        cuts = drawing.cuts(licon, row, rows=1)
        return drawing.rect(tech.LI, cuts.grown(licon.above_end, 0))


def gate_contact(drawing: Drawing, pad: Rect, gate: Rect) -> Rect:
    """Bring a gate's li pad up to metal 1 that keeps clear of the straps beside the gate."""
    mcon = tech.MCON_CUT
    strap_half = tech.LICON_DIFF.size // 2 + mcon.above_enclosure
    clear = tech.SPACE[tech.MET1] + mcon.above_enclosure - (INNER_DIFFUSION // 2 - strap_half)
    area = Rect(gate.x0 + clear, pad.y0, gate.x1 - clear, pad.y1)

    # Narrow the row of mcons to the pad where it would overhang it, as on a long gate whose licons space closer
    pitch = mcon.size + mcon.space
    span = (area.width - mcon.size) // pitch * pitch + mcon.size
    start = snap(area.cx - span // 2)
    if start < pad.x0 or start + span > pad.x1:
        area = Rect(max(area.x0, pad.x0), area.y0, min(area.x1, pad.x1), area.y1)
    vias = drawing.cuts(mcon, area, rows=1)
    return drawing.rect(tech.MET1, with_area(vias.grown(mcon.above_enclosure, mcon.above_end), tech.MIN_AREA[tech.MET1]))


def gate_pin(drawing: Drawing, net: str, pad: Rect, gate: Rect) -> Rect:
    """Bring a gate's li pad up to a metal 1 pin that keeps clear of the straps beside the gate."""
    metal = gate_contact(drawing, pad, gate)
    drawing.pin(net, tech.MET1, metal)
    return metal


def riser(drawing: Drawing, cx: int, y0: int, y1: int) -> Rect:
    """Run a metal 1 wire up or down from y0 at x = cx and drop a via onto metal 2 at y1."""
    half = (tech.LICON_DIFF.size + 2 * tech.MCON_CUT.above_enclosure) // 2
    if y0 != y1:
        drawing.rect(tech.MET1, Rect(cx - half, min(y0, y1), cx + half, max(y0, y1)))
    return drawing.via(tech.VIA1_CUT, cx, y1, horizontal=False)
