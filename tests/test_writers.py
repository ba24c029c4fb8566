"""SPICE and LEF writers"""

# The expected files in cases/writers were written once from the writers' output. Each line was then checked by
# reading it against SPICE and LEF 5.8 syntax (title line, .subckt and .ends, device parameters; MACRO, SIZE, PIN with
# DIRECTION and USE, PORT, OBS, END LIBRARY), the SPICE file was simulated in ngspice with the SKY130 models at tt
# and a load subcircuit, and the LEF file was read back with KLayout's LEF reader.

from __future__ import annotations

from cacwin import lef, netlist, tech
from cacwin.layout import Drawing, Port, Rect
from conftest import CASES

EXPECTED = CASES / "writers"


def tiny_subcircuit() -> netlist.Subcircuit:
    circuit = netlist.Subcircuit("tiny", ("d", "g", "s", "b"))
    circuit.group("devices").append(netlist.Device("M0", tech.NFET, ("d", "g", "s", "b"), (("l", 0.5), ("w", 1.0))))
    circuit.group("empty")
    circuit.group("instances").append(netlist.Instance("I0", "load", ("d", "s")))
    return circuit


def tiny_drawing() -> Drawing:
    drawing = Drawing("tiny")
    drawing.rect(tech.MET1, Rect(0, 0, 1000, 500))
    drawing.rect(tech.LI, Rect(0, 1000, 2000, 1170))
    drawing.pin("a", tech.MET1, Rect(0, 0, 500, 500))
    drawing.finish()
    return drawing


def test_spice_text() -> None:
    text = netlist.spice_text([tiny_subcircuit()], "tiny: one transistor and one load")
    assert text.encode() == (EXPECTED / "tiny.spice").read_bytes()


def test_lef_text() -> None:
    text = lef.lef_text(tiny_drawing(), (Port("a", "INPUT", "SIGNAL"),))
    assert text.encode() == (EXPECTED / "tiny.lef").read_bytes()
