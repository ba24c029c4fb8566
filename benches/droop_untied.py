"""Droop bench on the extracted cell with every junction counted once"""

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

DECK = Path(__file__).with_name("droop.sp")
DEVICE = re.compile(r"^([Xx]\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$")
PARAMETER = re.compile(r"\b(ad|pd|as|ps|w)=(\S+)")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
SIDES = (("ad", "pd"), ("as", "ps"))

# Rounding of the sums to the netlist's own precision
DIGITS = 6


@dataclass
class Transistor:
    name: str
    drain: str
    source: str
    model: str
    values: dict[str, float]
    line: int

    @property
    def tied(self) -> bool:
        return self.drain == self.source


def joined(netlist: str) -> list[str]:
    """The netlist's lines with every continuation line joined to the line that it continues."""
    lines: list[str] = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def transistors(lines: list[str]) -> list[Transistor]:
    """Every transistor of the netlist, with its junction areas, perimeters and width."""
    found = []
    for number, line in enumerate(lines):
        if line[:1] not in ("X", "x") or "fet" not in line:
            continue
        match = DEVICE.match(line)
        if match is None:
            raise ValueError(f"a transistor line that does not read as drain, gate, source, body and model: {line}")
        if "fet" not in match.group(6):
            continue
        raw = dict(PARAMETER.findall(match.group(7)))
        if set(raw) != {"ad", "pd", "as", "ps", "w"}:
            missing = ", ".join(sorted({"ad", "pd", "as", "ps", "w"} - set(raw)))
            raise ValueError(f"{match.group(1)}: a transistor without {missing}: {line}")
        if not all(NUMBER.fullmatch(text) for text in raw.values()):
            raise ValueError(f"{match.group(1)}: an area, perimeter or width that is not a number: {line}")
        values = {key: float(text) for key, text in raw.items()}
        if any(value < 0 for value in values.values()):
            raise ValueError(f"{match.group(1)}: a negative area, perimeter or width: {line}")
        found.append(Transistor(match.group(1), match.group(2), match.group(4), match.group(6), values, number))
    return found


def node_side(group: list[Transistor], net: str) -> Transistor:
    """The tied transistor on which Magic wrote the net's whole diffusion from its node record.

    Magic gives each further tied transistor of the net 0 on one side instead, so exactly one tied transistor of
    the group has no empty side.
    """
    empty = [device for device in group if any(device.values[area] == 0 and device.values[perimeter] == 0
                                               for area, perimeter in SIDES)]
    whole = [device for device in group if device not in empty]
    if len(whole) != 1:
        names = ", ".join(device.name for device in group)
        raise ValueError(f"{net}: the tied transistors {names} do not show Magic's node record on exactly one of "
                         f"them ({len(whole)} carry both sides)")
    return whole[0]


def larger_side(device: Transistor) -> tuple[str, str]:
    """The area and perimeter keys of the transistor's larger junction, the drain's where both are equal."""
    return max(SIDES, key=lambda side: (device.values[side[0]], device.values[side[1]], side == SIDES[0]))


