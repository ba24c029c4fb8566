"""Array of MIM capacitor units"""

from __future__ import annotations

from dataclasses import dataclass

from cacwin import tech
from cacwin.layout import Drawing, Port, Rect
from cacwin.netlist import Device, Subcircuit

PORTS = (Port("top", "INOUT", "ANALOG"), Port("bottom", "INOUT", "ANALOG"))

# Unit spacing, plate margin and the landing strip of the bottom plate
UNIT_SPACE = 1000
PLATE_MARGIN = 200
LANDING = 1000


@dataclass(frozen=True)
class MimArray:
    """Units of cap_mim_m3_1 on one metal 3 bottom plate, their top plates joined by one metal 4 plate."""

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
                                    (("w", self.unit_w), ("l", self.unit_l))))
        return circuit

    def capacitance_ff(self) -> float:
        """Hand value of the array from the kit's area capacitance and edge bias."""
        bias = tech.MIM_EDGE_BIAS_UM
        return tech.MIM_CAP_FF_UM2 * (self.unit_w + bias) * (self.unit_l + bias) * self.columns * self.rows

    def draw(self) -> Drawing:
        drawing = Drawing(self.name)
        width, height = tech.nm(self.unit_w), tech.nm(self.unit_l)
        via = tech.VIA3_CUT
        units = []

        # Draw each unit's top plate, its via3 array and its metal 4
        for row in range(self.rows):
            for column in range(self.columns):
                x, y = column * (width + UNIT_SPACE), row * (height + UNIT_SPACE)
                plate = drawing.rect(tech.CAPM, Rect(x, y, x + width, y + height))
                drawing.cuts(via, plate.grown(-tech.CAPM_VIA3_ENCLOSURE))
                units.append(plate.grown(-(tech.CAPM_VIA3_ENCLOSURE - via.above_enclosure)))

        # Join the top plates with one metal 4 plate, since narrow gaps beside wide metal 4 break met4.5a
        array = units[0]
        for unit in units[1:]:
            array = array.union(unit)
        drawing.rect(tech.MET4, array)

        # Draw the shared bottom plate with a landing strip on its left
        capm = Rect(0, 0, self.columns * (width + UNIT_SPACE) - UNIT_SPACE, self.rows * (height + UNIT_SPACE) - UNIT_SPACE)
        plate = drawing.rect(tech.MET3, Rect(capm.x0 - PLATE_MARGIN - LANDING, capm.y0 - PLATE_MARGIN,
                                             capm.x1 + PLATE_MARGIN, capm.y1 + PLATE_MARGIN))
        drawing.pin("bottom", tech.MET3, Rect(plate.x0, plate.y0, plate.x0 + LANDING, plate.y1))
        drawing.pin("top", tech.MET4, array)
        drawing.finish()
        return drawing
