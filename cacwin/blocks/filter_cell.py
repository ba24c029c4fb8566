"""Discharge-compare-reset filter cell"""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from cacwin import tech
from cacwin.blocks.comparator import SWITCHED, Comparator
from cacwin.layout import (STACK_PAD, Drawing, Pin, Port, Rect, box, by_net, centred, frame, metal4, pack,
                           pins_by_net, placed_pins, stack)
from cacwin.netlist import Instance, Subcircuit, instance
from cacwin.primitives.gate_row import GateRow, Member, member
from cacwin.primitives.logic import CELL_HEIGHT, Inverter, Latch, Nand2, StarvedInverter, Tristate
from cacwin.primitives.mim_array import MimArray
from cacwin.primitives.mirror import Mirror
from cacwin.primitives.switch import ResetSwitch

PORTS = (Port("vdd", "INOUT", "POWER"), Port("vss", "INOUT", "GROUND"), Port("vrs", "INPUT", "ANALOG"),
         Port("vth", "INPUT", "ANALOG"), Port("ssn", "INPUT", "ANALOG"), Port("iref", "INOUT", "ANALOG"),
         Port("div0", "INPUT", "SIGNAL"), Port("div1", "INPUT", "SIGNAL"), Port("vbp", "INPUT", "ANALOG"),
         Port("vbn", "INPUT", "ANALOG"), Port("xsel", "INPUT", "SIGNAL"), Port("ysel", "INPUT", "SIGNAL"),
         Port("ack", "INPUT", "SIGNAL"), Port("passen", "INPUT", "SIGNAL"), Port("pass", "OUTPUT", "SIGNAL"))

# Gate rows from left to right: the lower row faces the comparator and holds its sequencing and output buffer
LOWER_ROW = ("BUF0", "BUF1", "SELECT", "SEL", "ENABLE", "DELAY0", "DELAY1", "READY", "READYBUF")
UPPER_ROW = ("PASSEN", "LATCH", "DRIVER", "HOLD", "ACK", "KEEP", "ACKBUF", "RESETBUF")

# Nets that leave the gate rows at the left side as ports, and nets that drop to the comparator's tracks
LEFT_PORTS = ("xsel", "ysel", "ack", "passen", "pass")
COMPARATOR_NETS = ("sel", "sel_b", "ready", "ready_b", "enable_b", "second", "vbn")

# Left margin, which carries vss on metal 1 from the mirror's ring to the gate rows and vcap on metal 2 from its
# bus on metal 4 to the comparator's input
MARGIN = 800
VSS_WIDTH = 300
VCAP_X = 500

# Spacings that the floorplan keeps: a tap in an n-well to a p-tap, a MIM to metal 3 that is not its bottom
# plate, and metal 3 and metal 4 and MIMs of the comparator to those of the tier under it
NTAP_TO_PTAP = 760
MIM_TO_METAL3 = 1340
WIDE_SPACE = 400
CLEARANCES = ((tech.MET3, WIDE_SPACE), (tech.MET4, WIDE_SPACE), (tech.CAPM, MIM_TO_METAL3))
HEIGHT_STEP = 100

# Metal widths: risers on metal 2, the pads of via2, port pins, and the gate rows' tracks on metal 3 with their
# pitch and their distance from the rows' shared rail and outer rails
RISER = tech.VIA1_CUT.size + 2 * tech.VIA1_CUT.above_enclosure
VIA2_PAD = tech.VIA2_CUT.size + 2 * tech.VIA2_CUT.above_enclosure
PORT_LENGTH = 500
TRACK = VIA2_PAD
TRACK_PITCH = TRACK + tech.SPACE[tech.MET3]
ZONE_INSET = 200
MIN_TRACK = 750

# Pitch of the metal 4 drops and jumpers, and the step by which a drop looks for a free place
DROP_PITCH = STACK_PAD + tech.SPACE[tech.MET4]
DROP_STEP = 50

# How far past the comparator's side and its metal 3 vbn may drop onto its port wire, where a large replica MIM
# covers its track
VBN_BEYOND = 2 * DROP_PITCH

