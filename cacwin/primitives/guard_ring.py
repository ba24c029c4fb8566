"""Tap rings"""

from __future__ import annotations

from dataclasses import dataclass

from cacwin import tech
from cacwin.layout import Drawing, Rect


@dataclass(frozen=True)
class GuardRing:
    """A tap ring whose inner edge is the given rectangle, contacted all round up to a metal 1 ring.

    A p-tap ring ties the substrate, and an n-tap ring ties the n-well that it draws under everything inside.
    """

    kind: str
    net: str

    def draw(self, drawing: Drawing, inner: Rect) -> Rect:
        width = tech.TAP_WIDTH
        outer = inner.grown(width)
        sides = self._frame(inner, outer)
        for side in sides:
            drawing.rect(tech.TAP, side)

        # Contact the ring, keeping the cuts of the sides clear of those of the top and bottom
        licon, mcon = tech.LICON_DIFF, tech.MCON_CUT
        end = max(tech.TAP_LICON_END, (tech.TAP_WIDTH - licon.size) // 2 + licon.above_end)
        margin = (width - licon.size) // 2
        for side in sides[:2]:
            drawing.cuts(licon, Rect(side.x0 + end, side.y0 + margin, side.x1 - end, side.y1 - margin), rows=1)
        for side in sides[2:]:
            clear = licon.space + margin
            drawing.cuts(licon, Rect(side.x0 + margin, side.y0 + clear, side.x1 - margin, side.y1 - clear), columns=1)

        # Strap the ring with li and metal 1
        li_width = licon.size
        li_inner, li_outer = inner.grown(margin), outer.grown(-margin)
        for rect in self._frame(li_inner, li_outer):
            drawing.rect(tech.LI, rect)
        met1_outer = li_outer.grown(mcon.above_enclosure)
        met1_inner = li_inner.grown(-mcon.above_enclosure)
        for index, rect in enumerate(self._frame(li_inner, li_outer)):
            along_x = index < 2
            area = rect.grown(-mcon.above_end, 0) if along_x else rect.grown(0, -(li_width + mcon.space + mcon.above_end))
            drawing.cuts(mcon, area, rows=1 if along_x else None, columns=None if along_x else 1)
        for rect in self._frame(met1_inner, met1_outer):
            drawing.rect(tech.MET1, rect)

        # Implant the tap and mark it thick oxide, with the n-well under an n-tap ring
        implant = tech.NSDM if self.kind == "n" else tech.PSDM
        for rect in self._frame(inner.grown(-tech.IMPLANT_ENCLOSURE), outer.grown(tech.IMPLANT_ENCLOSURE)):
            drawing.rect(implant, rect)
        if self.kind == "n":
            drawing.rect(tech.NWELL, outer.grown(tech.NWELL_OVER_MV_DIFF))
        drawing.rect(tech.HVI, outer.grown(tech.HVI_ENCLOSURE + (tech.NWELL_OVER_MV_DIFF if self.kind == "n" else 0)))
        return outer

    def strip(self, drawing: Drawing, inner: Rect, y: int) -> None:
        """Draw a tap strip from side to side of a ring drawn around inner, at height y, joined to the ring's sides
        on tap and li; its cuts keep clear of the cuts of the sides."""
        licon, width = tech.LICON_DIFF, tech.TAP_WIDTH
        tap = drawing.rect(tech.TAP, Rect(inner.x0 - width, y, inner.x1 + width, y + width))
        margin = (width - licon.size) // 2
        end = max(tech.TAP_LICON_END, margin + licon.above_end) + licon.space + licon.size
        drawing.cuts(licon, Rect(inner.x0 + end, y + margin, inner.x1 - end, y + width - margin), rows=1)
        drawing.rect(tech.LI, Rect(inner.x0 - width + margin, y + margin, inner.x1 + width - margin, y + width - margin))
        drawing.rect(tech.NSDM if self.kind == "n" else tech.PSDM, tap.grown(tech.IMPLANT_ENCLOSURE))

    @staticmethod
    def _frame(inner: Rect, outer: Rect) -> tuple[Rect, Rect, Rect, Rect]:
        return (Rect(outer.x0, outer.y0, outer.x1, inner.y0), Rect(outer.x0, inner.y1, outer.x1, outer.y1),
                Rect(outer.x0, inner.y0, inner.x0, inner.y1), Rect(inner.x1, inner.y0, outer.x1, inner.y1))

    def inner_around(self, drawing: Drawing) -> Rect:
        """The smallest inner edge that keeps everything drawn so far at its spacing from the ring."""
        diff = tech.MV_NDIFF_TO_PTAP if self.kind == "p" else tech.MV_DIFF_TO_TAP
        li = tech.SPACE[tech.LI] - (tech.TAP_WIDTH - tech.LICON_DIFF.size) // 2
        met1 = tech.SPACE[tech.MET1] - (tech.TAP_WIDTH - self.metal_width) // 2
        inner: Rect | None = None
        spaces = ((tech.DIFF, diff), (tech.POLY, tech.POLY_TO_TAP), (tech.LICON, tech.POLY_LICON_TO_DIFF), (tech.LI, li),
                  (tech.MET1, met1))
        for layer, space in spaces:
            region = drawing.region(layer)
            if region.is_empty():
                continue
            box = region.bbox()
            rect = Rect(box.left, box.bottom, box.right, box.top).grown(space)
            inner = rect if inner is None else inner.union(rect)
        if inner is None:
            raise ValueError(f"{drawing.name}: a ring needs something inside it")
        return inner

    def surround(self, drawing: Drawing) -> Rect:
        """Draw the ring around everything drawn so far, mark its left side as the pin of its net and return its
        inner edge."""
        inner = self.inner_around(drawing)
        self.draw(drawing, inner)
        metal = self.metal(inner)
        drawing.pin(self.net, tech.MET1, Rect(metal.x0, metal.y0, metal.x0 + self.metal_width, metal.y1))
        return inner

    @property
    def metal_width(self) -> int:
        return tech.LICON_DIFF.size + 2 * tech.MCON_CUT.above_enclosure

    def metal(self, inner: Rect) -> Rect:
        """The outer edge of the metal 1 ring drawn around inner."""
        margin = (tech.TAP_WIDTH - tech.LICON_DIFF.size) // 2
        return inner.grown(tech.TAP_WIDTH - margin + tech.MCON_CUT.above_enclosure)
