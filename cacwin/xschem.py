"""xschem symbols"""

from __future__ import annotations

import re
from pathlib import Path

from cacwin.layout import Port
from cacwin.netlist import Subcircuit

# xschem reads brackets, colons and commas in a pin name as a bus, and braces, quotes, @ and = as syntax
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")

DIRECTIONS = {"INPUT": "in", "OUTPUT": "out", "INOUT": "inout"}

# Geometry in xschem units: pin pitch, pin stub, half the body's width and the pin square's half side
PITCH = 20
STUB = 20
HALF_WIDTH = 80
PIN = 2.5


def _check(circuit: Subcircuit, ports: tuple[Port, ...]) -> None:
    if not NAME.fullmatch(circuit.name):
        raise ValueError(f"{circuit.name!r}: a symbol's name must be letters, digits and underscores, "
                         f"starting with a letter")
    if not circuit.ports:
        raise ValueError(f"{circuit.name}: the subcircuit has no ports, so it has no symbol")
    for name in circuit.ports:
        if not NAME.fullmatch(name):
            raise ValueError(f"{circuit.name}: port {name!r} is no name that xschem can take as a pin "
                             f"(letters, digits and underscores, starting with a letter)")
    repeated = sorted({name for name in circuit.ports if circuit.ports.count(name) > 1})
    if repeated:
        raise ValueError(f"{circuit.name}: ports repeat: {', '.join(repeated)}")
    if tuple(port.name for port in ports) != circuit.ports:
        raise ValueError(f"{circuit.name}: the declared ports {[port.name for port in ports]} are not the "
                         f"subcircuit's {list(circuit.ports)}")
    for port in ports:
        if port.direction not in DIRECTIONS:
            raise ValueError(f"{circuit.name}: port {port.name} has the unknown direction {port.direction!r}")


def _side(port: Port) -> str:
    if port.use == "POWER":
        return "top"
    if port.use == "GROUND":
        return "bottom"
    return "right" if port.direction == "OUTPUT" else "left"


def _line(x0: int, y0: int, x1: int, y1: int) -> str:
    """A line on the drawing layer with its ends in the order that xschem saves them."""
    (x0, y0), (x1, y1) = sorted([(x0, y0), (x1, y1)])
    return f"L 4 {x0} {y0} {x1} {y1} {{}}"


def _offsets(count: int, pitch: int) -> list[int]:
    return [(index - (count - 1) // 2) * pitch for index in range(count)]


def symbol_text(circuit: Subcircuit, ports: tuple[Port, ...], title: str) -> str:
    """xschem symbol of a SPICE subcircuit: pins in port order, netlisted as one X line without descending."""
    _check(circuit, ports)

    # Sort the pins to the sides, with analog inputs above the others and a free slot between the groups
    sides: dict[str, list[Port | None]] = {"left": [], "right": [], "top": [], "bottom": []}
    for port in ports:
        sides[_side(port)].append(port)
    analog: list[Port | None] = [port for port in sides["left"] if port is not None and port.use == "ANALOG"]
    others: list[Port | None] = [port for port in sides["left"] if port is not None and port.use != "ANALOG"]
    sides["left"] = analog + [None] + others if analog and others else analog + others

    # Size the body around the side pins
    rows = max(len(sides["left"]), len(sides["right"]), 1)
    top = min(_offsets(rows, PITCH)) - PITCH
    bottom = max(_offsets(rows, PITCH)) + PITCH

    # Place each pin's end, stub and label
    places: dict[str, tuple[int, int]] = {}
    graphics: list[str] = []
    labels: list[str] = []
    for side, members in sides.items():
        count = len(members)
        across = _offsets(count, PITCH) if side in ("left", "right") else _offsets(count, 2 * PITCH)
        for member, offset in zip(members, across):
            if member is None:
                continue
            name = member.name
            if side == "left":
                x, y, inner = -HALF_WIDTH - STUB, offset, (-HALF_WIDTH, offset)
                labels.append(f"T {{{name}}} {-HALF_WIDTH + 5} {offset} 0 0 0.2 0.2 {{vcenter=true}}")
            elif side == "right":
                x, y, inner = HALF_WIDTH + STUB, offset, (HALF_WIDTH, offset)
                labels.append(f"T {{{name}}} {HALF_WIDTH - 5} {offset} 0 1 0.2 0.2 {{vcenter=true}}")
            elif side == "top":
                x, y, inner = offset, top - STUB, (offset, top)
                labels.append(f"T {{{name}}} {offset} {top + 5} 0 0 0.2 0.2 {{hcenter=true}}")
            else:
                x, y, inner = offset, bottom + STUB, (offset, bottom)
                labels.append(f"T {{{name}}} {offset} {bottom - 17} 0 0 0.2 0.2 {{hcenter=true}}")
            places[name] = (x, y)
            graphics.append(_line(x, y, *inner))

    # Write the pins in port order, which is the order of @pinlist and of the format
    pins = []
    for port in ports:
        x, y = places[port.name]
        pins.append(f"B 5 {x - PIN} {y - PIN} {x + PIN} {y + PIN} "
                    f"{{name={port.name} dir={DIRECTIONS[port.direction]}}}")

    # Outline the body with lines, because a box on the drawing layer is filled
    corners = [(-HALF_WIDTH, top), (HALF_WIDTH, top), (HALF_WIDTH, bottom), (-HALF_WIDTH, bottom)]
    outline = [_line(x0, y0, x1, y1) for (x0, y0), (x1, y1) in zip(corners, corners[1:] + corners[:1])]

    # A primitive is netlisted from its format alone, so xschem never looks for a schematic of the cell
    pinlist = " ".join(f"@@{name}" for name in circuit.ports)
    lines = ["v {xschem version=3.4.7 file_version=1.2",
             f"* {title}",
             "* Generated by `python -m cacwin build` from designs/filter_cell.toml; edit the description instead.",
             "}",
             "G {}",
             "K {type=primitive",
             f'format="@name {pinlist} {circuit.name}"',
             'template="name=X1"',
             "}",
             "V {}", "S {}", "E {}",
             *outline,
             *graphics, *pins, *labels,
             f"T {{@name}} {-HALF_WIDTH} {top - 25} 0 0 0.2 0.2 {{}}",
             f"T {{@symname}} {-HALF_WIDTH} {bottom + 8} 0 0 0.2 0.2 {{}}"]
    return "\n".join(lines) + "\n"


def write_symbol(circuit: Subcircuit, ports: tuple[Port, ...], title: str, path: Path) -> None:
    path.write_text(symbol_text(circuit, ports, title))
