"""Datasheet of the filter cell"""

from __future__ import annotations

import argparse
import json
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path
from string import Template

from cacwin.studies import record, runs

CONFIG = Path("signoff/filter_cell.toml")
RUN = Path("build/signoff/filter_cell")
RECORD = Path("build/runs/signoff.json")
TEMPLATE = Path("doc/templates/filter_cell.rst")
DOCUMENT = Path("doc/filter_cell.rst")
CELL = "filter_cell"
SWEEPS = Path("doc/sweeps")
PICTURE = Path("doc/layout/filter_cell.png")

# Pixels of the layout picture's side
PICTURE_PX = 800

# Swing of the benches' node, vrs - vth, for the longest windows that the leakage allows
SWING_V = 0.61

PORT_FUNCTIONS = {
    "vdd": "supply, 2.7 V to 3.6 V",
    "vss": "ground and substrate",
    "vrs": "reset level of the capacitor",
    "vth": "comparator threshold",
    "ssn": "shifted source of the discharge mirror",
    "iref": "reference current, sunk into the cell",
    "div0": "mirror division, lower bit",
    "div1": "mirror division, upper bit",
    "vbp": "gate bias of the comparator's PMOS current sources",
    "vbn": "level of the comparator's NMOS load gates, held while the cell is idle",
    "xsel": "row select",
    "ysel": "column select",
    "ack": "acknowledge, which resets the selected cell",
    "passen": "holds the verdict in the latch while high",
    "pass": "verdict, driven only while the cell is selected",
}

BLOCKS = {
    "mirror_tier": "discharge mirror with its drain switches and the capacitor's reset switch in one p-tap ring",
    "mim_array": "timing capacitor, over the mirror's array",
    "comparator": "comparator with its input pair, replica node and switches",
    "filter_cell_gates": "the 17 gates of the handshake and the comparator's sequencing in two rows",
}

LAYERS = {"met1": "metal 1", "met2": "metal 2", "met3": "metal 3", "met4": "metal 4", "met5": "metal 5"}


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    use: str
    layer: str
    rectangles: tuple[tuple[float, float, float, float], ...]


def lef_pins(lef: Path) -> tuple[tuple[float, float], list[Pin]]:
    """The macro's size and its pins, in the order of the LEF."""
    text = lef.read_text()
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.MULTILINE)
    if size is None:
        raise ValueError(f"{lef} has no SIZE")
    pins = []
    for match in re.finditer(r"^\s*PIN (\w+)\n(.*?)^\s*END \1\s*$", text, re.MULTILINE | re.DOTALL):
        body = match.group(2)
        direction = re.search(r"DIRECTION (\w+)", body)
        use = re.search(r"USE (\w+)", body)
        layer = re.search(r"LAYER (\w+)", body)
        rectangles = tuple((float(found.group(1)), float(found.group(2)), float(found.group(3)),
                            float(found.group(4))) for found in re.finditer(r"RECT (\S+) (\S+) (\S+) (\S+) ;", body))
        if direction is None or use is None or layer is None or not rectangles:
            raise ValueError(f"{lef}: pin {match.group(1)} lacks a direction, use, layer or rectangle")
        pins.append(Pin(match.group(1), direction.group(1), use.group(1), layer.group(1), rectangles))
    if not pins:
        raise ValueError(f"{lef} has no pin")
    return (float(size.group(1)), float(size.group(2))), pins


def sides(pin: Pin, width: float, height: float) -> str:
    found = []
    for left, bottom, right, top in pin.rectangles:
        for name, touches in (("left", left <= 0), ("right", right >= width), ("bottom", bottom <= 0),
                              ("top", top >= height)):
            if touches and name not in found:
                found.append(name)
    return " and ".join(found) or "inside"


def ports_table(lef: Path) -> str:
    (width, height), pins = lef_pins(lef)
    body = []
    for pin in pins:
        if pin.name not in PORT_FUNCTIONS:
            raise ValueError(f"{lef}: pin {pin.name} has no function in the datasheet")
        spans = []
        for left, bottom, right, top in pin.rectangles:
            spans.append(f"x {left:.2f} to {right:.2f}, y {bottom:.2f} to {top:.2f}")
        body.append([pin.name, pin.direction.lower(), pin.use.lower(), PORT_FUNCTIONS[pin.name],
                     LAYERS.get(pin.layer, pin.layer), sides(pin, width, height), "; ".join(spans)])
    missing = sorted(set(PORT_FUNCTIONS) - {pin.name for pin in pins})
    if missing:
        raise ValueError(f"{lef} lacks the pins {', '.join(missing)}")
    return runs.list_table(["Port", "Direction", "Use", "Function", "Layer", "Side", "Place (um)"], body)


