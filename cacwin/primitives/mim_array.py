"""Array of MIM capacitor units"""

from __future__ import annotations

from dataclasses import dataclass

from cacwin import tech
from cacwin.layout import Drawing, Port, Rect
from cacwin.netlist import Device, Subcircuit

PORTS = (Port("top", "INOUT", "ANALOG"), Port("bottom", "INOUT", "ANALOG"))

# Unit spacing, plate margin, the landing strip of the bottom plate and the width of the top plate bridges
UNIT_SPACE = 1000
PLATE_MARGIN = 200
LANDING = 1000
BRIDGE = 400


@dataclass(frozen=True)
class MimArray:
    """Units of cap_mim_m3_1 on one metal 3 bottom plate, their top plates joined by narrow metal 4.

    Each top plate is contacted by one column of via3 under a metal 4 strip, so little metal 4 lies over the
    bottom plate and the wiring between the plates stays small.
    """

    unit_w: float
    unit_l: float
    columns: int
    rows: int
    name: str = "mim_array"
    ports: tuple[Port, ...] = PORTS

    def subcircuit(self) -> Subcircuit:
        circuit = Subcircuit(self.name, tuple(port.name for port in self.ports))
        units = circuit.group("units")
        for row in range(self.rows):
            for column in range(self.columns):
                units.append(Device(f"C{row}{column}", tech.MIM, ("top", "bottom"),
                                    (("w", tech.um(tech.nm(self.unit_w))), ("l", tech.um(tech.nm(self.unit_l))))))
        return circuit

    def capacitance_ff(self) -> float:
        """Hand value of the array from the kit's area capacitance and edge bias."""
        bias = tech.MIM_EDGE_BIAS_UM
        return tech.MIM_CAP_FF_UM2 * (self.unit_w + bias) * (self.unit_l + bias) * self.columns * self.rows

    def draw(self) -> Drawing:
        drawing = Drawing(self.name)
        width, height = tech.nm(self.unit_w), tech.nm(self.unit_l)
        via = tech.VIA3_CUT

        # Draw each unit's top plate with one column of via3 up its middle
        strips = []
        for row in range(self.rows):
            for column in range(self.columns):
                x, y = column * (width + UNIT_SPACE), row * (height + UNIT_SPACE)
                plate = drawing.rect(tech.CAPM, Rect(x, y, x + width, y + height))
                inside = plate.grown(-tech.CAPM_VIA3_ENCLOSURE)
                cuts = drawing.cuts(via, Rect(inside.cx - via.size // 2, inside.y0, inside.cx - via.size // 2 + via.size, inside.y1),
                                    columns=1)
                strips.append(drawing.rect(tech.MET4, cuts.grown(via.above_enclosure)))

        # Join the strips with metal 4 across each row and up the first column
        for row in range(self.rows):
            first, last = strips[row * self.columns], strips[row * self.columns + self.columns - 1]
            drawing.rect(tech.MET4, Rect(first.x0, first.cy - BRIDGE // 2, last.x1, first.cy + BRIDGE // 2))
        left = [strips[row * self.columns] for row in range(self.rows)]
        drawing.rect(tech.MET4, Rect(left[0].x0, left[0].y0, left[0].x1, left[-1].y1))

        # Draw the shared bottom plate with a landing strip on its left
        capm = Rect(0, 0, self.columns * (width + UNIT_SPACE) - UNIT_SPACE, self.rows * (height + UNIT_SPACE) - UNIT_SPACE)
        plate = drawing.rect(tech.MET3, Rect(capm.x0 - PLATE_MARGIN - LANDING, capm.y0 - PLATE_MARGIN,
                                             capm.x1 + PLATE_MARGIN, capm.y1 + PLATE_MARGIN))
        drawing.pin("bottom", tech.MET3, Rect(plate.x0, plate.y0, plate.x0 + LANDING, plate.y1))
        drawing.pin("top", tech.MET4, strips[0])
        drawing.finish()
        return drawing
