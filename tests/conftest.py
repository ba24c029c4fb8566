"""Shared test helpers"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from cacwin.studies import runs

ROOT = Path(__file__).resolve().parent.parent
DESCRIPTION = ROOT / "designs" / "filter_cell.toml"
CASES = Path(__file__).resolve().parent / "cases"

CELLS = ("mim_array", "mirror", "diff_pair", "reset_switch", "inverter", "delay_inverter", "nand2", "latch", "tristate",
         "starved_inverter",
         "comparator", "filter_cell")
GATES = ("inverter", "delay_inverter", "nand2", "latch", "tristate", "starved_inverter")
VIEWS = ("spice", "gds", "lef")

# Every cell has its netlist, and every cell but a gate, which is drawn only inside a gate row, its layout and LEF;
# the gate row's netlist holds the gates' subcircuits again, so CELLS leaves it out of the decks that include them
DRAWN = tuple(cell for cell in CELLS if cell not in GATES) + ("gate_row",)
VIEW_FILES = sorted([f"spice/{cell}.spice" for cell in (*CELLS, "gate_row")] +
                    [f"{view}/{cell}.{view}" for view in VIEWS[1:] for cell in DRAWN] + ["xschem/filter_cell.sym"])

# Time-out of one build, which takes about a second
BUILD_TIMEOUT_S = 120


def run_build(description: Path, out: Path) -> subprocess.CompletedProcess[str]:
    return subprocess.run([sys.executable, "-m", "cacwin", "build", str(description), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=BUILD_TIMEOUT_S)


def description_with(changes: dict[str, str]) -> str:
    """The committed description with keys (kit or table.key) set to TOML literals."""
    lines = DESCRIPTION.read_text().splitlines()
    for dotted, literal in changes.items():
        table, _, key = dotted.rpartition(".")
        section, hits = "", 0
        for index, line in enumerate(lines):
            header = re.fullmatch(r"\s*\[(\w+)\]\s*", line)
            if header:
                section = header.group(1)
            elif section == table and re.match(rf"\s*{re.escape(key)}\s*=", line):
                lines[index] = f"{key} = {literal}"
                hits += 1
        if hits != 1:
            raise ValueError(f"{dotted} is set {hits} times in {DESCRIPTION}, not once")
    return "\n".join(lines) + "\n"


def write_description(folder: Path, changes: dict[str, str]) -> Path:
    path = folder / "description.toml"
    path.write_text(description_with(changes))
    return path


def contents(folder: Path) -> dict[str, bytes]:
    """Every file below a folder, by its relative path."""
    return {path.relative_to(folder).as_posix(): path.read_bytes() for path in sorted(folder.rglob("*"))
            if path.is_file()}


# ngspice runs
NGSPICE_TIMEOUT_S = 300


class MeasurementError(Exception):
    pass


def models() -> Path:
    """The kit's combined model library, which sets micrometre scale."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MeasurementError("PDK_ROOT is not set")
    path = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise MeasurementError(f"no SKY130 models at {path}")
    return path


def figures(output: str, names: tuple[str, ...]) -> dict[str, float]:
    """The figures that a deck printed as "name = number", each exactly once, from ngspice's whole output."""
    lines = output.splitlines()
    errors = [line for line in lines if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if errors:
        raise MeasurementError(f"ngspice reported: {errors[0]}")
    found = {}
    for name in names:
        try:
            found[name] = runs.printed(lines, name)
        except ValueError as error:
            raise MeasurementError(str(error)) from None
    return found


def bench_deck(bench: Path, cells: list[Path], library: Path | None, lines: tuple[str, ...] = ()) -> str:
    """A bench as signoff runs it: models, temperature and supply first, then the cells, any extra lines and the deck."""
    header = [f"* {bench.stem} bench", ".temp 27", ".param vdd=2.7"]
    if library is not None:
        header.insert(1, f".lib {library} tt")
    return "\n".join(header + [f".include {cell}" for cell in cells] + list(lines) + [bench.read_text()])


def with_parameters(deck: str, parameters: dict[str, str]) -> str:
    """A deck with parameters set after its own, before its .end, as signoff sim --at sets them."""
    head, end, tail = deck.rpartition("\n.end")
    if not end:
        raise ValueError("the deck has no .end line")
    return head + "".join(f"\n.param {name}={value}" for name, value in parameters.items()) + end + tail


def run_ngspice(deck: str, run: Path, name: str = "run.cir") -> str:
    """Run a deck in batch mode in its own folder, and return everything that ngspice printed."""
    if shutil.which("ngspice") is None:
        raise MeasurementError("ngspice is not on PATH")

    # Write the kit's ngspice settings into the run folder, because ngspice reads .spiceinit from there and the
    # home folder is empty in CI
    run.mkdir(parents=True)
    (run / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (run / name).write_text(deck)

    # Run the deck and keep its output beside it
    result = subprocess.run(["ngspice", "-b", name], cwd=run, capture_output=True, text=True,
                            timeout=NGSPICE_TIMEOUT_S)
    output = result.stdout + result.stderr
    (run / "ngspice.out").write_text(output)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with status {result.returncode}")
    return output