@dataclass(frozen=True)
class Line:
    """A row of signoff's spec/table.md."""

    about: str
    limit: str
    worst: str
    unit: str
    where: str
    least: str
    greatest: str
    status: str


def table_lines(table_md: Path) -> list[Line]:
    try:
        text = table_md.read_text()
    except OSError as error:
        raise ValueError(f"{table_md} cannot be read: {error}") from error
    lines = text.splitlines()
    if len(lines) < 3 or not lines[0].startswith("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"):
        raise ValueError(f"{table_md} does not start with signoff's header row")
    found = []
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8:
            raise ValueError(f"{table_md}, line {number}: {len(cells)} cells where the header has 8")
        found.append(Line(*cells))
    return found


def margin(row: runs.Row, least: float, greatest: float) -> str:
    """The distance of the worst value to the nearer limit, in the row's unit and as a share of that limit."""
    distances = []
    if row.maximum is not None:
        distances.append((row.maximum - greatest, row.maximum))
    if row.minimum is not None:
        distances.append((least - row.minimum, row.minimum))
    distance, limit = min(distances)
    share = f" ({100 * distance / abs(limit):.1f}%)" if limit else ""
    return f"{distance:.4g}{(' ' + row.unit) if row.unit else ''}{share}"


def spec_table(config: Path, table_md: Path, root: Path) -> str:
    lines = {line.about: line for line in table_lines(table_md)}
    body = []
    for row in runs.rows(config, root).values():
        if row.about not in lines:
            raise ValueError(f"{table_md} has no line for the row {row.name}")
        line = lines[row.about]
        try:
            least, greatest = float(line.least), float(line.greatest)
        except ValueError as error:
            raise ValueError(f"{table_md}: {row.name} reads {line.least!r} to {line.greatest!r}") from error
        unit = f" {line.unit}" if line.unit else ""
        body.append([row.name, "stretch" if row.stretch else "binding", line.limit + unit,
                     f"{float(line.worst):.4g}{unit}", line.where, margin(row, least, greatest), line.status])
    return runs.list_table(["Row", "Kind", "Limit", "Worst", "Where", "Margin", "Status"], body)


