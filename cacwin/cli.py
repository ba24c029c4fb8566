"""Command line of the generator"""

from __future__ import annotations

import argparse
import shutil
import sys
import tempfile
from pathlib import Path
from typing import Protocol

from cacwin import lef, netlist, xschem
from cacwin.blocks.comparator import Comparator
from cacwin.blocks.filter_cell import FilterCell
from cacwin.description import Description, DescriptionError, load
from cacwin.layout import Drawing, Port
from cacwin.primitives.diff_pair import DiffPair
from cacwin.primitives.gate_row import GateRow, member
from cacwin.primitives.logic import Inverter, Latch, Nand2, StarvedInverter, Tristate
from cacwin.primitives.mim_array import MimArray
from cacwin.primitives.mirror import Mirror
from cacwin.primitives.switch import ResetSwitch

VIEWS = ("spice", "gds", "lef", "xschem")
GATES = (Inverter, Nand2, Latch, Tristate, StarvedInverter)

# Cells that designers place in their own schematics, which get an xschem symbol
SYMBOLS = (FilterCell,)


class Cell(Protocol):
    @property
    def name(self) -> str: ...

    @property
    def ports(self) -> tuple[Port, ...]: ...

    def subcircuit(self) -> netlist.Subcircuit: ...

    def draw(self) -> Drawing | None: ...


TITLES = {"mim_array": "timing capacitor array", "mirror": "discharge mirror and reference bank",
          "diff_pair": "comparator input pair", "reset_switch": "reset switch with its charge-injection dummy",
          "inverter": "inverter", "delay_inverter": "slow inverter of the comparator's hold delay",
          "nand2": "two-input NAND", "latch": "transmission-gate latch", "tristate": "tri-state inverter",
          "starved_inverter": "inverter with a slow, bias-limited falling edge",
          "comparator": "power-gated comparator with its replica node",
          "gate_row": "one gate of each kind in two rows that share their n-well", "filter_cell": "filter cell"}

# Logic sizes in um: every gate is thick oxide at 0.5 um, and the delay stage is a slow inverter
INVERTER = Inverter(wn=1.0, wp=2.0, l=0.5)
DELAY_INVERTER = Inverter(wn=0.42, wp=0.42, l=2.0, name="delay_inverter")


def cells(description: Description, suffix: str = "") -> list[Cell]:
    """Every cell that the description defines, in build order; suffix ends the names of the cells it sizes."""
    mim, mirror, pair = description.mim_array, description.mirror, description.diff_pair
    switch, comparator = description.reset_switch, description.comparator
    capacitor = MimArray(mim.unit_w, mim.unit_l, mim.columns, mim.rows, name=f"mim_array{suffix}")
    discharge = Mirror(mirror.unit_w, mirror.unit_l, mirror.output_parallel, mirror.switch_w, mirror.switch_l,
                       name=f"mirror{suffix}")
    inputs = DiffPair(pair.w, pair.l, pair.fingers, name=f"diff_pair{suffix}")
    reset = ResetSwitch(switch.w, switch.l, name=f"reset_switch{suffix}")
    nand, latch, driver, hold = Nand2(), Latch(), Tristate(), StarvedInverter()
    row = GateRow((member("INV", INVERTER, _nets("inv", INVERTER)),
                   member("DELAY", DELAY_INVERTER, _nets("delay", DELAY_INVERTER)),
                   member("NAND", nand, _nets("nand", nand))),
                  (member("LATCH", latch, _nets("latch", latch)), member("DRIVER", driver, _nets("driver", driver)),
                   member("STARVED", hold, _nets("starved", hold))))
    block = Comparator(comparator.load_w, comparator.load_l, comparator.second_w, comparator.second_l,
                       comparator.source_w, comparator.source_l, inputs, capacitor, reset, name=f"comparator{suffix}")
    top = FilterCell(discharge, capacitor, reset, block, INVERTER, DELAY_INVERTER, nand, latch, driver, hold,
                     name=f"filter_cell{suffix}")
    return [capacitor, discharge, inputs, reset, INVERTER, DELAY_INVERTER, nand, latch, driver, hold, row, block, top]


def _nets(prefix: str, gate: Cell) -> dict[str, str]:
    """A gate's nets in the signed-off row: its supplies, and its other ports under the instance's prefix."""
    return {port.name: port.name if port.name in ("vdd", "vss") else f"{prefix}_{port.name}" for port in gate.ports}


def write_views(cell: Cell, folder: Path, suffix: str = "") -> None:
    """Write a cell's SPICE, its GDS and LEF where it has a layout of its own, and its xschem symbol where it has
    one; a gate is drawn only inside a gate row, which gives it its taps."""
    drawing = None if isinstance(cell, GATES) else cell.draw()
    title = TITLES[cell.name.removesuffix(suffix)]
    circuit = cell.subcircuit()
    circuits = [circuit]
    if isinstance(cell, GateRow):
        circuits = cell.gate_subcircuits() + circuits
    netlist.write_spice(circuits, f"{cell.name}: {title}", folder / "spice" / f"{cell.name}.spice")
    if isinstance(cell, SYMBOLS):
        xschem.write_symbol(circuit, cell.ports, f"{cell.name}: {title}", folder / "xschem" / f"{cell.name}.sym")
    if drawing is not None:
        drawing.write_gds(str(folder / "gds" / f"{cell.name}.gds"))
        lef.write_lef(drawing, cell.ports, folder / "lef" / f"{cell.name}.lef")


def build(description_path: Path, out: Path, suffix: str = "") -> list[str]:
    """Write every view into a staging folder, then move the views into out; returns the cell names."""
    description = load(description_path)
    chosen = cells(description, suffix)
    out.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix=".staging-", dir=out))
    try:
        for view in VIEWS:
            (staging / view).mkdir()
        for cell in chosen:
            print(f"cacwin: drawing {cell.name}", flush=True)
            write_views(cell, staging, suffix)

        # Swap each view folder into place, keeping the old one until the new one is there
        for view in VIEWS:
            target, old = out / view, staging / f"old-{view}"
            if target.exists():
                target.rename(old)
            (staging / view).rename(target)
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    return [cell.name for cell in chosen]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m cacwin", description="Generate the views of the filter cell.")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="write SPICE, GDS and LEF of every cell, and the filter cell's "
                                                 "xschem symbol, into the output folder")
    command.add_argument("description", nargs="?", default="designs/filter_cell.toml", type=Path)
    command.add_argument("--out", default=Path("build"), type=Path, help="output folder (default: build)")
    command.add_argument("--suffix", default="", help="end of the names of the cells that the description sizes")
    arguments = parser.parse_args(argv)
    if arguments.suffix and not arguments.suffix.replace("_", "").isalnum():
        print(f"cacwin: error: --suffix {arguments.suffix!r} must be letters, digits and underscores", file=sys.stderr)
        return 2

    try:
        names = build(arguments.description, arguments.out, arguments.suffix)
    except (DescriptionError, ValueError) as error:
        print(f"cacwin: error: {error}", file=sys.stderr)
        return 2
    print(f"cacwin: built {', '.join(names)} into {arguments.out}")
    return 0