def untie(netlist: str) -> tuple[str, list[str], dict[str, tuple[float, float]]]:
    """Make the junction sum of every net with a tied transistor equal that net's drawn diffusion.

    The drawn figure is Magic's node record of the net, which Magic writes on one side of the first tied
    transistor. What the net's other devices and the tied transistors' own sides leave of it is shared among the
    tied transistors by width. Returns the netlist, the transistors changed and each mended net's area and
    perimeter, keyed by net and model.
    """
    lines = joined(netlist)
    devices = transistors(lines)
    groups: dict[tuple[str, str], list[Transistor]] = defaultdict(list)
    for device in devices:
        if device.tied:
            groups[(device.drain, device.model)].append(device)

    changed, sums = [], {}
    for (net, model), group in groups.items():
        whole = node_side(group, net)
        node_area, node_perimeter = (whole.values[key] for key in larger_side(whole))

        # Sum what the other junctions of the net carry
        carried_area = carried_perimeter = 0.0
        for device in devices:
            if device.model != model or device in group:
                continue
            for (area, perimeter), terminal in zip(SIDES, (device.drain, device.source)):
                if terminal == net:
                    carried_area += device.values[area]
                    carried_perimeter += device.values[perimeter]
        free: dict[str, tuple[str, str]] = {}
        for device in group:
            larger = larger_side(device)
            smaller = SIDES[1 - SIDES.index(larger)]
            own, free[device.name] = (smaller, larger) if device is whole else (larger, smaller)
            carried_area += device.values[own[0]]
            carried_perimeter += device.values[own[1]]

        # Share the rest of the node record among the tied transistors
        rest_area, rest_perimeter = node_area - carried_area, node_perimeter - carried_perimeter
        if rest_area < -10 ** -DIGITS or rest_perimeter < -10 ** -DIGITS:
            raise ValueError(f"{net}: the devices on the net carry {carried_area:g} um2 and {carried_perimeter:g} um, "
                             f"more than Magic's node record of {node_area:g} um2 and {node_perimeter:g} um")
        width = sum(device.values["w"] for device in group)
        for device in group:
            share = device.values["w"] / width
            area, perimeter = free[device.name]
            fixed = {area: max(rest_area, 0) * share, perimeter: max(rest_perimeter, 0) * share}
            if any(not math.isclose(device.values[key], value, abs_tol=1e-9) for key, value in fixed.items()):
                changed.append(device.name)
            lines[device.line] = re.sub(rf"\b({area}|{perimeter})=\S+", lambda found: f"{found.group(1)}="
                                        f"{fixed[found.group(1)]:.12g}", lines[device.line])
        sums[f"{net} {model}"] = (round(node_area, DIGITS), round(node_perimeter, DIGITS))

    # Check each mended net against its node record
    untied = "\n".join(lines) + "\n"
    simulated = junction_sums(untied)
    for key, drawn in sums.items():
        if not all(math.isclose(got, want, rel_tol=1e-6, abs_tol=1e-6) for got, want in zip(simulated[key], drawn)):
            raise ValueError(f"{key}: the mended netlist carries {simulated[key]} against the node record's {drawn}")
    return untied, changed, sums


def junction_sums(netlist: str) -> dict[str, tuple[float, float]]:
    """Junction area and perimeter of every net, keyed by net and model."""
    sums: dict[str, tuple[float, float]] = defaultdict(lambda: (0.0, 0.0))
    for device in transistors(joined(netlist)):
        for (area, perimeter), terminal in zip(SIDES, (device.drain, device.source)):
            key = f"{terminal} {device.model}"
            sums[key] = (sums[key][0] + device.values[area], sums[key][1] + device.values[perimeter])
    return {key: (round(area, DIGITS), round(perimeter, DIGITS)) for key, (area, perimeter) in sums.items()}


def bench_body(deck: str) -> str:
    """The deck without its title line, which the composed deck replaces."""
    return deck.split("\n", 1)[1]


def main() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])

    # Mend the netlist
    try:
        untied, changed, mended = untie(netlist.read_text())
    except (OSError, ValueError) as error:
        print(f"droop_untied: {error}", file=sys.stderr)
        return 1
    for key, (area, perimeter) in sorted(mended.items()):
        print(f"droop_untied: {key} carries {area:g} um2 and {perimeter:g} um, as its node record", file=sys.stderr)
    if not changed:
        print("droop_untied: no tied transistor needed mending, so the plain droop bench stands", file=sys.stderr)
    print(f"droop_untied: mended {', '.join(changed) or 'nothing'}", file=sys.stderr)

    # Run the droop bench on the mended netlist
    (folder / "untied.spice").write_text(untied)
    deck = folder / "untied.sp"
    deck.write_text(f"* Droop with every junction counted once\n.include {header}\n"
                    f".include {folder / 'untied.spice'}\n" + bench_body(DECK.read_text()))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=600)
    (folder / "untied.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "error" in (run.stdout + run.stderr).lower():
        print(f"droop_untied: ngspice failed, see {folder / 'untied.log'}", file=sys.stderr)
        return 1
    figures = [line.strip() for line in run.stdout.splitlines()
               if re.match(r"^\s*(capacitance_ff|idle_na|leak_pa)\s*=", line)]
    leaks = [line for line in figures if re.fullmatch(rf"leak_pa\s*=\s*{NUMBER.pattern}", line)]
    if len(leaks) != 1 or len(figures) != 3:
        print(f"droop_untied: the deck printed {len(leaks)} leak_pa as a number, see {folder / 'untied.log'}",
              file=sys.stderr)
        return 1
    print("\n".join(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