def floorplan(gds: Path) -> tuple[str, tuple[float, float]]:
    """The top cell's blocks and their places, read from the layout."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(CELL)
    if top is None:
        raise ValueError(f"{gds} has no cell {CELL}")
    box = top.dbbox()
    body = []
    for instance in sorted(top.each_inst(), key=lambda found: (found.dbbox().bottom, found.dbbox().left)):
        name = instance.cell.name
        if name not in BLOCKS:
            raise ValueError(f"{gds}: block {name} has no description in the datasheet")
        place = instance.dbbox()
        body.append([name, BLOCKS[name], f"{place.left:.2f} to {place.right:.2f}",
                     f"{place.bottom:.2f} to {place.top:.2f}", f"{place.width():.2f} x {place.height():.2f}"])
    return runs.list_table(["Block", "Contents", "x (um)", "y (um)", "Size (um)"], body), (box.width(), box.height())


def picture(gds: Path, path: Path) -> None:
    """A picture of the whole layout, every level of the hierarchy shown."""
    import klayout.db as db
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    path.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(path), PICTURE_PX, PICTURE_PX, 0, 0, 0, db.DBox(), False)
    if not path.is_file():
        raise ValueError(f"KLayout wrote no picture {path}")


def cost_table(run: Path, report: dict[str, object]) -> str:
    """Seconds of every simulation run of each bench, from the first to the last file written in its folder."""
    body = []
    total = 0.0
    for bench in sorted(path for path in (run / "spec").iterdir() if path.is_dir()):
        seconds = []
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
            if len(times) < 2:
                raise ValueError(f"{folder} holds fewer than two files, so its run cannot be timed")
            seconds.append(max(times) - min(times))
        if not seconds:
            raise ValueError(f"{bench} holds no run")
        total += sum(seconds)
        body.append([bench.name, str(len(seconds)), f"{statistics.fmean(seconds):.1f}", f"{max(seconds):.1f}",
                     f"{sum(seconds):.0f}"])
    body.append(["all benches", "", "", "", f"{total:.0f}"])
    checks = report.get("checks")
    if not isinstance(checks, dict):
        raise ValueError("the sign-off report has no checks")
    wall = [[name, f"{float(check['seconds']):.1f}"] for name, check in checks.items()]
    return (runs.list_table(["Bench", "Runs", "Mean (s)", "Longest (s)", "Sum (s)"], body) + "\n\n"
            + runs.list_table(["Check", "Wall time (s)"], wall))


def leak_windows(run: Path, values: dict[tuple[str, str], float]) -> str:
    """The longest window that keeps the leak within 10% of I1, at each corner."""
    body = []
    corners = sorted({folder for row, folder in values if row == "droop_untied"})
    if not corners:
        raise ValueError(f"{run} has no droop_untied figure")
    for corner in corners:
        capacitance = runs.figures(run / "spec" / "droop" / corner / "run.log", ("capacitance_ff",))
        leak = values[("droop_untied", corner)]
        extracted = values.get(("droop", corner))
        current = 10 * leak
        window = capacitance["capacitance_ff"] * 1e-15 * SWING_V / (current * 1e-12)
        body.append([corner, f"{capacitance['capacitance_ff']:.1f}", f"{leak:.3g}",
                     "" if extracted is None else f"{extracted:.3g}", f"{current:.3g}", _duration(window)])
    return runs.list_table(["Corner", "C (fF)", "Leak, each junction once (pA)", "Leak as extracted (pA)",
                       "Least I1 (pA)", "Longest window"], body)


def _duration(seconds: float) -> str:
    for unit, scale in (("s", 1.0), ("ms", 1e-3), ("us", 1e-6)):
        if seconds >= scale:
            return f"{seconds / scale:.3g} {unit}"
    return f"{seconds * 1e9:.3g} ns"


CITE = re.compile(r"^# Generated by .* from (`[^`]+`) at commit ([0-9a-f]{12})[0-9a-f]*(\+?) on (.+?); do not edit$")


def sweeps_section(root: Path) -> str:
    """The committed sweeps: each plot under the run named in the first line of its CSV."""
    parts = []
    for name in ("window", "division", "delay", "pattern"):
        image, source = root / SWEEPS / f"{name}.png", root / SWEEPS / f"{name}.csv"
        if not image.is_file() or not source.is_file():
            raise ValueError(f"{SWEEPS}/{name}.png or .csv is missing; run make sweeps")
        cite = CITE.match(source.read_text().splitlines()[0])
        if cite is None:
            raise ValueError(f"{source} does not name its run in its first line")
        parts += [f"From `{cite.group(1)}` at commit {cite.group(2)}{cite.group(3)} on {cite.group(4)}:",
                  f".. image:: {image.relative_to(root / DOCUMENT.parent)}"]
    return "\n\n".join(parts)


def write(root: Path) -> Path:
    run_folder = root / RUN
    run = record.load(root / RECORD, run_folder / "report.json")
    try:
        report = json.loads((run_folder / "report.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"{run_folder / 'report.json'} cannot be read: {error}") from error
    inputs = report.get("inputs", {})
    for path in (f"build/gds/{CELL}.gds", f"build/lef/{CELL}.lef"):
        if not (root / path).is_file():
            raise ValueError(f"{path} is missing; run make signoff")
        if inputs.get(path) != record.digest(root / path):
            raise ValueError(f"{path} is not the file that the sign-off run read; run make signoff again")
    values = runs.judged(run_folder / "spec" / "values.csv")
    plan, (width, height) = floorplan(root / f"build/gds/{CELL}.gds")
    picture(root / f"build/gds/{CELL}.gds", root / PICTURE)
    try:
        text = Template((root / TEMPLATE).read_text()).substitute(
            generated=f"Generated by ``make datasheet`` from {TEMPLATE}; edit the template.",
            signoff_run=run.cite(), verdict=str(report.get("verdict", "")),
            size=f"{width:.2f} um x {height:.2f} um",
            ports=ports_table(root / f"build/lef/{CELL}.lef"),
            spec_table=spec_table(CONFIG, run_folder / "spec" / "table.md", root),
            leak_windows=leak_windows(run_folder, values), floorplan=plan,
            picture=f".. image:: {PICTURE.relative_to(DOCUMENT.parent)}",
            cost=cost_table(run_folder, report), sweeps=sweeps_section(root))
    except (OSError, KeyError, ValueError) as error:
        raise ValueError(f"{TEMPLATE} cannot be filled: {error}") from error
    (root / DOCUMENT).write_text(text)
    return root / DOCUMENT


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m cacwin.studies.datasheet",
                                     description="Write doc/filter_cell.rst from the last sign-off run")
    parser.parse_args(argv)
    try:
        path = write(Path.cwd())
    except ValueError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 2
    print(f"datasheet: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
