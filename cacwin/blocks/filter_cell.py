"""Discharge-compare-reset filter cell"""

from __future__ import annotations

from dataclasses import dataclass

from cacwin.blocks.comparator import Comparator
from cacwin.layout import Drawing, Port
from cacwin.netlist import Subcircuit, instance
from cacwin.primitives.logic import Inverter, Latch, Nand2, StarvedInverter, Tristate
from cacwin.primitives.mim_array import MimArray
from cacwin.primitives.mirror import Mirror
from cacwin.primitives.switch import ResetSwitch

PORTS = (Port("vdd", "INOUT", "POWER"), Port("vss", "INOUT", "GROUND"), Port("vrs", "INPUT", "ANALOG"),
         Port("vth", "INPUT", "ANALOG"), Port("ssn", "INPUT", "ANALOG"), Port("iref", "INOUT", "ANALOG"),
         Port("div0", "INPUT", "SIGNAL"), Port("div1", "INPUT", "SIGNAL"), Port("vbp", "INPUT", "ANALOG"),
         Port("vbn", "INPUT", "ANALOG"), Port("xsel", "INPUT", "SIGNAL"), Port("ysel", "INPUT", "SIGNAL"),
         Port("ack", "INPUT", "SIGNAL"), Port("passen", "INPUT", "SIGNAL"), Port("pass", "OUTPUT", "SIGNAL"))


@dataclass(frozen=True)
class FilterCell:
    """The timing capacitor with its discharge mirror and reset switch, the comparator and the handshake logic.

    sel is xsel AND ysel. The reset switch closes when ack rises while the cell is selected, and a NAND latch keeps
    it closed, whatever ack does, until sel_hold falls. sel_hold follows sel up at once and down only after a
    starved inverter, biased from vbn, has discharged (about 10 ns), so the switch holds the node at vrs while the
    comparator powers down and its holds settle. The latch is transparent while passen is low and holds the
    comparator's verdict while passen is high, and the tri-state driver puts it on pass while sel is high.
    """

    mirror: Mirror
    capacitor: MimArray
    reset: ResetSwitch
    comparator: Comparator
    inverter: Inverter
    nand: Nand2
    latch: Latch
    driver: Tristate
    hold: StarvedInverter
    name: str = "filter_cell"
    ports: tuple[Port, ...] = PORTS

    def subcircuit(self) -> Subcircuit:
        circuit = Subcircuit(self.name, tuple(port.name for port in self.ports))
        supplies = {"vdd": "vdd", "vss": "vss"}

        # Timing node
        circuit.group("timing node").extend([
            instance("MIRROR", self.mirror, {"iref": "iref", "out": "vcap", "ssn": "ssn", "div0": "div0",
                                              "div1": "div1", "vss": "vss"}),
            instance("CAP", self.capacitor, {"top": "vcap", "bottom": "vss"}),
            instance("RESET", self.reset, {"node": "vcap", "level": "vrs", "gate": "reset", "gate_b": "reset_b",
                                            "vss": "vss"})])
        circuit.group("comparator").append(
            instance("COMPARATOR", self.comparator, {"vcap": "vcap", "vth": "vth", "vbp": "vbp", "vbn": "vbn",
                                                      "sel": "sel", "sel_b": "sel_b", "cmp_out": "cmp_out",
                                                   **supplies}))

        # Select, reset and verdict logic
        circuit.group("handshake logic").extend([
            instance("SELECT", self.nand, {"a": "xsel", "b": "ysel", "out": "sel_b", **supplies}),
            instance("SEL", self.inverter, {"in": "sel_b", "out": "sel", **supplies}),
            instance("HOLD", self.hold, {"in": "sel_b", "out": "sel_hold", "bias": "vbn", **supplies}),
            instance("ACKBUF", self.inverter, {"in": "ack", "out": "ack_b", **supplies}),
            instance("KEEP", self.nand, {"a": "ack_b", "b": "reset_b", "out": "keep", **supplies}),
            instance("ACK", self.nand, {"a": "sel_hold", "b": "keep", "out": "reset_b", **supplies}),
            instance("RESETBUF", self.inverter, {"in": "reset_b", "out": "reset", **supplies}),
            instance("PASSEN", self.inverter, {"in": "passen", "out": "passen_b", **supplies}),
            instance("LATCH", self.latch, {"d": "cmp_out", "qb": "verdict_b", "en": "passen_b", "enb": "passen",
                                            **supplies}),
            instance("DRIVER", self.driver, {"in": "verdict_b", "out": "pass", "en": "sel", "enb": "sel_b",
                                              **supplies})])
        return circuit

    def draw(self) -> Drawing | None:
        """The cell has no layout yet; its schematic is simulated on its own."""
        return None