# Step and count of the places along a gate pin of the tier where its exit is tried
EXIT_STEP = 50
EXIT_STEPS = 160

# Room between the left margin's risers and the gate rows, and a height above every block, to which a drop's
# clearance is checked
LOGIC_CLEAR = 400
ABOVE = 1_000_000

# Shift of the node's riser off the switch's node pin, away from the via2 of the dummy's gate beside it
NODE_SHIFT = 60


@dataclass(frozen=True)
class FilterCell:
    """The timing capacitor with its discharge mirror and reset switch, the comparator and the handshake logic.

    sel is xsel AND ysel. The reset switch closes when ack rises while the cell is selected, and a NAND latch keeps
    it closed, whatever ack does, until sel_hold falls. sel_hold follows sel up at once and down only after a
    starved inverter, biased from vbn, has discharged (about 6 ns), so the switch holds the node at vrs while the
    comparator powers down and its holds settle. The latch is transparent while passen is low and holds the
    comparator's verdict while passen is high, and the tri-state driver puts it on pass while sel is high.
    """

    mirror: Mirror
    capacitor: MimArray
    reset: ResetSwitch
    comparator: Comparator
    inverter: Inverter
    delay: Inverter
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
                                                      "sel": "sel", "sel_b": "sel_b", "ready": "ready",
                                                      "ready_b": "ready_b", "enable_b": "enable_b",
                                                      "second": "second", **supplies}))

        # Comparator output buffer and sequencing
        inverter, delay = self.inverter, self.delay
        circuit.group("comparator output buffer").extend([
            instance("BUF0", inverter, {"in": "second", "out": "second_b", **supplies}),
            instance("BUF1", inverter, {"in": "second_b", "out": "cmp_out", **supplies})])
        circuit.group("comparator sequencing").extend([
            instance("ENABLE", inverter, {"in": "sel", "out": "enable_b", **supplies}),
            instance("DELAY0", delay, {"in": "sel", "out": "delayed_b", **supplies}),
            instance("DELAY1", delay, {"in": "delayed_b", "out": "sel_delayed", **supplies}),
            instance("READY", self.nand, {"a": "sel", "b": "sel_delayed", "out": "ready_b", **supplies}),
            instance("READYBUF", inverter, {"in": "ready_b", "out": "ready", **supplies})])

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

    def gate_rows(self) -> GateRow:
        """The gate rows of the cell, drawn with their pins unmarked for the cell to route."""
        parts = {element.name: element for element in self.subcircuit().elements() if isinstance(element, Instance)}
        gates = {cell.name: cell for cell in (self.inverter, self.delay, self.nand, self.latch, self.driver, self.hold)}

        def row(names: tuple[str, ...]) -> tuple[Member, ...]:
            return tuple(member(name, gates[parts[name].cell], dict(zip((port.name for port in
                                                                        gates[parts[name].cell].ports),
                                                                       parts[name].nets)))
                         for name in names)

        return GateRow(row(LOWER_ROW), row(UPPER_ROW), name=f"{self.name}_gates", marked=False)

    def draw(self) -> Drawing:
        drawing = Drawing(self.name)
        tier_cell = self.mirror.draw(beside=self.reset.draw(ring=False))
        capacitor_cell = self.capacitor.draw()
        logic_cell = self.gate_rows().draw()

        # Place the MIM over the mirror's array, right of the stack on the output track and clear of the reset
        # switch's stacks, or where it is too wide for that, left of the tier, which then moves right
        local_tier = by_net(tier_cell.pins)
        capm, plate = box(capacitor_cell, tech.CAPM), box(capacitor_cell, tech.MET3)
        out_x = local_tier["out"].rect.x0 + STACK_PAD // 2
        over = out_x + STACK_PAD // 2 + max(MIM_TO_METAL3 - capm.x0, WIDE_SPACE - plate.x0)
        switch_x = min(pin.rect.x0 for net, pin in local_tier.items() if net in ("node", "level", "gate", "gate_b"))
        if over + capm.x1 + MIM_TO_METAL3 + STACK_PAD // 2 <= switch_x:
            tier_x, capacitor_x = 0, over
            capacitor_y = max(0, frame(tier_cell).height - frame(capacitor_cell).height)
        else:
            capacitor_x = VCAP_X + STACK_PAD // 2 + max(MIM_TO_METAL3 - capm.x0, WIDE_SPACE - plate.x0)
            tier_x, capacitor_y = capacitor_x + plate.x1 + WIDE_SPACE, 0
        tier = by_net(drawing.place(tier_cell, tier_x, 0))
        capacitor = by_net(drawing.place(capacitor_cell, capacitor_x, capacitor_y))
        over_tier = capacitor_y + frame(capacitor_cell).height > frame(tier_cell).height
        tier_tap = box(tier_cell, tech.TAP).moved(tier_x, 0)
        out, tier_ring = tier["out"].rect, tier["vss"].rect

        # Tie the MIM's bottom plate to the top side of the tier's ring, or to the vss strap under it
        bottom = capacitor["bottom"].rect
        ring_y = tier_tap.y1 - tech.TAP_WIDTH // 2 if tier_x == 0 else tier_ring.y0 + VSS_WIDTH // 2
        if not bottom.y0 <= ring_y <= bottom.y1:
            raise ValueError(f"{self.name}: the MIM's bottom plate does not reach the tier's ring")
        drawing.via(tech.VIA2_CUT, bottom.cx, ring_y)
        drawing.via(tech.VIA1_CUT, bottom.cx, ring_y)

        # Join vcap on metal 4: the output track and the MIM's top plate on one line, which runs on as a bus to the
        # left margin, where it drops to metal 2; a tier right of the MIM reaches the margin on its track
        top = capacitor["top"].rect
        line_y = out.cy
        if tier_x == 0:
            stack(drawing, tier_x + out_x, line_y)
        else:
            drawing.rect(tech.MET2, Rect(VCAP_X - RISER // 2, out.y0, out.x1, out.y1))
        metal4(drawing, [(VCAP_X, line_y), (top.cx, line_y), (top.cx, top.cy)])
        stack(drawing, VCAP_X, line_y)
        drawing.label("vcap", tech.MET4, VCAP_X, line_y)

        # Reach the switch's node on metal 2, from the end of the output track up to the first height whose way to
        # the node is free and then beside the switch, which keeps the metal 4 over the switch free for the drops
        # to its gates
        self._node_riser(drawing, tier, frame(tier_cell).height)

        # Choose where each net drops from the gate rows, to the comparator's tracks and to the reset switch's
        # gates, from the rows' pins and a first drawing of the comparator, whose width and lower channel do not
        # depend on the drops
        probe = self.comparator.draw()
        ring = _only(pins_by_net(probe.pins), "vdd", tech.MET1)
        strap = _only(pins_by_net(logic_cell.pins), "vdd", tech.MET2)
        logic_x = max(MARGIN + LOGIC_CLEAR, min(frame(probe).width - frame(logic_cell).width,
                                               ring.x1 - RISER - strap.cx) + MARGIN)
        comparator_x = max(MARGIN, logic_x + strap.cx + RISER - ring.x1)
        local = pins_by_net(placed_pins(logic_cell, logic_x, 0))
        lowest = max(tier_tap.y1 + NTAP_TO_PTAP - box(probe, tech.TAP).y0,
                     capacitor_y + frame(capacitor_cell).height + MIM_TO_METAL3 if over_tier else 0)
        comparator_y = self._comparator_height(drawing, probe, comparator_x, lowest)
        fixed = {"reset": tier["gate"].rect, "reset_b": tier["gate_b"].rect}
        verticals = self._verticals(drawing, local, fixed, probe, comparator_x, comparator_y)
        switched = {net: x - comparator_x for net, x in verticals.items() if net in SWITCHED}

        # Place the comparator over the tier, its pair's n-tap clear of the tier's p-tap ring and its metal clear
        # of the tier's metal 3, metal 4 and MIM, and over a MIM that stands taller than the tier, so that the drops
        # to it keep clear of the MIM; it stands where the first drawing stood, since the drops change only its
        # metal 2
        comparator_cell = self.comparator.draw(switched)
        comparator = pins_by_net(drawing.place(comparator_cell, comparator_x, comparator_y))
        right = max(comparator_x + frame(comparator_cell).width, tier_x + frame(tier_cell).width,
                    verticals["vbn"] + STACK_PAD)

        # Rise from the vcap bus to the comparator's input on metal 2, and bring vth to the left side
        vcap = comparator["vcap"][0].rect
        drawing.rect(tech.MET2, Rect(VCAP_X - RISER // 2, line_y - STACK_PAD // 2, VCAP_X + RISER // 2, vcap.y1))
        drawing.rect(tech.MET2, Rect(VCAP_X - RISER // 2, vcap.y0, vcap.x1, vcap.y1))
        vth = _only(comparator, "vth", tech.MET2)
        drawing.pin("vth", tech.MET2, drawing.rect(tech.MET2, Rect(0, vth.y0, vth.x1, vth.y1)))
        wires = {}
        for net in ("vbp", "vbn"):
            track = _only(comparator, net, tech.MET2)
            wires[net] = drawing.rect(tech.MET2, Rect(track.x0, track.y0, right, track.y1))
            drawing.pin(net, tech.MET2, Rect(right - PORT_LENGTH, track.y0, right, track.y1))

        # Bring the tier's inputs out: iref and ssn to the left side, vrs and the div bits to the right side
        self._tier_ports(drawing, tier, right, line_y)

        # Place the gate rows over the comparator at its right side, their p-tap strip clear of its rings, and
        # route them
        comparator_top = comparator_y + box(comparator_cell, tech.TAP).y1
        logic_y = comparator_top + NTAP_TO_PTAP - tech.HVI_ENCLOSURE
        logic = pins_by_net(drawing.place(logic_cell, logic_x, logic_y))
        targets = {net: wires[net] if net == "vbn" else _track(comparator, net) for net in COMPARATOR_NETS}
        targets |= {"reset": tier["gate"].rect, "reset_b": tier["gate_b"].rect}
        self._route_logic(drawing, logic, logic_y + tech.HVI_ENCLOSURE, verticals, targets)

        # Supplies: vss up the left margin from the tier's ring to the lower gate row, tied to the comparator's
        # rings on the way, and vdd from the rows' shared rail to the left side and down to the comparator
        lower_vss = min((pin.rect for pin in logic["vss"]), key=lambda rect: rect.y0)
        drawing.rect(tech.MET1, Rect(0, tier_ring.y0, tier_ring.x1, tier_ring.y0 + VSS_WIDTH))
        riser = drawing.rect(tech.MET1, Rect(0, tier_ring.y0, VSS_WIDTH, lower_vss.y1))
        drawing.rect(tech.MET1, Rect(0, lower_vss.y0, lower_vss.x0, lower_vss.y1))
        tie = _only(comparator, "vss", tech.MET1)
        drawing.rect(tech.MET1, Rect(0, tie.cy - VSS_WIDTH // 2, tie.x1, tie.cy + VSS_WIDTH // 2))
        drawing.pin("vss", tech.MET1, Rect(0, riser.y0, VSS_WIDTH, riser.y0 + PORT_LENGTH))
        rail = _only(logic, "vdd", tech.MET1)
        drawing.pin("vdd", tech.MET1, drawing.rect(tech.MET1, Rect(0, rail.y0, rail.x1, rail.y1)))
        strap, ring = _only(logic, "vdd", tech.MET2), _only(comparator, "vdd", tech.MET1)
        if not ring.x0 + RISER <= strap.cx <= ring.x1 - RISER:
            raise ValueError(f"{self.name}: the gate rows' vdd strap misses the comparator's PMOS ring")
        landing = ring.y0 + RISER // 2
        drawing.rect(tech.MET2, Rect(strap.x0, landing - RISER // 2, strap.x1, strap.y1))
        drawing.via(tech.VIA1_CUT, strap.cx, landing)

        # Cover the cell with the thick-oxide marker, which every device here needs
        drawing.rect(tech.HVI, drawing.extent())
        drawing.finish()
        return drawing

    def _node_riser(self, drawing: Drawing, tier: dict[str, Pin], top: int) -> None:
        out, node = tier["out"].rect, tier["node"].rect
        riser_x = node.x1 - RISER // 2 + NODE_SHIFT
        own = db.Region()
        for rect in (out, node):
            own.insert(db.Box(rect.x0, rect.y0, rect.x1, rect.y1))
        obstacles = drawing.region(tech.MET2).not_interacting(own)
        for net in ("gate", "gate_b"):
            pin = tier[net].rect
            pad = centred(pin.cx, pin.cy, tech.VIA2_CUT.size, tech.VIA2_CUT.size).grown(tech.VIA2_CUT.below_end,
                                                                                          tech.VIA2_CUT.below_end)
            obstacles.insert(db.Box(pad.x0, pad.y0, pad.x1, pad.y1))
        for y in range(out.cy, top - RISER, EXIT_STEP):
            path = [Rect(out.x1 - RISER, out.cy, out.x1, y + RISER // 2),
                    Rect(out.x1 - RISER, y - RISER // 2, riser_x + RISER // 2, y + RISER // 2),
                    Rect(riser_x - RISER // 2, min(node.y0, y), riser_x + RISER // 2, max(node.y1, y))]
            shapes = db.Region()
            for rect in path:
                shapes.insert(db.Box(rect.x0, rect.y0, rect.x1, rect.y1))
            if (shapes.sized(tech.SPACE[tech.MET2]) & obstacles).is_empty():
                for rect in path:
                    drawing.rect(tech.MET2, rect)
                return
        raise ValueError(f"{self.name}: the reset switch's node finds no way to the output track")

    def _tier_ports(self, drawing: Drawing, tier: dict[str, Pin], right: int, line_y: int) -> None:
        """Bring iref and ssn out to the left side on metal 2 under the vcap bus, and div0, div1 and vrs to the
        right side, each on metal 2 where that is free and else on metal 3."""
        iref, ssn = tier["iref"].rect, tier["ssn"].rect
        for rect in (iref, ssn):
            if rect.y1 + tech.SPACE[tech.MET2] > line_y - STACK_PAD // 2:
                raise ValueError(f"{self.name}: the tier's inputs must lie under its output track")
        drawing.pin("iref", tech.MET2, drawing.rect(tech.MET2, Rect(0, iref.y0, iref.x0 + PORT_LENGTH, iref.y1)))
        ssn_x = ssn.x0 + RISER
        drawing.via(tech.VIA1_CUT, ssn_x, ssn.cy)
        drawing.pin("ssn", tech.MET2, drawing.rect(tech.MET2, Rect(0, ssn.cy - RISER // 2, ssn_x, ssn.cy + RISER // 2)))

        # The drops to the switch's gates will land on stacks with metal 3 pads there
        pads = db.Region()
        for net in ("gate", "gate_b"):
            pin = tier[net].rect
            pad = Rect(pin.cx, pin.cy, pin.cx, pin.cy).grown(STACK_PAD // 2, STACK_PAD * 3 // 4)
            pads.insert(db.Box(pad.x0, pad.y0, pad.x1, pad.y1))
        for net, source in (("div0", "div0"), ("div1", "div1"), ("vrs", "level")):
            self._exit(drawing, net, tier[source], right, pads)

    def _exit(self, drawing: Drawing, net: str, placed: Pin, right: int, pads: db.Region) -> None:
        """Run a pin of the tier straight to the right side, on metal 2 where that crosses no other metal 2, else on
        metal 3 clear of metal 3, the stacks to come and the MIMs. The pin may be lengthened up or down first, to a
        height where its vias keep clear of the metal beside it."""
        pin, on_metal1 = placed.rect, placed.layer == tech.MET1
        via1, via2 = tech.VIA1_CUT, tech.VIA2_CUT
        own = db.Region(db.Box(pin.x0, pin.y0, pin.x1, pin.y1))
        metal1 = drawing.region(tech.MET1).not_interacting(own)
        metal2 = drawing.region(tech.MET2)
        if not on_metal1:
            metal2 = metal2.not_interacting(own)
        metal3 = drawing.region(tech.MET3) + pads
        reach = drawing.region(tech.CAPM).sized(MIM_TO_METAL3)

        def clear(shapes: list[Rect], obstacles: db.Region, space: int) -> bool:
            region = db.Region()
            for rect in shapes:
                region.insert(db.Box(rect.x0, rect.y0, rect.x1, rect.y1))
            return (region.sized(space) & obstacles).is_empty()

        steps = [0] + [sign * step * EXIT_STEP for step in range(1, EXIT_STEPS + 1) for sign in (1, -1)]
        for offset in steps:
            y = pin.cy + offset
            cut = centred(pin.cx, y, via1.size, via1.size)
            strip = Rect(pin.x0, min(pin.y0, y), pin.x1, max(pin.y1, y))
            lower = [strip, cut.grown(via1.below_enclosure, via1.below_end)]
            if on_metal1 and not clear(lower, metal1, tech.SPACE[tech.MET1]):
                continue
            landing = cut.grown(via1.above_end, via1.above_enclosure) if on_metal1 else strip
            wire = Rect(pin.cx, y - RISER // 2, right, y + RISER // 2)
            if clear([landing, wire], metal2, tech.SPACE[tech.MET2]):
                layer = tech.MET2
            else:
                cut2 = centred(pin.cx, y, via2.size, via2.size)
                wire = Rect(pin.cx - VIA2_PAD // 2, y - VIA2_PAD // 2, right, y + VIA2_PAD // 2)
                if not (clear([landing, cut2.grown(via2.below_enclosure, via2.below_end)], metal2, tech.SPACE[tech.MET2])
                        and clear([wire], metal3, tech.SPACE[tech.MET3]) and clear([wire], reach, 0)):
                    continue
                layer = tech.MET3
            if on_metal1:
                drawing.cuts(via1, cut)
                for rect in lower:
                    drawing.rect(tech.MET1, rect)
            drawing.rect(tech.MET2, landing)
            if layer == tech.MET3:
                drawing.via(via2, pin.cx, y, horizontal=False)
            drawing.rect(layer, wire)
            drawing.pin(net, layer, Rect(right - PORT_LENGTH, wire.y0, right, wire.y1))
            return
        raise ValueError(f"{self.name}: {net} finds no way from the tier to the right side")

    def _verticals(self, drawing: Drawing, pins: dict[str, list[Pin]], fixed: dict[str, Rect], probe: Drawing,
                   shift: int, height: int) -> dict[str, int]:
        """Where each metal 4 drop and jumper of the gate rows runs: drops at the reset switch's gates, on the
        comparator's vbn track clear of its metal 3, under their drivers for the comparator's switching tracks, and
        jumpers between the rows for the nets with pins in both, every one a metal 4 pitch from the others.

        pins are the rows' pins placed at their final x, at any height, and (shift, height) is the comparator's
        place. Every drop keeps clear of the metal 4 and the MIMs drawn under the comparator from its landing up.
        """
        taken: dict[str, int] = {}
        signals = {net: found for net, found in pins.items() if net not in ("vdd", "vss")}
        middle = min(pin.rect.y0 for found in signals.values() for pin in found) + CELL_HEIGHT
        left = min(pin.rect.x0 for found in signals.values() for pin in found)
        right = max(pin.rect.x1 for found in signals.values() for pin in found)
        metal = drawing.region(tech.MET4).sized(tech.SPACE[tech.MET4]) + \
            drawing.region(tech.CAPM).sized(MIM_TO_METAL3 + STACK_PAD // 2) + \
            drawing.region(tech.MET3).sized(WIDE_SPACE + STACK_PAD // 2)
        metal += probe.region(tech.MET4).moved(shift, height).sized(tech.SPACE[tech.MET4])
        probed = pins_by_net(probe.pins)
        lowest = min(_track(probed, net).cy for net in SWITCHED)
        landings = {net: height + lowest for net in SWITCHED}
        landings |= {net: target.cy for net, target in fixed.items()}

        # Keep the landings on the comparator's tracks clear of its metal 3 that stands at their heights, as far as a
        # MIM's plate needs: vbn's in the channel under the devices and the others anywhere in the channel over them
        track = _only(probed, "vbn", tech.MET2)
        landings["vbn"] = height + track.cy
        reach = STACK_PAD // 2 + MIM_TO_METAL3
        highest = max(_track(probed, net).cy for net in SWITCHED)
        bands = {"vbn": (track.cy, track.cy), **{net: (lowest, highest) for net in SWITCHED}}
        boxes = [polygon.bbox() for polygon in probe.region(tech.MET3).each()]

        def free(net: str, x: int) -> bool:
            if any(abs(x - other) < DROP_PITCH for other in taken.values()):
                return False
            if net in bands:
                low, high = bands[net]
                if any(box.left - reach < x - shift < box.right + reach and box.bottom - reach < high and
                       low < box.top + reach for box in boxes):
                    return False
            bottom = landings.get(net, ABOVE)
            line = db.Region(db.Box(x - STACK_PAD // 2, bottom - STACK_PAD, x + STACK_PAD // 2, ABOVE))
            return (line & metal).is_empty()

        def place(net: str, preferred: int, low: int, high: int) -> None:
            for step in range(2 * max(0, high - low) // DROP_STEP + 2):
                x = preferred + (step + 1) // 2 * DROP_STEP * (1 if step % 2 else -1)
                if low <= x <= high and free(net, x):
                    taken[net] = x
                    return
            raise ValueError(f"{self.name}: {net} finds no place to drop from the gate rows")

        for net, target in fixed.items():
            place(net, target.cx, target.cx, target.cx)
        place("vbn", right, shift + track.x0, shift + max([track.x1] + [box.right + reach for box in boxes]) + VBN_BEYOND)
        for net in SWITCHED:
            lower = [pin.rect.cx for pin in signals[net] if pin.rect.cy < middle]
            if not lower:
                raise ValueError(f"{self.name}: no gate of the lower row has a pin on {net}")
            place(net, min(lower), left, right)
        for net, found in signals.items():
            rows = {pin.rect.cy < middle for pin in found}
            if rows == {True, False} and net not in taken:
                place(net, min(pin.rect.cx for pin in found if pin.rect.cy > middle), left, right)
        return taken

    def _route_logic(self, drawing: Drawing, pins: dict[str, list[Pin]], y0: int, verticals: dict[str, int],
                     targets: dict[str, Rect]) -> None:
        """Route the gate rows over the cells on metal 3 tracks, joined by the metal 4 drops and jumpers, with the
        ports on their tracks at the left side.

        y0 is the bottom of the lower row's p-tap strip. Each row has its own tracks over its height, and every
        pin of a row reaches its net's track on its own metal 2 column.
        """
        zones = ((y0 + ZONE_INSET, y0 + CELL_HEIGHT - ZONE_INSET),
                 (y0 + CELL_HEIGHT + ZONE_INSET, y0 + 2 * CELL_HEIGHT - ZONE_INSET))
        count = (zones[0][1] - zones[0][0] - TRACK) // TRACK_PITCH + 1
        signals = {net: found for net, found in pins.items() if net not in ("vdd", "vss")}

        def row_of(pin: Pin) -> int:
            return 0 if pin.rect.cy < y0 + CELL_HEIGHT else 1

        # Give each net a track in every row where it has pins, spanning its pins, its drop and its port
        reach = (tech.VIA3_CUT.size + 2 * tech.VIA3_CUT.below_end) // 2
        spans: list[dict[str, tuple[int, int]]] = [{}, {}]
        for net, found in signals.items():
            for row in (0, 1):
                xs = [pin.rect.cx for pin in found if row_of(pin) == row]
                if not xs:
                    continue
                if net in verticals:
                    xs.append(verticals[net])
                start = 0 if net in LEFT_PORTS else min(xs) - reach
                end = max(max(xs) + reach, start + MIN_TRACK)
                spans[row][net] = (start, end)
        heights: list[dict[str, int]] = [{}, {}]
        for row in (0, 1):
            order = tuple(sorted(spans[row], key=lambda net: (spans[row][net][0], net)))
            for net, index in pack(spans[row], order, tech.SPACE[tech.MET3]).items():
                if index >= count:
                    raise ValueError(f"{self.name}: the {('lower', 'upper')[row]} gate row needs more than {count} "
                                     "tracks")
                heights[row][net] = zones[row][0] + TRACK // 2 + index * TRACK_PITCH

        # Draw the tracks, and rise to each from its pins on their own columns
        half = tech.VIA2_CUT.size // 2 + tech.VIA2_CUT.below_end
        for row in (0, 1):
            for net, (start, end) in spans[row].items():
                y = heights[row][net]
                track = drawing.rect(tech.MET3, Rect(start, y - TRACK // 2, end, y + TRACK // 2))
                if net in LEFT_PORTS:
                    drawing.pin(net, tech.MET3, Rect(0, track.y0, PORT_LENGTH, track.y1))
                for pin in signals[net]:
                    if row_of(pin) == row:
                        rect = pin.rect
                        drawing.rect(tech.MET2, Rect(rect.x0, min(rect.y0, y - half), rect.x1, max(rect.y1, y + half)))
                        drawing.via(tech.VIA2_CUT, rect.cx, y, horizontal=False)

        # Draw the drops and jumpers, landing on every track of their net and on their target
        for net, x in verticals.items():
            levels = [heights[row][net] for row in (0, 1) if net in heights[row]]
            for y in levels:
                drawing.via(tech.VIA3_CUT, x, y)
            if net in targets:
                target = targets[net]
                if not target.x0 <= x <= target.x1:
                    raise ValueError(f"{self.name}: {net} drops beside its target {target} at {x}")
                stack(drawing, x, target.cy)
                levels.append(target.cy)
            metal4(drawing, [(x, min(levels)), (x, max(levels))])

    def _comparator_height(self, drawing: Drawing, comparator: Drawing, x: int, lowest: int) -> int:
        """The lowest height, from lowest up, at which the comparator placed at x keeps its metal 3, metal 4 and MIM
        at their spacings from those of the tier drawn under it, and a MIM of either from the other's metal 3."""
        band = {layer: drawing.region(layer) for layer, _ in CLEARANCES}
        own = {layer: comparator.region(layer) for layer, _ in CLEARANCES}
        y = lowest
        while True:
            shift = db.Trans(x, y)
            clear = True
            for layer, space in CLEARANCES:
                if not (own[layer].transformed(shift).sized(space) & band[layer]).is_empty():
                    clear = False
            reach = own[tech.CAPM].transformed(shift).sized(MIM_TO_METAL3)
            if not (reach & band[tech.MET3]).is_empty() or \
                    not (own[tech.MET3].transformed(shift) & band[tech.CAPM].sized(MIM_TO_METAL3)).is_empty():
                clear = False
            if clear:
                return y
            y += HEIGHT_STEP


def _only(pins: dict[str, list[Pin]], net: str, layer: tech.Layer) -> Rect:
    """The one pin of a net on a layer."""
    found = [pin.rect for pin in pins.get(net, []) if pin.layer == layer]
    if len(found) != 1:
        raise ValueError(f"expected one pin of {net} on {layer.name}, found {len(found)}")
    return found[0]


def _track(pins: dict[str, list[Pin]], net: str) -> Rect:
    """The highest metal 2 pin of a switching net of the comparator, which is its track in the channel over the
    devices."""
    found = [pin.rect for pin in pins.get(net, []) if pin.layer == tech.MET2]
    if not found:
        raise ValueError(f"the comparator has no metal 2 pin on {net}")
    return max(found, key=lambda rect: rect.cy)
