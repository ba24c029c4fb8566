"""Power-gated comparator with a replica threshold node"""

from __future__ import annotations

from dataclasses import dataclass

from cacwin import tech
from cacwin.layout import (STACK_PAD, Drawing, Pin, Port, Rect, box, by_net, frame, metal3, metal4, pack, placed_pins,
                           snap, stack, track)
from cacwin.netlist import Device, Subcircuit, instance
from cacwin.primitives.diff_pair import DiffPair
from cacwin.primitives.guard_ring import GuardRing
from cacwin.primitives.mim_array import MimArray
from cacwin.primitives.mosfet import END_DIFFUSION, INNER_DIFFUSION, FingerRow, gate_contact, mos, riser
from cacwin.primitives.switch import ResetSwitch

PORTS = (Port("vcap", "INPUT", "ANALOG"), Port("vth", "INPUT", "ANALOG"), Port("vbp", "INPUT", "ANALOG"),
         Port("vbn", "INPUT", "ANALOG"), Port("sel", "INPUT", "SIGNAL"), Port("sel_b", "INPUT", "SIGNAL"),
         Port("ready", "INPUT", "SIGNAL"), Port("ready_b", "INPUT", "SIGNAL"), Port("enable_b", "INPUT", "SIGNAL"),
         Port("second", "OUTPUT", "SIGNAL"), Port("vdd", "INOUT", "POWER"), Port("vss", "INOUT", "GROUND"))

# Switch sizes in nm: the load source switches, the power-gating switches' length, the holds at vbn, the tail
# clamp and the second stage's hold
LOAD_SWITCH_W = 2000
HOLD_W = 2000
TAIL_CLAMP_W = 2000
CLAMP_W = 420
SWITCH_L = 500

# Units of the PMOS current source in the tail; the second stage has one
TAIL_UNITS = 2

# Drawing order of the own transistors from left to right, each with its source on the left where flipped
NMOS_ORDER = (("MTC", False), ("M2H", True), ("M2N", False), ("MSA", True), ("MLA", True), ("MHFN", False),
              ("MHLN", True), ("MLB", False), ("MSB", False))
PMOS_ORDER = (("MHLP", False), ("MHFP", True), ("M2P", False), ("M2S", False))

# Nets of the own transistors routed below the islands toward the pair, and above them toward the gate row
QUIET = ("first", "line", "tail", "vbn", "vbp", "tail_source")
SWITCHED = ("sel", "sel_b", "ready", "ready_b", "enable_b", "second")
SUPPLIES = ("vdd", "vss")

# Channel track pitch and the gap between islands
TRACK_PITCH = 500
ISLAND_GAP = tech.MV_DIFF_SPACE

# Spacings between parts of different cells: taps of one kind, an n-tap in its well to a p-tap, and a MIM to
# metal 3 that is not its bottom plate; and the overlap and least width of the n-well that joins the pair's
# well to the PMOS well
TAP_SPACE = 270
NTAP_TO_PTAP = 760
MIM_TO_METAL3 = 1340
WELL_JOIN = 200
WELL_WIDTH = 840

# Widths of metal 1 risers and supply wires, of the pads that vias leave on metal 2 and metal 3, of the pads
# of a via stack and of metal 4, and the lengths of port pins and the inset of ring joints
WIRE = tech.LICON_DIFF.size + 2 * tech.MCON_CUT.above_enclosure
POWER_WIRE = 300
TRACK_HALF = tech.VIA1_CUT.size // 2 + tech.VIA1_CUT.above_end
RISER_PAD = tech.VIA1_CUT.size + 2 * tech.VIA1_CUT.above_enclosure
VIA2_RUN = tech.VIA2_CUT.size + 2 * tech.VIA2_CUT.below_end
VIA2_PAD = tech.VIA2_CUT.size + 2 * tech.VIA2_CUT.above_enclosure
PORT_LENGTH = 500
JOINT_INSET = 500

