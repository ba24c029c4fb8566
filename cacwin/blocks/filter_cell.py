"""Discharge-compare-reset filter cell"""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from cacwin import tech
from cacwin.blocks.comparator import Comparator
from cacwin.layout import STACK_PAD, Drawing, Pin, Port, Rect, box, by_net, frame, metal4, placed_pins, stack
from cacwin.netlist import Instance, Subcircuit, instance
from cacwin.primitives.logic import Inverter, Latch, Nand2, StarvedInverter, Tristate
from cacwin.primitives.mim_array import MimArray
from cacwin.primitives.mirror import Mirror
from cacwin.primitives.switch import ResetSwitch

PORTS = (Port("vdd", "INOUT", "POWER"), Port("vss", "INOUT", "GROUND"), Port("vrs", "INPUT", "ANALOG"),
         Port("vth", "INPUT", "ANALOG"), Port("ssn", "INPUT", "ANALOG"), Port("iref", "INOUT", "ANALOG"),
         Port("div0", "INPUT", "SIGNAL"), Port("div1", "INPUT", "SIGNAL"), Port("vbp", "INPUT", "ANALOG"),
         Port("vbn", "INPUT", "ANALOG"), Port("xsel", "INPUT", "SIGNAL"), Port("ysel", "INPUT", "SIGNAL"),
         Port("ack", "INPUT", "SIGNAL"), Port("passen", "INPUT", "SIGNAL"), Port("pass", "OUTPUT", "SIGNAL"))

# Gate rows from left to right: the lower row is flipped so that its n-wells meet the comparator's
LOWER_ROW = ("LATCH", "PASSEN", "DRIVER", "SELECT", "SEL", "HOLD")
UPPER_ROW = ("ACKBUF", "KEEP", "ACK", "RESETBUF")

# Nets that leave the channel at the left side as ports
LEFT_PORTS = ("passen", "pass", "ack", "xsel", "ysel")

# The comparator and the gate rows start at MARGIN, leaving the left margin to vss on metal 1 and to risers: vcap
# on metal 2 and sel on metal 3
MARGIN = 800
VCAP_X = 300
SELECT_X = 350
VSS_WIDTH = 300

# Spacing of the pair's n-tap from the mirror's p-tap ring, and of the switch's ring from the mirror's
NTAP_TO_PTAP = 760
TAP_SPACE = 270

# Metal widths: metal 1 and metal 2 wires, supply straps, risers on metal 2, and the pads of via2
WIRE = tech.LICON_DIFF.size + 2 * tech.MCON_CUT.above_enclosure
POWER_WIRE = 300
RISER = tech.VIA1_CUT.size + 2 * tech.VIA1_CUT.above_enclosure
VIA2_PAD = tech.VIA2_CUT.size + 2 * tech.VIA2_CUT.above_enclosure
PORT_LENGTH = 500

# Channel between the gate rows: metal 1 tracks as high as a via1's metal 1 pad is wide, at a pitch that keeps
# the pads' ends apart, crossed by the pins' metal 2 columns
TRACK_WIDTH = tech.VIA1_CUT.size + 2 * tech.VIA1_CUT.below_enclosure
VIA1_LENGTH = tech.VIA1_CUT.size + 2 * tech.VIA1_CUT.below_end
TRACK_PITCH = VIA1_LENGTH + tech.SPACE[tech.MET1]
COLUMN_SPACE = tech.SPACE[tech.MET2]

