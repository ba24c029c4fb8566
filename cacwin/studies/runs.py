"""Reading signoff sim runs"""

from __future__ import annotations

import csv
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
ECHO = re.compile(r'^\s*echo\s+"(\w+) = \$&\w+"', re.MULTILINE)


@dataclass(frozen=True)
class Row:
    """A row of the specification or of the project's own limits."""

    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    samples: int = 0
    statistic: str = ""
    corners: tuple[str, ...] = ()
    about: str = ""
    stretch: bool = False

    def holds(self, value: float) -> bool:
        if math.isnan(value):
            return False
        return (self.minimum is None or value >= self.minimum) and (self.maximum is None or value <= self.maximum)

    def limit(self) -> str:
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"at most {self.maximum:g}")
        return ", ".join(parts) + (f" {self.unit}" if self.unit else "")


def rows(config: Path, root: Path) -> dict[str, Row]:
    """Every [[spec]] row of a configuration and of the files it includes, by name."""
    found: dict[str, Row] = {}
    _read_rows(config, root, found, set())
    return found


def _read_rows(config: Path, root: Path, found: dict[str, Row], seen: set[Path]) -> None:
    path = (root / config).resolve()
    if path in seen:
        raise ValueError(f"{config} is included twice")
    seen.add(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{config} cannot be read: {error}") from error
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        _read_rows(Path(included), root, found, seen)
    for spec in data.get("spec", []):
        try:
            name, figure = str(spec["name"]), str(spec["figure"])
        except KeyError as error:
            raise ValueError(f"{config}: a [[spec]] row without {error}") from error
        minimum, maximum = spec.get("min"), spec.get("max")
        found[name] = Row(name, figure, None if minimum is None else float(minimum),
                          None if maximum is None else float(maximum), str(spec.get("unit", "")),
                          int(spec.get("samples", 0)), str(spec.get("statistic", "")),
                          tuple(str(corner) for corner in spec.get("corners", ())), str(spec.get("about", name)),
                          bool(spec.get("stretch", False)))


def echoed(deck: Path) -> tuple[str, ...]:
    """The figures that a deck prints, in the order of its echo lines."""
    names: list[str] = []
    for name in ECHO.findall(deck.read_text()):
        if name not in names:
            names.append(name)
    if not names:
        raise ValueError(f"{deck} prints no figure as echo \"name = $&name\"")
    return tuple(names)


def parameters(deck: Path) -> set[str]:
    """The names that a deck's .param lines define."""
    found: set[str] = set()
    for line in deck.read_text().splitlines():
        if line.lower().startswith(".param"):
            found |= set(re.findall(r"(\w+)\s*=", line[len(".param"):]))
    return found


def printed(lines: list[str], name: str) -> float:
    """The value of the one line of a run's output that starts with name, printed as "name = number"."""
    found = [line.strip() for line in lines if re.match(rf"\s*{re.escape(name)}\b", line)]
    if not found:
        raise ValueError(f"the run printed no {name}")
    if len(found) > 1:
        raise ValueError(f"the run printed {name} {len(found)} times")
    match = re.fullmatch(rf"{re.escape(name)}\s*=\s*({NUMBER})", found[0])
    if match is None or not math.isfinite(float(match.group(1))):
        raise ValueError(f"unparsed line: {found[0]!r}")
    return float(match.group(1))


def figures(log: Path, names: tuple[str, ...]) -> dict[str, float]:
    """The last value that a run's log prints for each name; every name must be there as a number."""
    try:
        text = log.read_text()
    except OSError as error:
        raise ValueError(f"{log} cannot be read: {error}") from error
    values: dict[str, float] = {}
    for name in names:
        lines = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
        if not lines:
            raise ValueError(f"{log}: the run printed no {name}")
        if not re.fullmatch(NUMBER, lines[-1].strip()):
            raise ValueError(f"{log}: {name} = {lines[-1].strip()} is not a number")
        values[name] = float(lines[-1])
    return values


def folder_of(where: str) -> str:
    """The run folder that signoff names after a run's corner and parameters."""
    return where.replace(" ", "_").replace("=", "_")


def judged(values_csv: Path) -> dict[tuple[str, str], float]:
    """Each row's figure at each run, keyed by row and run folder, from a run's values.csv."""
    try:
        with values_csv.open(newline="") as handle:
            reader = csv.DictReader(handle)
            table = list(reader)
            columns = set(reader.fieldnames or ())
    except OSError as error:
        raise ValueError(f"{values_csv} cannot be read: {error}") from error
    if not {"row", "where", "value"} <= columns:
        raise ValueError(f"{values_csv} has no row, where and value columns")
    found = {}
    for line in table:
        if not re.fullmatch(NUMBER, line["value"] or ""):
            raise ValueError(f"{values_csv}: {line['row']} at {line['where']} reads {line['value']!r}, not a number")
        found[(line["row"], folder_of(line["where"]))] = float(line["value"])
    return found


def list_table(header: list[str], body: list[list[str]]) -> str:
    """A reStructuredText list-table with one header row."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *body]:
        lines += [f"   * - {row[0]}", *[f"     - {cell}" for cell in row[1:]]]
    return "\n".join(lines)