@dataclass(frozen=True)
class Comparator:
    """PMOS pair with an NMOS mirror load and a common-source second stage, powered only while sel.

    The first-stage output is on the vcap side, so the second stage's output rises when vcap is above the replica
    node. While the cell is idle the current sources are cut, the tail is clamped to vbn, the load sources are open,
    the load gate line and the first-stage output are held at vbn, the second-stage output is held low and the
    replica node samples vth. At select the replica opens and the load sources close, the current sources follow
    on enable_b, and the holds open on ready and ready_b, which the cell's sequencing gates drive. The switching
    nets and the output run on metal 2 tracks across the top of the block, which are their pins.
    """

    load_w: float
    load_l: float
    second_w: float
    second_l: float
    source_w: float
    source_l: float
    pair: DiffPair
    replica: MimArray
    sample: ResetSwitch
    name: str = "comparator"
    ports: tuple[Port, ...] = PORTS

    def devices(self) -> dict[str, list[Device]]:
        """The block's own transistors, by group."""
        load_w, load_l = tech.nm(self.load_w), tech.nm(self.load_l)
        source_w, source_l = tech.nm(self.source_w), tech.nm(self.source_l)
        return {
            "tail and power gating": [
                mos("MTC", "n", "tail", "sel_b", "vbn", "vss", TAIL_CLAMP_W, SWITCH_L),
                *(mos(f"MTS{unit}", "p", "tail_source", "enable_b", "vdd", "vdd", source_w, SWITCH_L)
                  for unit in range(TAIL_UNITS)),
                *(mos(f"MT{unit}", "p", "tail", "vbp", "tail_source", "vdd", source_w, source_l)
                  for unit in range(TAIL_UNITS))],
            "mirror load with source switches": [
                mos("MLA", "n", "first", "line", "load_a", "vss", load_w, load_l),
                mos("MLB", "n", "line", "line", "load_b", "vss", load_w, load_l),
                mos("MSA", "n", "load_a", "sel", "vss", "vss", LOAD_SWITCH_W, SWITCH_L),
                mos("MSB", "n", "load_b", "sel", "vss", "vss", LOAD_SWITCH_W, SWITCH_L)],
            "holds at vbn": [
                mos("MHLN", "n", "line", "ready_b", "vbn", "vss", HOLD_W, SWITCH_L),
                mos("MHLP", "p", "line", "ready", "vbn", "vdd", HOLD_W, SWITCH_L),
                mos("MHFN", "n", "first", "ready_b", "vbn", "vss", HOLD_W, SWITCH_L),
                mos("MHFP", "p", "first", "ready", "vbn", "vdd", HOLD_W, SWITCH_L)],
            "second stage": [
                mos("M2S", "p", "second_source", "enable_b", "vdd", "vdd", source_w, SWITCH_L),
                mos("M2P", "p", "second", "vbp", "second_source", "vdd", source_w, source_l),
                mos("M2N", "n", "second", "first", "vss", "vss", tech.nm(self.second_w), tech.nm(self.second_l)),
                mos("M2H", "n", "second", "ready_b", "vss", "vss", CLAMP_W, SWITCH_L)],
        }

    def subcircuit(self) -> Subcircuit:
        circuit = Subcircuit(self.name, tuple(port.name for port in self.ports))

        # Replica node and first stage
        circuit.group("replica node").extend([
            instance("SAMPLE", self.sample, {"node": "replica", "level": "vth", "gate": "sel_b", "gate_b": "sel",
                                             "vss": "vss"}),
            instance("REPLICA", self.replica, {"top": "replica", "bottom": "vss"})])
        circuit.group("input pair").append(
            instance("PAIR", self.pair, {"inp": "vcap", "inn": "replica", "outp": "first", "outn": "line",
                                          "tail": "tail", "vdd": "vdd"}))
        for label, members in self.devices().items():
            circuit.group(label).extend(members)

        return circuit

    def fingers(self) -> tuple[list[Finger], list[Finger]]:
        """The own transistors in the order in which they are drawn, NMOS and PMOS, each from left to right."""
        devices = {device.name: device for members in self.devices().values() for device in members}

        def finger(name: str, flipped: bool) -> Finger:
            drain, gate, source, _ = devices[name].nets
            params = dict(devices[name].params)
            left, right = (source, drain) if flipped else (drain, source)
            return Finger(name, tech.nm(params["w"]), tech.nm(params["l"]), gate, left, right)

        nmos = [finger(name, flipped) for name, flipped in NMOS_ORDER]
        pmos = [finger(name, flipped) for name, flipped in PMOS_ORDER]

        # Chain the tail units after the second stage, every unit's switch at vdd
        for unit in range(TAIL_UNITS):
            order = ((f"MTS{unit}", True), (f"MT{unit}", True)) if unit % 2 == 0 else \
                ((f"MT{unit}", False), (f"MTS{unit}", False))
            pmos += [finger(name, flipped) for name, flipped in order]
        return nmos, pmos

    def draw(self, drops: dict[str, int] | None = None) -> Drawing:
        """Draw the block; drops gives the place along its track where each switching net is entered from above,
        and without it every switching track crosses the whole block."""
        drawing = Drawing(self.name)
        nmos_fingers, pmos_fingers = self.fingers()
        nmos, pmos = _islands("n", nmos_fingers), _islands("p", pmos_fingers)
        nmos_rows, pmos_rows = [row for _, row in nmos], [row for _, row in pmos]
        self._check(nmos_rows + pmos_rows)

        # Place the pair at the origin and the replica capacitor over its left end
        pair_cell, replica_cell, sample_cell = self.pair.draw(), self.replica.draw(), self.sample.draw()
        pair = by_net(drawing.place(pair_cell, 0, 0))
        replica = by_net(drawing.place(replica_cell, 0, 0))
        capm = box(replica_cell, tech.CAPM)
        sample_tap = box(sample_cell, tech.TAP)

        # Take the outer edge of the pair's n-tap ring from its well, which encloses the ring by a fixed margin, so
        # that a pair drawn without its ring still places (the fault guard_ring_removed must reach LVS)
        pair_tap = box(pair_cell, tech.NWELL).grown(-tech.NWELL_OVER_MV_DIFF)

        # Line up the NMOS islands right of the sampling switch and the PMOS islands beyond them
        nmos_xs = _spread(nmos_rows, sample_tap.x1 + TAP_SPACE + tech.TAP_WIDTH + tech.MV_NDIFF_TO_PTAP)
        nmos_end = nmos_xs[-1] + nmos_rows[-1].width
        pmos_x = nmos_end + tech.MV_NDIFF_TO_PTAP + 2 * tech.TAP_WIDTH + NTAP_TO_PTAP + tech.MV_DIFF_TO_TAP
        pmos_xs = _spread(pmos_rows, pmos_x)
        pmos_end = pmos_xs[-1] + pmos_rows[-1].width
        right = max(_width(pair_cell), pmos_end + tech.MV_DIFF_TO_TAP + tech.TAP_WIDTH + tech.NWELL_OVER_MV_DIFF +
                    tech.HVI_ENCLOSURE)

        # Find where each routed net leaves the islands
        probe = Drawing(f"{self.name}_probe")
        terminals = _draw_islands(probe, nmos_rows, nmos_xs, 0)[0] + _draw_islands(probe, pmos_rows, pmos_xs, 0)[0]
        spans: dict[str, list[tuple[int, int]]] = {net: [] for net in QUIET + SWITCHED}
        for terminal in terminals:
            spans[terminal.net].append((terminal.x - RISER_PAD // 2, terminal.x + RISER_PAD // 2))

        # Choose where first, line and the tail come down to the pair, and where the replica node's stack stands
        gates = {finger.name: x for (fingers, row), island_x in zip(nmos, nmos_xs)
                 for finger, x in zip(fingers, _gate_centres(row, island_x))}
        landings, stack_x = _descents(pair, self.pair.row(), capm, terminals, (gates["MLA"] + gates["MLB"]) // 2)

        # Enter the other channel tracks from the switch, the gate row and the ports
        landings["sel_b"] = VIA2_RUN // 2 + tech.SPACE[tech.MET2]
        sample_local = by_net(placed_pins(sample_cell, 0, 0))
        sel_x = _clear_of(sample_local["gate_b"].rect.cx, [landings["sel_b"]])
        entries = [*landings.items(), ("sel", sel_x)]
        for net, x in entries:
            spans[net].append((x - VIA2_RUN // 2, x + VIA2_RUN // 2))
        for net in SWITCHED:
            if drops is None:
                spans[net].append((0, right))
            else:
                spans[net].append((drops[net] - VIA2_RUN // 2, drops[net] + VIA2_RUN // 2))
        for net in ("vbn", "vbp"):
            spans[net].append((right - PORT_LENGTH, right))
        spans["sel"].append((0, PORT_LENGTH))
        extent = {net: (min(x0 for x0, _ in pieces), max(x1 for _, x1 in pieces)) for net, pieces in spans.items()}
        space = tech.SPACE[tech.MET2]
        below, above = pack(extent, QUIET, space), pack(extent, SWITCHED, space)

        # Raise the islands until their rings clear the pair's ring
        reach = nmos_rows[0].pad_reach
        depth = {net: -reach - (max(below.values()) - row) * TRACK_PITCH for net, row in below.items()}
        lowest = min(_ring_inner(kind, rows, xs, depth).y0 for kind, rows, xs in (("p", nmos_rows, nmos_xs),
                                                                                    ("n", pmos_rows, pmos_xs)))

        # Lower the rings where the plate's tie, which runs along their bottom on metal 2, would crowd the lowest track
        half = VIA2_RUN // 2 - tech.VIA2_CUT.below_end + tech.VIA2_CUT.below_enclosure
        plate_offset = -tech.TAP_WIDTH + (tech.TAP_WIDTH - WIRE) // 2 + WIRE // 2
        lowest = min(lowest, min(depth.values()) - TRACK_HALF - tech.SPACE[tech.MET2] - half - plate_offset)
        row_y = pair_tap.y1 + NTAP_TO_PTAP + tech.TAP_WIDTH - lowest
        plate_y = row_y + lowest + plate_offset

        # Place the switch clear of the pair's ring, of the MIM and of the plate's tie, and the upper channel over it
        gate_local = sample_local["gate"].rect
        sample_y = max(pair_tap.y1 + NTAP_TO_PTAP - sample_tap.y0,
                       capm.y1 + MIM_TO_METAL3 + VIA2_PAD // 2 - gate_local.cy,
                       plate_y + VIA2_PAD + tech.SPACE[tech.MET3] - gate_local.cy)
        sample = by_net(drawing.place(sample_cell, 0, sample_y))
        switch_top = sample["gate_b"].rect.cy + VIA2_RUN // 2 + tech.SPACE[tech.MET2] + TRACK_HALF
        base = max(row_y + max(row.w for row in nmos_rows + pmos_rows) + reach, switch_top)
        heights = {net: row_y + offset for net, offset in depth.items()}
        heights |= {net: base + (max(above.values()) - row) * TRACK_PITCH for net, row in above.items()}

        # Draw the islands with their risers inside their rings
        (nmos_inner, nmos_metal), (pmos_inner, pmos_metal) = _draw_rings(
            drawing, [("p", nmos_rows, nmos_xs), ("n", pmos_rows, pmos_xs)], row_y, heights, row_y + lowest)
        pmos_well = pmos_inner.grown(tech.TAP_WIDTH + tech.NWELL_OVER_MV_DIFF)

        # Draw each channel track over its own span, and enter the tracks from below on metal 3
        for net, (x0, x1) in extent.items():
            track(drawing, x0, x1, heights[net])
        signals = []
        for net, port in (("first", "outp"), ("line", "outn"), ("tail", "tail")):
            drain = pair[port].rect
            if landings[net] + VIA2_RUN // 2 > drain.x1:
                track(drawing, drain.x0, landings[net] + VIA2_RUN // 2, drain.cy)
            signals.append(metal3(drawing, landings[net], drain.cy, heights[net]))

        # Take vcap from the left side to the pair
        inp, inn = pair["inp"].rect, pair["inn"].rect
        drawing.via(tech.VIA1_CUT, inp.cx, inp.cy, horizontal=False)
        vcap = drawing.rect(tech.MET2, Rect(0, inp.cy - RISER_PAD // 2, inp.cx, inp.cy + RISER_PAD // 2))
        drawing.pin("vcap", tech.MET2, Rect(0, vcap.y0, PORT_LENGTH, vcap.y1))

        # Join the pair's other input and the switch's node to the MIM's top plate on metal 4, which crosses the
        # channel tracks where the MIM reaches past the switch
        top, node = replica["top"].rect, sample["node"].rect
        drawing.via(tech.VIA1_CUT, inn.cx, inn.cy, horizontal=False)
        if stack_x > inn.cx:
            drawing.rect(tech.MET2, Rect(inn.cx, inn.cy - half, stack_x, inn.cy + half))
        signals.append(stack(drawing, stack_x, inn.cy))
        metal4(drawing, [(stack_x, inn.cy), (stack_x, top.cy), (top.cx, top.cy)])
        pad = stack(drawing, node.cx, node.cy)
        signals.append(pad)
        drawing.rect(tech.MET4, Rect(min(pad.x0, top.cx - STACK_PAD // 2), pad.y0, max(pad.x1, top.cx + STACK_PAD // 2),
                                     pad.y1))
        metal4(drawing, [(top.cx, node.cy), (top.cx, top.cy)])

        # Bring the switch's level and gate out to the left side, and its gates up to their tracks, gate_b on a jog
        # to the left where it would crowd a column that drops from the gate row
        level, gate, gate_b = sample["level"].rect, sample["gate"].rect, sample["gate_b"].rect
        drawing.pin("vth", tech.MET2, drawing.rect(tech.MET2, Rect(0, level.y0, level.x1, level.y1)))
        drawing.pin("sel_b", tech.MET2, drawing.rect(tech.MET2, Rect(0, gate.y0, gate.x1, gate.y1)))
        column = metal3(drawing, landings["sel_b"], gate.cy, heights["sel_b"])
        drawing.pin("sel_b", tech.MET3, column)
        signals.append(column)
        if sel_x < gate_b.cx:
            drawing.rect(tech.MET2, Rect(sel_x - VIA2_RUN // 2, gate_b.y0, gate_b.cx, gate_b.y1))
        signals.append(metal3(drawing, sel_x, gate_b.cy, heights["sel"], upright=sel_x == gate_b.cx))
        for net in ("vbn", "vbp"):
            drawing.pin(net, tech.MET2, Rect(extent[net][0], heights[net] - TRACK_HALF, right,
                                             heights[net] + TRACK_HALF))

        # Refuse metal 3 of this block within the MIM's reach, where it would be read as part of the bottom plate
        if any(_overlap(rect, capm.grown(MIM_TO_METAL3)) for rect in signals):
            raise ValueError(f"{self.name}: the replica capacitor is too large for its place over the pair")

        # Tie the MIM's bottom plate to the NMOS ring, reaching up from the plate's landing strip where it is short
        bottom = replica["bottom"].rect
        if bottom.y1 < plate_y + VIA2_PAD // 2:
            drawing.rect(tech.MET3, Rect(bottom.x0, bottom.y0, bottom.x1, plate_y + VIA2_PAD // 2))
        drawing.via(tech.VIA2_CUT, bottom.cx, plate_y)
        drawing.via(tech.VIA1_CUT, nmos_metal.x0 + WIRE // 2, plate_y)
        drawing.rect(tech.MET2, Rect(bottom.cx, plate_y - half, nmos_metal.x0 + WIRE // 2, plate_y + half))

        # Tie the switch's ring to the NMOS ring, and fill the implant between them where it would leave a sliver
        sample_ring = sample["vss"].rect
        ring_right = _width(sample_cell) - sample_ring.x0
        drawing.rect(tech.MET1, Rect(ring_right - WIRE, sample_ring.cy - POWER_WIRE // 2, nmos_metal.x0 + WIRE,
                                     sample_ring.cy + POWER_WIRE // 2))
        tap = sample_tap.moved(0, sample_y)
        drawing.rect(tech.PSDM, Rect(tap.x1, tap.y0 - tech.IMPLANT_ENCLOSURE, nmos_inner.x0 - tech.TAP_WIDTH,
                                     tap.y1 + tech.IMPLANT_ENCLOSURE))

        # Join the pair's n-well to the PMOS well, bridging across when the PMOS well lies beyond the pair's end
        pair_well, pair_ring = box(pair_cell, tech.NWELL), pair["vdd"].rect
        drawing.rect(tech.NWELL, Rect(min(pmos_well.x0, pair_well.x1 - WELL_WIDTH),
                                      pmos_well.y0 + WELL_JOIN - WELL_WIDTH,
                                      max(min(pmos_well.x1, pair_well.x1), pmos_well.x0 + WELL_WIDTH),
                                      pmos_well.y0 + WELL_JOIN))

        # Join the pair's ring to the PMOS ring over its top side, running out past its end where needed
        ring_right = _width(pair_cell) - pair_ring.x0
        joints = [pmos_metal.x0 + JOINT_INSET]
        if min(pmos_metal.x1, ring_right) - JOINT_INSET > joints[0] + 2 * JOINT_INSET:
            joints.append(min(pmos_metal.x1, ring_right) - JOINT_INSET)
        for x in joints:
            drawing.rect(tech.MET1, Rect(min(x, ring_right) - POWER_WIRE // 2, pair_ring.y1 - WIRE,
                                         x + POWER_WIRE // 2, pair_ring.y1))
            drawing.rect(tech.MET1, Rect(x - POWER_WIRE // 2, pair_ring.y1 - WIRE, x + POWER_WIRE // 2,
                                         pmos_metal.y0 + WIRE))

        # Mark the switching nets' tracks, the left side of the switch's ring, which is tied to the NMOS ring, and
        # the top side of the PMOS ring as the supplies
        for net in SWITCHED:
            start, end = extent[net]
            drawing.pin(net, tech.MET2, Rect(start, heights[net] - TRACK_HALF, end, heights[net] + TRACK_HALF))
        drawing.pin("vss", tech.MET1, sample["vss"].rect)
        drawing.pin("vdd", tech.MET1, Rect(pmos_metal.x0, pmos_metal.y1 - WIRE, pmos_metal.x1, pmos_metal.y1))

        # Cover the block with the thick-oxide marker, which every device here needs
        drawing.rect(tech.HVI, drawing.extent())
        drawing.finish()
        return drawing

    def _check(self, rows: list[FingerRow]) -> None:
        """Refuse islands whose transistors differ from devices(), up to names and the order of drain and source."""
        def key(device: Device) -> tuple[object, ...]:
            drain, gate, source, body = device.nets
            return device.model, gate, tuple(sorted((drain, source))), body, device.params

        drawn = sorted((key(device) for row in rows for device in row.devices("M")), key=repr)
        wanted = sorted((key(device) for members in self.devices().values() for device in members), key=repr)
        if drawn != wanted:
            raise ValueError(f"{self.name}: the drawn islands do not hold the transistors of devices()")


@dataclass(frozen=True)
class Finger:
    """One transistor of an island: its name, width, length, gate and the diffusions on its left and right."""

    name: str
    w: int
    l: int
    gate: str
    left: str
    right: str

    def flipped(self) -> Finger:
        return Finger(self.name, self.w, self.l, self.gate, self.right, self.left)


@dataclass(frozen=True)
class _Terminal:
    """Where a routed net leaves an island: a point on metal 1 that rises to the net's channel track."""

    net: str
    x: int
    y: int


def _islands(kind: str, fingers: list[Finger]) -> list[tuple[list[Finger], FingerRow]]:
    """Group neighbouring fingers of one width that meet on one net into islands of diffusion.

    Each gate is contacted on the side of its net's channel.
    """
    groups: list[list[Finger]] = []
    for finger in fingers:
        if groups and groups[-1][-1].w == finger.w and groups[-1][-1].right == finger.left:
            groups[-1].append(finger)
        else:
            groups.append([finger])
    islands = []
    for group in groups:
        gates = tuple(finger.gate for finger in group)
        lengths = tuple(finger.l for finger in group)
        contacts = tuple("bottom" if gate in QUIET else "top" for gate in gates)
        row = FingerRow(kind, group[0].w, lengths[0], gates, (group[0].left, *(finger.right for finger in group)),
                        contacts, "vss" if kind == "n" else "vdd", lengths if len(set(lengths)) > 1 else ())
        islands.append((group, row))
    return islands


def _spread(rows: list[FingerRow], x: int) -> list[int]:
    """Left edges of islands set side by side from x at the least diffusion spacing."""
    xs = []
    for row in rows:
        xs.append(x)
        x += row.width + ISLAND_GAP
    return xs


def _draw_islands(drawing: Drawing, rows: list[FingerRow], xs: list[int], y: int) -> tuple[list[_Terminal], list[Rect]]:
    """Draw islands with their diffusions' bottom at y, bridge the ends that meet on one net and contact the gates.

    Returns the terminals of the routed nets and the straps to tie to the ring.
    """
    shapes = [row.draw(drawing, x, y) for row, x in zip(rows, xs)]
    terminals, ties, bridged = [], [], set()

    # Cover the islands with one implant, which would otherwise leave slivers between them
    islands = shapes[0].diffusion
    for shape in shapes:
        islands = islands.union(shape.diffusion)
    drawing.rect(tech.NSDM if rows[0].kind == "n" else tech.PSDM, islands.grown(tech.IMPLANT_ENCLOSURE))

    # Bridge the end straps of neighbouring islands on one net with a block of metal 1
    for index in range(len(rows) - 1):
        net = rows[index].diffusions[-1]
        if net != rows[index + 1].diffusions[0] or net in SUPPLIES:
            continue
        left, right = shapes[index].straps[-1], shapes[index + 1].straps[0]
        block = drawing.rect(tech.MET1, Rect(left.x0, min(left.y0, right.y0), right.x1, max(left.y1, right.y1)))
        bridged |= {(index, len(rows[index].gates)), (index + 1, 0)}
        if net in QUIET + SWITCHED:
            terminals.append(_Terminal(net, block.cx, block.cy))

    for index, (row, shape) in enumerate(zip(rows, shapes)):
        for position, (strap, net) in enumerate(zip(shape.straps, row.diffusions)):
            if (index, position) in bridged:
                continue
            if net in SUPPLIES:
                ties.append(strap)
            elif net in QUIET + SWITCHED:
                terminals.append(_Terminal(net, strap.cx, strap.cy))

        # Join each run of pads on one side that share a net on li, and contact the run at its first gate
        for side in ("top", "bottom"):
            sided = [position for position, contact in enumerate(row.contacts) if contact == side]
            runs = [[position] for position in sided[:1]]
            for position in sided[1:]:
                if row.gates[position] == row.gates[runs[-1][-1]]:
                    runs[-1].append(position)
                else:
                    runs.append([position])
            for run in runs:
                first, last = shape.pads[run[0]], shape.pads[run[-1]]
                if first is None or last is None:
                    raise ValueError(f"gate {row.gates[run[0]]} of an island has no pad")
                line = drawing.rect(tech.LI, Rect(first.x0, first.y0, last.x1, first.y1)) if len(run) > 1 else first
                contact = gate_contact(drawing, line, shape.gates[run[0]])
                terminals.append(_Terminal(row.gates[run[0]], contact.cx, contact.cy))
    return terminals, ties


def _ring_inner(kind: str, rows: list[FingerRow], xs: list[int], heights: dict[str, int]) -> Rect:
    """The inner edge of the ring around islands drawn at height zero with risers to the given tracks."""
    probe = Drawing("probe")
    terminals, _ = _draw_islands(probe, rows, xs, 0)
    for terminal in terminals:
        if terminal.net in heights:
            riser(probe, terminal.x, terminal.y, heights[terminal.net])
    return GuardRing(kind, "").inner_around(probe)


def _descents(pair: dict[str, Pin], row: FingerRow, capm: Rect, terminals: list[_Terminal],
              middle: int) -> tuple[dict[str, int], int]:
    """Where first, line and the tail come down to the pair on metal 3, and where the replica node's stack stands.

    first and line come down at the pair's gates nearest the loads' middle, or past the pair's end, and all of
    them keep clear of the MIM.
    """
    clear = capm.x1 + MIM_TO_METAL3 + VIA2_PAD // 2
    pitch = VIA2_PAD + tech.SPACE[tech.MET3]
    stack_x = max(pair["inn"].rect.cx, capm.x1 + MIM_TO_METAL3 + STACK_PAD // 2)
    tail_x = max(pair["tail"].rect.x1 - VIA2_RUN // 2, clear)
    if tail_x - stack_x < STACK_PAD // 2 + tech.SPACE[tech.MET3] + VIA2_PAD // 2:
        tail_x = stack_x + STACK_PAD // 2 + tech.SPACE[tech.MET3] + VIA2_PAD // 2
    beyond = max(pair["outp"].rect.x1 - VIA2_RUN // 2, clear)
    choices = _gate_centres(row, pair["tail"].rect.x0) + [beyond + step * pitch for step in range(6)]
    landings = {"tail": tail_x}
    for net in ("first", "line"):
        nearest = min((terminal.x for terminal in terminals if terminal.net == net), key=lambda x: abs(x - middle))
        landings[net] = min((x for x in choices if x >= clear and
                             all(abs(x - other) >= pitch for other in landings.values())),
                            key=lambda x: abs(x - nearest))
    return landings, stack_x


def _draw_rings(drawing: Drawing, groups: list[tuple[str, list[FingerRow], list[int]]], y: int,
                heights: dict[str, int], bottom: int) -> list[tuple[Rect, Rect]]:
    """Draw each group of islands with its risers inside its own tap ring, the rings one height with their inner
    edges at bottom or lower, and tie the supply straps to their ring; returns each ring's inner edge and metal."""
    drawn = []
    for kind, rows, xs in groups:
        group = Drawing(f"{drawing.name}_{kind}_tap")
        terminals, ties = _draw_islands(group, rows, xs, y)
        for terminal in terminals:
            riser(group, terminal.x, terminal.y, heights[terminal.net])
        ring = GuardRing(kind, "vss" if kind == "p" else "vdd")
        drawn.append((ring, group, ties, ring.inner_around(group)))
    low, high = min(bottom, *(inner.y0 for *_, inner in drawn)), max(inner.y1 for *_, inner in drawn)
    edges = []
    for ring, group, ties, inner in drawn:
        inner = Rect(inner.x0, low, inner.x1, high)
        ring.draw(group, inner)
        metal = ring.metal(inner)
        for strap in ties:
            group.rect(tech.MET1, Rect(strap.cx - WIRE // 2, strap.cy, strap.cx + WIRE // 2, metal.y1 - WIRE // 2))
        drawing.paste(group)
        edges.append((inner, metal))
    return edges


def _gate_centres(row: FingerRow, x0: int) -> list[int]:
    """Middles of the gates of a finger row whose diffusion starts at x0."""
    centres, x = [], x0 + END_DIFFUSION
    for length in row.gate_lengths:
        centres.append(snap(x + length // 2))
        x += length + INNER_DIFFUSION
    return centres


def _clear_of(x: int, columns: list[int]) -> int:
    """The nearest x at or left of x where a metal 3 column keeps its spacing from every one of columns."""
    pitch = VIA2_PAD + tech.SPACE[tech.MET3]
    while any(abs(x - column) < pitch for column in columns):
        x = snap(min(column for column in columns if abs(x - column) < pitch) - pitch)
    return x


def _overlap(a: Rect, b: Rect) -> bool:
    return a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1


def _width(drawing: Drawing) -> int:
    return frame(drawing).width