# Heights of the vcap bus over div0 and of div1's metal 3 over the bus, which keep the metal 3 apart
BUS_OVER_DIV = 880
BUS_TO_DIV = 880
OUT_INSET = 100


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

    def draw(self) -> Drawing:
        drawing = Drawing(self.name)
        mirror_cell, capacitor_cell, switch_cell = self.mirror.draw(), self.capacitor.draw(), self.reset.draw()
        comparator_cell = self.comparator.draw()
        mirror_tap, capm = box(mirror_cell, tech.TAP), box(capacitor_cell, tech.CAPM)

        # Place the mirror at the origin and the MIM over it, clear of the stacks at the mirror's output and div
        # pins, level with the mirror's top or standing on its bottom where it is taller
        mirror = by_net(drawing.place(mirror_cell, 0, 0))
        out, div0, div1 = mirror["out"].rect, mirror["div0"].rect, mirror["div1"].rect
        line_y = out.cy
        out_x = out.x0 + STACK_PAD // 2 + OUT_INSET
        stacks_x = max(out_x, div0.cx, div1.cx) + STACK_PAD // 2
        capacitor_x = stacks_x + max(MIM_TO_METAL3 - capm.x0, WIDE_SPACE)
        capacitor_y = max(0, frame(mirror_cell).height - frame(capacitor_cell).height)
        capacitor = by_net(drawing.place(capacitor_cell, capacitor_x, capacitor_y))
        capm = capm.moved(capacitor_x, capacitor_y)

        # Place the reset switch at the right side, mirrored so that its node faces the MIM, with its node on the
        # line of the mirror's output, clear of the mirror's ring and of the MIM's reach, and at least as far
        # right as the comparator's right side
        switch_width = frame(switch_cell).width
        switch_local = by_net(switch_cell.pins)
        nearest = min(switch_width - pin.rect.cx for pin in switch_local.values() if pin.layer == tech.MET2)
        cells = self._gate_cells()
        lower_width = sum(frame(cells[name]).width for name in LOWER_ROW)
        switch_x = max(mirror_tap.x1 + TAP_SPACE - (switch_width - box(switch_cell, tech.TAP).x1),
                       capm.x1 + MIM_TO_METAL3 + STACK_PAD // 2 - nearest,
                       MARGIN + frame(comparator_cell).width - switch_width,
                       MARGIN + lower_width + RIGHT_ROOM - switch_width)

        # Keep the switch's gate stacks, which reset and reset_b reach from the channel, clear of vbn's riser
        vbn_x = MARGIN + by_net(comparator_cell.pins)["vbn"].rect.x0 + VBN_INSET
        gates = [switch_width - switch_local[port].rect.cx for port in ("gate", "gate_b")]
        if any(abs(switch_x + offset - vbn_x) < RISER_CLEAR for offset in gates):
            switch_x = max(switch_x, vbn_x + RISER_CLEAR - min(gates))
        switch_y = line_y - switch_local["node"].rect.cy
        switch = by_net(drawing.place(switch_cell, switch_x, switch_y, mirror=True))
        right = switch_x + switch_width

        # Join vcap on metal 4: the mirror's output, the MIM's top plate and the switch's node on one line, and a
        # bus from the output to the left margin, where it drops to metal 2
        node, top = switch["node"].rect, capacitor["top"].rect
        stack(drawing, out_x, line_y)
        stack(drawing, node.cx, node.cy)
        metal4(drawing, [(out_x, line_y), (node.cx, line_y)])
        metal4(drawing, [(top.cx, line_y), (top.cx, top.cy)])
        bus_y = div0.cy + BUS_OVER_DIV
        metal4(drawing, [(out_x, line_y), (out_x, bus_y), (VCAP_X, bus_y)])
        stack(drawing, VCAP_X, bus_y)
        drawing.label("vcap", tech.MET4, node.cx, line_y)

        # Tie the MIM's bottom plate to the mirror's top ring
        bottom = capacitor["bottom"].rect
        ring_y = mirror_tap.y1 - tech.TAP_WIDTH // 2
        if not bottom.y0 <= ring_y <= bottom.y1 or bottom.cx > mirror_tap.x1 - tech.TAP_WIDTH:
            raise ValueError(f"{self.name}: the MIM's bottom plate does not reach the mirror's ring")
        drawing.via(tech.VIA2_CUT, bottom.cx, ring_y)
        drawing.via(tech.VIA1_CUT, bottom.cx, ring_y)

        # Bring the mirror's inputs out to the left side: ssn and iref on metal 2, and the div bits on metal 3,
        # div1 lowered below the replica capacitor's reach
        ssn = mirror["ssn"].rect
        ssn_x = ssn.x0 + RISER
        drawing.via(tech.VIA1_CUT, ssn_x, ssn.cy)
        drawing.pin("ssn", tech.MET2, drawing.rect(tech.MET2, Rect(0, ssn.cy - RISER // 2, ssn_x, ssn.cy + RISER // 2)))
        iref = mirror["iref"].rect
        drawing.pin("iref", tech.MET2, drawing.rect(tech.MET2, Rect(0, iref.y0, iref.x0 + PORT_LENGTH, iref.y1)))
        for net, pin, y in (("div0", div0, div0.cy), ("div1", div1, bus_y + BUS_TO_DIV)):
            drawing.via(tech.VIA1_CUT, pin.cx, pin.cy, horizontal=False)
            if y != pin.cy:
                drawing.rect(tech.MET2, Rect(pin.cx - RISER // 2, min(y, pin.cy), pin.cx + RISER // 2, max(y, pin.cy)))
            drawing.via(tech.VIA2_CUT, pin.cx, y)
            wire = drawing.rect(tech.MET3, Rect(0, y - VIA2_PAD // 2, pin.cx, y + VIA2_PAD // 2))
            drawing.pin(net, tech.MET3, Rect(0, wire.y0, PORT_LENGTH, wire.y1))

        # Take vrs from the switch to the right side, and tie the switch's ring to the mirror's on metal 1, filling
        # the implant between the rings where they stand close
        level = switch["level"].rect
        vrs = drawing.rect(tech.MET2, Rect(level.x0, level.y0, right, level.y1))
        drawing.pin("vrs", tech.MET2, Rect(right - PORT_LENGTH, vrs.y0, right, vrs.y1))
        ring, mirror_ring = switch["vss"].rect, mirror["vss"].rect
        switch_left = switch_x + (switch_x + switch_width - ring.x1)
        drawing.rect(tech.MET1, Rect(frame(mirror_cell).width - mirror_ring.x1, ring.y0, switch_left + WIRE,
                                     ring.y0 + WIRE))
        local_tap = box(switch_cell, tech.TAP)
        tap_left = switch_x + switch_width - local_tap.x1
        if tap_left - mirror_tap.x1 < 2 * tech.IMPLANT_ENCLOSURE + IMPLANT_SPACE:
            drawing.rect(tech.PSDM, Rect(mirror_tap.x1, switch_y + local_tap.y0 - tech.IMPLANT_ENCLOSURE, tap_left,
                                         switch_y + local_tap.y1 + tech.IMPLANT_ENCLOSURE))

        # Place the comparator over the band, its pair's n-tap clear of the mirror's ring and its metal clear of
        # the band's metal 3, metal 4 and MIM, and rise from the vcap bus to its input on metal 2
        comparator_y = self._comparator_height(drawing, comparator_cell,
                                               mirror_tap.y1 + NTAP_TO_PTAP - box(comparator_cell, tech.TAP).y0)
        comparator_pins = drawing.place(comparator_cell, MARGIN, comparator_y)
        comparator = {pin.net: pin for pin in comparator_pins if pin.layer != tech.MET3}
        vcap = comparator["vcap"].rect
        drawing.rect(tech.MET2, Rect(VCAP_X - RISER // 2, bus_y - STACK_PAD // 2, VCAP_X + RISER // 2, vcap.y1))
        drawing.rect(tech.MET2, Rect(VCAP_X - RISER // 2, vcap.y0, vcap.x1, vcap.y1))
        comparator_right = MARGIN + frame(comparator_cell).width

        # Bring the comparator's left pins to the left side, and its vbp and vbn pins are on the right side
        vth = comparator["vth"].rect
        drawing.pin("vth", tech.MET2, drawing.rect(tech.MET2, Rect(0, vth.y0, vth.x1, vth.y1)))
        for net in ("vbp", "vbn"):
            pin = comparator[net].rect
            wire = drawing.rect(tech.MET2, Rect(pin.x0, pin.y0, right, pin.y1))
            drawing.pin(net, tech.MET2, Rect(right - PORT_LENGTH, wire.y0, right, wire.y1))

        # Stack the gate rows over the comparator and route them
        comparator_top = comparator_y + frame(comparator_cell).height
        wells = comparator_cell.region(tech.NWELL) & db.Region(db.Box(0, frame(comparator_cell).height - WELL_PROBE,
                                                                      comparator_right, frame(comparator_cell).height))
        gate_row = (MARGIN + wells.bbox().left, MARGIN + wells.bbox().right)
        top_y, vss_top = self._draw_logic(drawing, comparator, comparator_pins, switch, comparator_top, gate_row,
                                          right)

        # Run vss up the left margin from the mirror's ring past the comparator's gate row to the lower gate row
        vss = comparator["vss"].rect
        riser = drawing.rect(tech.MET1, Rect(0, mirror_ring.y0, VSS_WIDTH, vss_top))
        drawing.rect(tech.MET1, Rect(0, vss.y0, vss.x1, vss.y1))
        drawing.pin("vss", tech.MET1, Rect(0, riser.y0, VSS_WIDTH, riser.y0 + PORT_LENGTH))

        # Cover the cell with the thick-oxide marker, which every device here needs
        drawing.rect(tech.HVI, Rect(0, 0, right, top_y))
        drawing.finish()
        return drawing

    def _draw_logic(self, drawing: Drawing, comparator: dict[str, Pin], comparator_pins: list[Pin],
                    switch: dict[str, Pin], base: int, gate_row: tuple[int, int], right: int) -> tuple[int, int]:
        """Place the two gate rows over the comparator with a routing channel between them, wire them and tie
        their supplies; returns the cell's top and the top of the lower row's vss rail."""
        cells = self._gate_cells()
        nets = self._instance_nets()
        height = frame(cells["SEL"]).height

        # Place the lower row flipped over the comparator, starting at the margin
        columns: list[_Column] = []
        supplies: dict[str, list[Rect]] = {"vdd": [], "vss": []}
        x = MARGIN
        lower_end = 0
        for name in LOWER_ROW:
            for pin in drawing.place(cells[name], x, base, flip=True):
                net = nets[name][pin.net]
                if pin.layer != tech.MET2:
                    supplies[net].append(pin.rect)
                elif net != "cmp_out":
                    columns.append(_Column(net, pin.rect, upper=False))
                else:
                    latch_d = pin.rect
            x += frame(cells[name]).width
            lower_end = x
        lower_vss_top = max(rect.y1 for rect in supplies["vss"])
        lower_vdd = min(rect.y0 for rect in supplies["vdd"])

        # Join cmp_out from the comparator's top straight into the latch's input
        cmp_out = comparator["cmp_out"].rect
        if (cmp_out.x0, cmp_out.x1) != (latch_d.x0, latch_d.x1):
            raise ValueError(f"{self.name}: the comparator's cmp_out does not line up with the latch's input")
        drawing.rect(tech.MET2, Rect(cmp_out.x0, cmp_out.y0, cmp_out.x1, latch_d.y0))
        drawing.label("cmp_out", tech.MET2, cmp_out.cx, cmp_out.cy)

        # Choose where vbn rises from the comparator's pin, clear of the comparator's metal 3, of the lower row's
        # columns and of the switch's gate stacks, and place the upper row as far right as it stays clear of them
        risers = [switch["gate"].rect.cx, switch["gate_b"].rect.cx]
        vbn_x = self._vbn_riser(drawing, comparator["vbn"].rect, [column.rect.cx for column in columns] + risers,
                                base, right)
        upper_width = sum(frame(cells[name]).width for name in UPPER_ROW)
        upper_x = right - RIGHT_GAP - upper_width
        while True:
            probe: list[_Column] = []
            x = upper_x
            for name in UPPER_ROW:
                for pin in placed_pins(cells[name], x, 0):
                    if pin.layer == tech.MET2:
                        probe.append(_Column(nets[name][pin.net], pin.rect, upper=True))
                x += frame(cells[name]).width
            if all(abs(column.rect.cx - riser) >= RISER_CLEAR for column in probe for riser in risers + [vbn_x]):
                break
            upper_x -= tech.GRID * 10
            if upper_x < MARGIN:
                raise ValueError(f"{self.name}: the upper gate row finds no place clear of the switch's risers")
        exits = self._exits(switch, vbn_x, self._sel_b_column(comparator_pins).cx)
        tracks = _assign(columns + probe, exits)
        first = lower_vss_top + RAIL_EXTRA + tech.SPACE[tech.MET1] + VIA1_LENGTH // 2
        heights = {net: first + index * TRACK_PITCH for net, index in tracks.items()}
        channel_top = max(heights.values()) + VIA1_LENGTH // 2 + tech.SPACE[tech.MET1]

        # Place the upper row with its vss rail clear of the top track
        upper_vss = min(pin.rect.y0 for pin in cells["SEL"].pins if pin.net == "vss")
        upper_y = channel_top + RAIL_EXTRA - upper_vss
        x = upper_x
        upper_end = upper_x + upper_width
        upper_supplies: dict[str, list[Rect]] = {"vdd": [], "vss": []}
        for name in UPPER_ROW:
            for pin in drawing.place(cells[name], x, upper_y):
                net = nets[name][pin.net]
                if pin.layer != tech.MET2:
                    upper_supplies[net].append(pin.rect)
                else:
                    columns.append(_Column(net, pin.rect, upper=True))
            x += frame(cells[name]).width
        top_y = upper_y + height + RAIL_EXTRA

        # Draw each net's track, and run each column to its track
        spans: dict[str, list[int]] = {net: [] for net in tracks}
        for column in columns:
            spans[column.net].append(column.rect.cx)
        for net, xs in exits.items():
            spans[net].extend(xs)
        for net, y in heights.items():
            x0, x1 = min(spans[net]), max(spans[net])
            drawing.rect(tech.MET1, Rect(x0 - TRACK_WIDTH // 2, y - TRACK_WIDTH // 2, x1 + TRACK_WIDTH // 2,
                                         y + TRACK_WIDTH // 2))
        for column in columns:
            y = heights[column.net]
            rect = column.rect
            if column.upper:
                drawing.rect(tech.MET2, Rect(rect.x0, y - VIA1_LENGTH // 2, rect.x1, rect.y0))
            else:
                drawing.rect(tech.MET2, Rect(rect.x0, rect.y1, rect.x1, y + VIA1_LENGTH // 2))
            drawing.via(tech.VIA1_CUT, rect.cx, y, horizontal=False)

        # Ports on the left side
        for net in LEFT_PORTS:
            y = heights[net]
            drawing.pin(net, tech.MET1, Rect(0, y - TRACK_WIDTH // 2, PORT_LENGTH, y + TRACK_WIDTH // 2))

        # sel down the margin on metal 3 to the comparator's pin, and sel_b on metal 4 onto the top of the
        # comparator's own sel_b column on metal 3
        y, target = heights["sel"], comparator["sel"].rect
        drawing.via(tech.VIA1_CUT, SELECT_X, y, horizontal=False)
        drawing.rect(tech.MET2, Rect(SELECT_X - RISER // 2, target.y0, target.x1, target.y1))
        drawing.via(tech.VIA2_CUT, SELECT_X, y, horizontal=False)
        drawing.via(tech.VIA2_CUT, SELECT_X, target.cy)
        drawing.rect(tech.MET3, Rect(SELECT_X - VIA2_PAD // 2, target.cy - VIA2_PAD // 2, SELECT_X + VIA2_PAD // 2,
                                     y + VIA2_PAD // 2))
        y, sel_b = heights["sel_b"], self._sel_b_column(comparator_pins)
        landing = sel_b.y1 - tech.VIA3_CUT.size // 2 - tech.VIA3_CUT.below_end
        drawing.via(tech.VIA1_CUT, sel_b.cx, y, horizontal=False)
        stack(drawing, sel_b.cx, y)
        drawing.via(tech.VIA3_CUT, sel_b.cx, landing, horizontal=False)
        metal4(drawing, [(sel_b.cx, y), (sel_b.cx, landing)])

        # vbn down to the comparator's pin on metal 3
        vbn = comparator["vbn"].rect
        x_vbn = exits["vbn"][0]
        drawing.via(tech.VIA1_CUT, x_vbn, heights["vbn"], horizontal=False)
        drawing.via(tech.VIA2_CUT, x_vbn, heights["vbn"], horizontal=False)
        drawing.via(tech.VIA2_CUT, x_vbn, vbn.cy)
        drawing.rect(tech.MET3, Rect(x_vbn - VIA2_PAD // 2, vbn.cy - VIA2_PAD // 2, x_vbn + VIA2_PAD // 2,
                                     heights["vbn"] + VIA2_PAD // 2))

        # reset and reset_b down to the switch's gates on metal 4
        for net, port in (("reset", "gate"), ("reset_b", "gate_b")):
            target = switch[port].rect
            y = heights[net]
            drawing.via(tech.VIA1_CUT, target.cx, y, horizontal=False)
            stack(drawing, target.cx, y)
            stack(drawing, target.cx, target.cy)
            metal4(drawing, [(target.cx, y), (target.cx, target.cy)])

        # Rails: the lower row's vdd at its bottom, joined to the comparator's top rail, and its vss at its top;
        # the upper row's vss at its bottom and vdd at its top
        blocked = [column.rect.cx for column in columns] + exits["vbn"] + exits["reset"] + exits["reset_b"]
        vdd_x, vss_x = _free_x(blocked, lower_end, 2)
        lower_vdd_rail = drawing.rect(tech.MET1, Rect(MARGIN, lower_vdd - RAIL_EXTRA, vdd_x + POWER_WIRE,
                                                      lower_vdd + WIRE))
        lower_vss_rail = drawing.rect(tech.MET1, Rect(0, lower_vss_top - WIRE, vss_x + POWER_WIRE,
                                                      lower_vss_top + RAIL_EXTRA))
        upper_vss = min(rect.y0 for rect in upper_supplies["vss"])
        upper_vdd = max(rect.y1 for rect in upper_supplies["vdd"])
        upper_vss_rail = drawing.rect(tech.MET1, Rect(min(upper_x, vss_x - POWER_WIRE), upper_vss - RAIL_EXTRA,
                                                      max(upper_end, vss_x + POWER_WIRE), upper_vss + WIRE))
        vdd_rail = drawing.rect(tech.MET1, Rect(0, upper_vdd - WIRE, max(upper_end, vdd_x + POWER_WIRE),
                                                upper_vdd + RAIL_EXTRA))
        drawing.pin("vdd", tech.MET1, Rect(0, vdd_rail.y0, PORT_LENGTH, vdd_rail.y1))
        comparator_vdd = comparator["vdd"].rect
        joints = range(gate_row[0] + GATE_RING, gate_row[1] - GATE_RING - POWER_WIRE, JOINT_PITCH)
        for joint in joints:
            drawing.rect(tech.MET1, Rect(joint, comparator_vdd.y0, joint + POWER_WIRE, lower_vdd_rail.y1))
        drawing.rect(tech.NWELL, Rect(gate_row[0], base - WELL_GAP, min(gate_row[1], lower_end), base + WELL_GAP))

        # Join the rows' vss across the channel on metal 2 and their vdd on metal 4
        drawing.via(tech.VIA1_CUT, vss_x, lower_vss_rail.cy)
        drawing.via(tech.VIA1_CUT, vss_x, upper_vss_rail.cy)
        drawing.rect(tech.MET2, Rect(vss_x - RISER // 2, lower_vss_rail.y0, vss_x + RISER // 2, upper_vss_rail.y1))
        for y in (lower_vdd_rail.cy, vdd_rail.cy):
            drawing.via(tech.VIA1_CUT, vdd_x, y)
            stack(drawing, vdd_x, y)
        metal4(drawing, [(vdd_x, lower_vdd_rail.cy), (vdd_x, vdd_rail.cy)])
        return top_y, lower_vss_top

    def _comparator_height(self, drawing: Drawing, comparator: Drawing, lowest: int) -> int:
        """The lowest height, from lowest up, at which the comparator's metal 3, metal 4 and MIM keep their spacings
        from those of the band drawn under it, and a MIM of either from the other's metal 3."""
        band = {layer: drawing.region(layer) for layer, _ in CLEARANCES}
        own = {layer: comparator.region(layer) for layer, _ in CLEARANCES}
        y = lowest
        while True:
            shift = db.Trans(MARGIN, y)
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

    @staticmethod
    def _sel_b_column(pins: list[Pin]) -> Rect:
        """The comparator's sel_b column on metal 3, which rises from its pin at the left side."""
        columns = [pin.rect for pin in pins if pin.net == "sel_b" and pin.layer == tech.MET3]
        if len(columns) != 1:
            raise ValueError("the comparator must mark exactly one sel_b column on metal 3")
        return columns[0]

    def _vbn_riser(self, drawing: Drawing, pin: Rect, columns: list[int], top: int, right: int) -> int:
        """The first place along vbn's pin, from its inner end toward the right side, where a metal 3 riser keeps
        its spacing from the metal 3 and the MIMs drawn so far and its pads keep clear of the columns and the other
        risers."""
        metal, mims = drawing.region(tech.MET3), drawing.region(tech.CAPM).sized(MIM_TO_METAL3)
        x = pin.x0 + VBN_INSET
        while x <= right - VBN_INSET:
            riser = db.Box(x - VIA2_PAD // 2, pin.cy - VIA2_PAD // 2, x + VIA2_PAD // 2, top)
            reach = riser.enlarged(WIDE_SPACE, WIDE_SPACE)
            if (metal & db.Region(reach)).is_empty() and (mims & db.Region(riser)).is_empty() and \
                    all(abs(x - other) >= RISER_CLEAR for other in columns):
                return x
            x += tech.GRID * 10
        raise ValueError(f"{self.name}: vbn finds no place to rise from the comparator's pin")

    def _exits(self, switch: dict[str, Pin], vbn_x: int, sel_b_x: int) -> dict[str, list[int]]:
        """Where each net leaves the channel besides its columns."""
        exits = {net: [TRACK_WIDTH // 2] for net in LEFT_PORTS}
        exits["sel"] = [SELECT_X]
        exits["sel_b"] = [sel_b_x]
        exits["vbn"] = [vbn_x]
        exits["reset"] = [switch["gate"].rect.cx]
        exits["reset_b"] = [switch["gate_b"].rect.cx]
        return exits

    def _gate_cells(self) -> dict[str, Drawing]:
        """Drawings of the gate rows' cells by instance, each kind of cell drawn once."""
        kinds = {cell.name: cell.draw() for cell in (self.inverter, self.nand, self.latch, self.driver, self.hold)}
        return {element.name: kinds[element.cell] for element in self.subcircuit().elements()
                if isinstance(element, Instance) and element.cell in kinds}

    def _instance_nets(self) -> dict[str, dict[str, str]]:
        """Each instance's nets by port, as the subcircuit connects them."""
        ports = {cell.name: cell.ports for cell in (self.mirror, self.capacitor, self.reset, self.comparator,
                                                     self.inverter, self.nand, self.latch, self.driver, self.hold)}
        return {element.name: {port.name: net for port, net in zip(ports[element.cell], element.nets)}
                for element in self.subcircuit().elements() if isinstance(element, Instance)}


# Gap between the upper row and the right side, inset of vbn's riser from the right side, and the comparator's
# gate row, ring inset and joint pitch for the vdd joints under the lower row
RIGHT_GAP = 800

# Room right of the lower row for the supply straps that cross the channel, and the distance that keeps a riser's
# pads clear of another riser or column
RIGHT_ROOM = 2000
RISER_CLEAR = 800
VBN_INSET = 250

# Spacings that the floorplan keeps: implants of one kind, a MIM to metal 3 that is not its bottom plate, and
# metal 3 and metal 4 and MIMs of the comparator to those of the band under it
IMPLANT_SPACE = 380
MIM_TO_METAL3 = 1340
WIDE_SPACE = 400
CLEARANCES = ((tech.MET3, WIDE_SPACE), (tech.MET4, WIDE_SPACE), (tech.CAPM, MIM_TO_METAL3))
HEIGHT_STEP = 100
GATE_RING = 500
WELL_PROBE = 500
JOINT_PITCH = 4000
WELL_GAP = 400

# Width that the rails gain outward of the rings, so that a via1's pad lies on the rail
RAIL_EXTRA = 100


@dataclass(frozen=True)
class _Column:
    """A gate's pin on metal 2, run into the channel from the lower row upward or from the upper row downward."""

    net: str
    rect: Rect
    upper: bool


def _assign(columns: list[_Column], exits: dict[str, list[int]]) -> dict[str, int]:
    """Give each net of the channel a track, lowest first.

    A net of the lower row must lie below a net of the upper row whose column overlaps its own, and sel lies
    two tracks below sel_b, whose risers share the margin.
    """
    nets = sorted({column.net for column in columns})
    spans = {net: [column.rect.cx for column in columns if column.net == net] + exits.get(net, []) for net in nets}
    below: dict[str, set[str]] = {net: set() for net in nets}
    for lower in (column for column in columns if not column.upper):
        for upper in (column for column in columns if column.upper):
            if lower.net != upper.net and lower.rect.x0 - COLUMN_SPACE < upper.rect.x1 and \
                    upper.rect.x0 - COLUMN_SPACE < lower.rect.x1:
                below[upper.net].add(lower.net)
    order: list[str] = []
    while len(order) < len(nets):
        ready = [net for net in nets if net not in order and below[net] <= set(order)]
        if not ready:
            raise ValueError("the gate rows' columns cross in the channel in a cycle")
        order.append(min(ready, key=lambda net: (min(spans[net]), net)))
    taken: list[list[tuple[int, int]]] = []
    chosen: dict[str, int] = {}
    gap = TRACK_WIDTH + tech.SPACE[tech.MET1]
    for net in order:
        x0, x1 = min(spans[net]), max(spans[net])
        floor = max((chosen[other] + 1 for other in below[net]), default=0)
        if net == "sel_b" and "sel" in chosen:
            floor = max(floor, chosen["sel"] + 2)
        index = floor
        while index < len(taken) and any(x0 < end + gap and start < x1 + gap for start, end in taken[index]):
            index += 1
        while len(taken) <= index:
            taken.append([])
        taken[index].append((x0, x1))
        chosen[net] = index
    return chosen


def _free_x(blocked: list[int], start: int, count: int) -> list[int]:
    """The first places from start where a strap crosses the channel clear of the columns and risers at blocked."""
    found: list[int] = []
    x = start + POWER_WIRE
    reach = RISER + COLUMN_SPACE
    while len(found) < count:
        if all(abs(x - other) >= RISER_CLEAR for other in blocked) and \
                all(abs(x - other) >= 2 * reach for other in found):
            found.append(x)
        x += tech.GRID * 10
    return found
