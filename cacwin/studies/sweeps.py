"""Characterisation sweeps of the filter cell"""

from __future__ import annotations

import argparse
import csv
import importlib.util
import io
import math
import os
import re
import shlex
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from cacwin.studies import record, runs

STUDY = Path("signoff/study.toml")
OUT = Path("build/sweeps")
RECORDS = Path("build/runs")
DOC = Path("doc/sweeps")
CORES = 2
GENERATOR = "python -m cacwin.studies.sweeps"

# Window against the line C (Vrs - Vth) / I1 at the specification's levels
CAPACITANCE_F = 165e-15
SWING_V = 0.61
IREF_LEVELS = ("10p", "30p", "100p", "300p", "1n", "3n", "8n", "10n", "30n", "100n", "300n")
DIV_CODES = ((0, 0), (1, 0), (0, 1), (1, 1))
CHECK_IREF = "8n"
CHECK_DIV = (1, 1)
CHECK_LIMIT = 0.05
DEPARTURE_LIMIT = 0.10

# Mirror's division against I1 at every I1 of the window sweep up to the one at which iref reaches 0.3 uA at N = 8,
# since the division bench runs every code at one I1
DIVISION_FIGURES = {"error_n1_pct": (0, 0), "error_n2_pct": (1, 0), "error_n4_pct": (0, 1), "error_n8_pct": (1, 1)}
DIVISION_IREF_MAX_A = 0.3e-6
DIVISION_LIMIT = 0.10

# Parts of a departure, where the node discharges from the fall of ack 141 ns after select
HANDSHAKE_US = 0.141
ACCOUNT_LIMIT = 0.03

# Comparator delay against overdrive
OVERDRIVES = ("1m", "2m", "5m", "10m", "20m", "50m", "100m")
DELAY_CORNERS = ("tt", "sf")
DELAY_FIGURES = ("offset_mv", "delay_pass_ns", "delay_reject_ns", "delay_ns")

# Pattern waveforms, with the probes that waves=1 writes
PATTERN_FIGURES = ("e1_passed", "e2_passed", "e3_passed", "margin_mv", "correct")
PROBES = ("xsel", "ack", "passen", "pass", "xdut.vcap", "vth", "xdut.xcomparator.replica", "xdut.cmp_out")
WAVES_FILE = "waves.data"

# Messages of the benches that leave a figure which is no measurement, or none at all
NO_MEASUREMENT = re.compile(r"lies (under|over|outside) the bracket|had not settled|did not (stand at vrs|fall)")

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
DPI = 100


class SweepError(Exception):
    """Input that the sweeps cannot use: a failed run, a missing or unparsed figure, a bad file."""


class CheckFailed(Exception):
    """A measured figure outside the limit of its comparison."""


@dataclass(frozen=True)
class BenchRun:
    """One run of a bench: its folder, corner, swept parameters and printed figures."""

    folder: Path
    corner: str
    parameters: dict[str, str]
    figures: dict[str, float]


@dataclass(frozen=True)
class WindowPoint:
    div0: int
    div1: int
    iref_a: float
    dt_us: float

    @property
    def ratio(self) -> int:
        return 1 << (self.div0 + 2 * self.div1)

    @property
    def i1_a(self) -> float:
        return self.iref_a / self.ratio

    @property
    def line_us(self) -> float:
        return line_us(self.i1_a)

    @property
    def error(self) -> float:
        return self.dt_us / self.line_us - 1


@dataclass(frozen=True)
class DivisionPoint:
    div0: int
    div1: int
    i1_a: float
    error_pct: float

    @property
    def ratio(self) -> int:
        return 1 << (self.div0 + 2 * self.div1)

    @property
    def iref_a(self) -> float:
        return self.i1_a * self.ratio


@dataclass(frozen=True)
class Accounting:
    """A window point with the parts of its error that the mirror and the handshake give, and the end it lies at."""

    point: WindowPoint
    mirror_pct: float | None
    end: str = ""

    @property
    def mirror_part(self) -> float | None:
        if self.mirror_pct is None:
            return None
        return 1 / (1 + self.mirror_pct / 100) - 1

    @property
    def handshake_part(self) -> float:
        return HANDSHAKE_US / self.point.line_us

    @property
    def rest(self) -> float:
        """The error less the known parts, where the mirror's part counts as 0 when it was not measured."""
        return self.point.error - self.handshake_part - (self.mirror_part or 0.0)

    @property
    def accounted(self) -> bool:
        return self.mirror_part is not None and abs(self.rest) <= ACCOUNT_LIMIT


@dataclass(frozen=True)
class DelayPoint:
    corner: str
    overdrive_mv: float
    offset_mv: float
    pass_ns: float
    reject_ns: float
    delay_ns: float


def spice_number(text: str) -> float:
    """A SPICE number with an optional scale suffix and unit (10p, 1.0, 3meg, 8nA)."""
    match = NUMBER.match(text.strip())
    if match is None:
        raise ValueError(f"not a number: {text!r}")
    rest = text.strip()[match.end():].lower()
    scale = 1.0
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if rest.startswith(suffix):
            scale, rest = SUFFIXES[suffix], rest[len(suffix):]
            break
    else:
        if rest:
            raise ValueError(f"not a number: {text!r}")
    if rest and not rest.isalpha():
        raise ValueError(f"not a number: {text!r}")
    value = float(match.group(0)) * scale
    if not math.isfinite(value):
        raise ValueError(f"not a finite number: {text!r}")
    return value


def line_us(i1_a: float) -> float:
    return 1e6 * CAPACITANCE_F * SWING_V / i1_a


# Run logs

def read_figures(log: str, names: tuple[str, ...], source: str) -> dict[str, float]:
    """The figures that a run printed as "name = number", each exactly once."""
    lines = log.splitlines()
    for line in lines:
        if re.match(r"\s*error\b", line, re.IGNORECASE):
            raise SweepError(f"{source}: the run is void, ngspice reported: {line.strip()}")
        if NO_MEASUREMENT.search(line):
            raise SweepError(f"{source}: no measurement: {line.strip()}")
    found = {}
    for name in names:
        try:
            found[name] = runs.printed(lines, name)
        except ValueError as error:
            raise SweepError(f"{source}: {error}") from None
    return found


def read_deck(deck: str, names: tuple[str, ...], source: str) -> tuple[str, dict[str, str]]:
    """The corner in a run deck's title, and the last value given to each named parameter."""
    title = deck.splitlines()[0] if deck else ""
    corner = re.match(r"\*\s*run at ([^,\s]+)", title)
    if corner is None:
        raise SweepError(f"{source}: no corner in the title line {title!r}")
    lines = [line for line in deck.splitlines() if re.match(r"\.param\b", line, re.IGNORECASE)]
    parameters = {}
    for name in names:

        # Take the last plain value, since ngspice keeps the last definition and sign-off appends its own
        values = [value for line in lines for value in re.findall(rf"(?<![\w{{]){re.escape(name)}\s*=\s*([^\s{{}}]+)",
                                                                  line)]
        if not values:
            raise SweepError(f"{source}: the deck sets no {name}")
        parameters[name] = values[-1]
    return corner.group(1), parameters


def read_runs(out: Path, bench: str, figures: tuple[str, ...], swept: tuple[str, ...]) -> list[BenchRun]:
    """Every run of a bench under a signoff sim folder."""
    folders = sorted(path for path in (out / "spec" / bench).glob("*") if path.is_dir())
    if not folders:
        raise SweepError(f"{out / 'spec' / bench} holds no runs")
    runs = []
    for folder in folders:
        log, deck = folder / "run.log", folder / "run.sp"
        for path in (log, deck):
            if not path.is_file():
                raise SweepError(f"{folder}: no {path.name}")
        corner, parameters = read_deck(deck.read_text(), swept, str(deck))
        runs.append(BenchRun(folder, corner, parameters, read_figures(log.read_text(), figures, str(log))))
    return runs


# Window

def window_points(runs: list[BenchRun]) -> list[WindowPoint]:
    points = []
    for run in runs:
        try:
            div0, div1 = (spice_number(run.parameters[name]) for name in ("div0_level", "div1_level"))
            iref = spice_number(run.parameters["iref_level"])
        except ValueError as error:
            raise SweepError(f"{run.folder}: {error}") from None
        if div0 not in (0, 1) or div1 not in (0, 1) or iref <= 0:
            raise SweepError(f"{run.folder}: div levels must be 0 or 1 and iref positive")
        points.append(WindowPoint(int(div0), int(div1), iref, run.figures["dt_us"]))
    return sorted(points, key=lambda point: (point.ratio, point.iref_a))


def compare(measured_us: float, expected_us: float, limit: float = CHECK_LIMIT) -> float:
    """The relative error of a window against the line, which must lie within the limit."""
    if not (math.isfinite(measured_us) and expected_us > 0):
        raise SweepError(f"cannot compare a window of {measured_us} us with {expected_us} us")
    error = measured_us / expected_us - 1
    if abs(error) > limit:
        raise CheckFailed(f"the window is {measured_us:.4g} us against {expected_us:.4g} us from "
                          f"C (Vrs - Vth) / I1, {100 * error:+.2f}%, outside the {100 * limit:g}% limit")
    return error


def check_point(points: list[WindowPoint]) -> WindowPoint:
    """The point of the sweep at the condition of window_mean."""
    iref = spice_number(CHECK_IREF)
    chosen = [point for point in points
              if (point.div0, point.div1) == CHECK_DIV and math.isclose(point.iref_a, iref, rel_tol=1e-9)]
    if len(chosen) != 1:
        raise SweepError(f"the window sweep holds {len(chosen)} runs at iref = {CHECK_IREF} and N = 8, not one")
    return chosen[0]


def departing(points: list[WindowPoint], limit: float = DEPARTURE_LIMIT) -> list[tuple[WindowPoint, str]]:
    """Each div code's points off the line by more than the limit, with the end of the sweep they lie at."""
    found = []
    for ratio in sorted({point.ratio for point in points}):
        series = [point for point in points if point.ratio == ratio]
        inside = [point.i1_a for point in series if abs(point.error) <= limit]
        for point in series:
            if abs(point.error) <= limit:
                continue
            if not inside:
                end = "whole sweep"
            elif point.i1_a < min(inside):
                end = "low end"
            elif point.i1_a > max(inside):
                end = "high end"
            else:
                end = "inside the sweep"
            found.append((point, end))
    return found


def departures(points: list[WindowPoint], limit: float = DEPARTURE_LIMIT) -> list[str]:
    """A line for each point off the line by more than the limit."""
    return [f"N = {point.ratio}, I1 = {engineering(point.i1_a, 'A')}: {engineering(1e-6 * point.dt_us, 's')} "
            f"against {engineering(1e-6 * point.line_us, 's')}, {100 * point.error:+.1f}% ({end})"
            for point, end in departing(points, limit)]


def engineering(value: float, unit: str) -> str:
    for scale, prefix in ((1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f")):
        if abs(value) >= scale * 0.9995:
            return f"{value / scale:.3g} {prefix}{unit}"
    return f"{value:.3g} {unit}"


# Mirror division

def spice_text(value: float) -> str:
    """A positive current as a SPICE number with a scale suffix (37.5n, 1.25p)."""
    for scale, suffix in ((1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f")):
        if value >= scale * 0.9995:
            return f"{value / scale:.6g}{suffix}"
    raise ValueError(f"no SPICE text for {value}")


def division_levels() -> tuple[str, ...]:
    """Each I1 of the window sweep at which the division bench's iref at N = 8 stays within its largest value."""
    top = DIVISION_IREF_MAX_A / 8
    currents = {spice_text(spice_number(iref) / (1 << (div0 + 2 * div1)))
                for iref in IREF_LEVELS for div0, div1 in DIV_CODES}
    return tuple(sorted((text for text in currents if spice_number(text) <= top * (1 + 1e-9)), key=spice_number))


def division_points(runs: list[BenchRun], levels: tuple[str, ...]) -> list[DivisionPoint]:
    """The mirror's error at each code of each run, with one run at each level."""
    points = []
    for run in runs:
        try:
            i1 = spice_number(run.parameters["i1_level"])
        except ValueError as error:
            raise SweepError(f"{run.folder}: {error}") from None
        if i1 <= 0:
            raise SweepError(f"{run.folder}: i1_level must be positive")
        points += [DivisionPoint(div0, div1, i1, run.figures[name]) for name, (div0, div1) in DIVISION_FIGURES.items()]

    # Check that every level was run exactly once
    for level in levels:
        matched = [run for run in runs if math.isclose(spice_number(run.parameters["i1_level"]), spice_number(level),
                                                       rel_tol=1e-9)]
        if len(matched) != 1:
            raise SweepError(f"the division sweep holds {len(matched)} runs at i1_level = {level}, not one")
    if len(runs) != len(levels):
        raise SweepError(f"the division sweep holds {len(runs)} runs, not {len(levels)}")
    return sorted(points, key=lambda point: (point.ratio, point.i1_a))


def mirror_error(points: list[DivisionPoint], ratio: int, i1_a: float) -> float | None:
    """The mirror's error in % at a code and I1, or None above the sweep's largest I1."""
    found = [point for point in points if point.ratio == ratio and math.isclose(point.i1_a, i1_a, rel_tol=1e-9)]
    if len(found) > 1:
        raise SweepError(f"the division sweep holds {len(found)} points at N = {ratio} and I1 = "
                         f"{engineering(i1_a, 'A')}, not one")
    if found:
        return found[0].error_pct
    if points and i1_a > max(point.i1_a for point in points):
        return None
    raise SweepError(f"the division sweep holds no point at N = {ratio} and I1 = {engineering(i1_a, 'A')}")


def account(points: list[WindowPoint], division: list[DivisionPoint],
            limit: float = DEPARTURE_LIMIT) -> list[Accounting]:
    """Each departure from the line with the mirror's measured error at its code and I1."""
    return [Accounting(point, mirror_error(division, point.ratio, point.i1_a), end)
            for point, end in departing(points, limit)]


def rest_range(points: list[WindowPoint], division: list[DivisionPoint]) -> tuple[Accounting, Accounting] | None:
    """The points of least and greatest rest among all whose mirror was measured."""
    measured = [item for item in (Accounting(point, mirror_error(division, point.ratio, point.i1_a))
                                  for point in points) if item.mirror_pct is not None]
    if not measured:
        return None
    return min(measured, key=lambda item: item.rest), max(measured, key=lambda item: item.rest)


def division_extremes(points: list[DivisionPoint]) -> dict[int, tuple[DivisionPoint, DivisionPoint]]:
    """The least and the greatest error of each code."""
    extremes = {}
    for ratio in sorted({point.ratio for point in points}):
        series = [point for point in points if point.ratio == ratio]
        extremes[ratio] = (min(series, key=lambda point: point.error_pct),
                           max(series, key=lambda point: point.error_pct))
    return extremes


# Comparator delay

def delay_points(runs: list[BenchRun]) -> list[DelayPoint]:
    points = []
    for run in runs:
        try:
            overdrive = 1000 * spice_number(run.parameters["overdrive"])
        except ValueError as error:
            raise SweepError(f"{run.folder}: {error}") from None
        figures = run.figures
        points.append(DelayPoint(run.corner, overdrive, figures["offset_mv"], figures["delay_pass_ns"],
                                 figures["delay_reject_ns"], figures["delay_ns"]))
    return sorted(points, key=lambda point: (DELAY_CORNERS.index(point.corner)
                                             if point.corner in DELAY_CORNERS else len(DELAY_CORNERS),
                                             point.corner, point.overdrive_mv))


# Pattern waveforms

def read_waves(path: Path) -> dict[str, list[float]]:
    """The columns of a wrdata file with one time column and vector names, each probe by its own name."""
    if not path.is_file():
        raise SweepError(f"no waveforms at {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise SweepError(f"{path}: fewer than two samples")
    names = lines[0].split()
    columns: list[list[float]] = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SweepError(f"{path}, line {number}: unparsed line: {line.strip()!r}") from None
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path}, line {number}: unparsed line: {line.strip()!r}")
        for column, value in zip(columns, values):
            column.append(value)

    # Match the probes whether the extraction flattened the instance path or not
    keys = {name.removeprefix("v(").removesuffix(")").replace(".", "_"): column
            for name, column in zip(names, columns)}
    if "time" not in keys:
        raise SweepError(f"{path}: no time column")
    waves = {"time": keys["time"]}
    for probe in PROBES:
        key = probe.replace(".", "_")
        if key not in keys:
            raise SweepError(f"{path}: no column for {probe}")
        waves[probe] = keys[key]
    return waves


def select_edges(time: list[float], select: list[float], level: float) -> list[float]:
    """Times at which select rises through a level."""
    edges = []
    for index in range(1, len(time)):
        if select[index - 1] < level <= select[index]:
            fraction = (level - select[index - 1]) / (select[index] - select[index - 1])
            edges.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return edges


# Summaries

def write_csv(path: Path, comment: str, header: list[str], rows: list[list[str]]) -> None:
    if "\n" in comment:
        raise ValueError("the comment of a CSV summary must be one line")
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(header)
    writer.writerows(rows)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"# {comment}\n" + buffer.getvalue())


def read_csv(path: Path) -> tuple[str, list[str], list[list[str]]]:
    """The comment line, header and rows of a CSV summary."""
    try:
        text = path.read_text()
    except OSError as error:
        raise SweepError(f"{path} cannot be read: {error}") from None
    first, _, rest = text.partition("\n")
    if not first.startswith("# "):
        raise SweepError(f"{path}: the first line is not a comment")
    table = list(csv.reader(io.StringIO(rest)))
    if not table:
        raise SweepError(f"{path}: no header")
    header, rows = table[0], table[1:]
    for number, row in enumerate(rows, start=3):
        if len(row) != len(header):
            raise SweepError(f"{path}, line {number}: {len(row)} fields under a header of {len(header)}")
    return first[2:], header, rows


def generated(run: record.Run) -> str:
    return (f"Generated by {GENERATOR} (make sweeps) from `{run.command}` at commit {run.commit} on {run.date}; "
            f"do not edit")


def window_rows(points: list[WindowPoint]) -> list[list[str]]:
    return [[str(point.div1), str(point.div0), str(point.ratio), f"{point.iref_a:.6g}", f"{point.i1_a:.6g}",
             f"{point.dt_us:.6g}", f"{point.line_us:.6g}", f"{100 * point.error:.3f}"] for point in points]


WINDOW_HEADER = ["div1", "div0", "n", "iref_a", "i1_a", "dt_us", "line_us", "error_pct"]
DIVISION_HEADER = ["div1", "div0", "n", "i1_a", "iref_a", "error_pct"]
DELAY_HEADER = ["corner", "overdrive_mv", "offset_mv", "delay_pass_ns", "delay_reject_ns", "delay_ns"]


def division_rows(points: list[DivisionPoint]) -> list[list[str]]:
    return [[str(point.div1), str(point.div0), str(point.ratio), f"{point.i1_a:.6g}", f"{point.iref_a:.6g}",
             f"{point.error_pct:.6g}"] for point in points]


def delay_rows(points: list[DelayPoint]) -> list[list[str]]:
    return [[point.corner, f"{point.overdrive_mv:g}", f"{point.offset_mv:.6g}", f"{point.pass_ns:.6g}",
             f"{point.reject_ns:.6g}", f"{point.delay_ns:.6g}"] for point in points]


def point_name(point: WindowPoint) -> str:
    return f"N = {point.ratio}, I1 = {engineering(point.i1_a, 'A')}"


def percent(value: float | None) -> str:
    return "not measured" if value is None else f"{100 * value:+.1f}"


def departure_table(departed: list[Accounting]) -> list[str]:
    lines = [f".. list-table:: Points more than {100 * DEPARTURE_LIMIT:g}% off the line, with the parts of the mirror "
             "and the handshake (%)",
             "   :header-rows: 1", ""]
    header = ("N", "I1", "dT", "Line", "Departure", "Mirror's error of I1", "Mirror's part", "Handshake's part",
              "Rest")
    lines += [f"   {'*' if index == 0 else ' '} - {cell}" for index, cell in enumerate(header)]
    for item in departed:
        point = item.point
        cells = (str(point.ratio), engineering(point.i1_a, "A"), engineering(1e-6 * point.dt_us, "s"),
                 engineering(1e-6 * point.line_us, "s"), percent(point.error),
                 "not measured" if item.mirror_pct is None else f"{item.mirror_pct:+.1f}",
                 percent(item.mirror_part), percent(item.handshake_part), percent(item.rest))
        lines += [f"   {'*' if index == 0 else ' '} - {cell}" for index, cell in enumerate(cells)]
    return lines


def departure_text(departed: list[Accounting], top_a: float,
                   spread: tuple[Accounting, Accounting] | None) -> list[str]:
    """Which departures the mirror and the handshake account for, and what they leave."""
    accounted = [item for item in departed if item.accounted]
    left = [item for item in departed if item.mirror_part is not None and not item.accounted]
    unmeasured = [item for item in departed if item.mirror_part is None]
    paragraphs = []
    if accounted:
        names = ", ".join(point_name(item.point) for item in accounted)
        paragraphs.append(f"The mirror and the handshake account for the departures at {names} within "
                          f"{100 * ACCOUNT_LIMIT:g}% of the line.")
    if left:
        names = ", ".join(f"{point_name(item.point)} ({percent(item.rest)}% of {percent(item.point.error)}%)"
                          for item in left)
        paragraphs.append(f"They leave more than {100 * ACCOUNT_LIMIT:g}% of the line unexplained at {names}. "
                          "This sweep does not show where that rest comes from.")
    if unmeasured:
        names = ", ".join(f"{point_name(item.point)} ({percent(item.rest)}% of {percent(item.point.error)}%)"
                          for item in unmeasured)
        paragraphs.append(f"The division sweep stops at I1 = {engineering(top_a, 'A')}, so the mirror was not "
                          f"measured at {names}. The rest given for these points is the departure less the "
                          "handshake's part alone, and none of them counts as accounted for.")
    if spread is not None:
        least, greatest = spread
        paragraphs.append("Over every point of the window sweep whose I1 the division sweep covers, inside the "
                          f"{100 * DEPARTURE_LIMIT:g}% or not, the rest runs from {percent(least.rest)}% "
                          f"({point_name(least.point)}) to {percent(greatest.rest)}% ({point_name(greatest.point)}).")
    paragraphs.append("Note that the division testbench reads I1 with the node held at vrs (1.11 V), while the "
                      "window's discharge takes the node from vrs down to vth (0.5 V). A change of I1 with the "
                      "node's voltage is therefore not in the mirror's part.")
    lines = []
    for paragraph in paragraphs:
        lines += [paragraph, ""]
    return lines


def division_section(division: record.Run, points: list[DivisionPoint]) -> list[str]:
    currents = sorted({point.i1_a for point in points})
    lines = [
        "Mirror division",
        "---------------",
        "",
        f"The division sweep is {division.cite()}. It runs the division testbench, which reads I1 as the current "
        "that the selected cell draws from vrs while ack holds the node there, at each div code. Its I1 runs from "
        f"{engineering(currents[0], 'A')} to {engineering(currents[-1], 'A')} over every I1 of the window sweep at "
        f"which iref stays within {engineering(DIVISION_IREF_MAX_A, 'A')} at N = 8, because the testbench runs all "
        "four codes at one I1. doc/sweeps/division.csv holds the error of I1 against iref / N at each code and I1, "
        "and doc/sweeps/division.png plots it.",
        "",
        ".. list-table:: Error of I1 against iref / N (%)",
        "   :header-rows: 1",
        "",
        "   * - N",
        "     - Least (at I1)",
        "     - Greatest (at I1)",
        "     - At I1 = 1 nA, the condition of the mirror_division rows",
    ]
    for ratio, (least, greatest) in division_extremes(points).items():
        nominal = [point for point in points if point.ratio == ratio and math.isclose(point.i1_a, 1e-9, rel_tol=1e-9)]
        lines += [f"   * - {ratio}",
                  f"     - {least.error_pct:+.2f} ({engineering(least.i1_a, 'A')})",
                  f"     - {greatest.error_pct:+.2f} ({engineering(greatest.i1_a, 'A')})",
                  f"     - {nominal[0].error_pct:+.2f}" if nominal else "     - not run"]
    return lines + [""]


def summary(window: record.Run, delay: record.Run, pattern: record.Run, division: record.Run,
            check: tuple[WindowPoint, float], departed: list[Accounting],
            spread: tuple[Accounting, Accounting] | None, division_points: list[DivisionPoint],
            delays: list[DelayPoint], verdicts: dict[str, float]) -> str:
    point, error = check
    corners = sorted({item.corner for item in delays}, key=[item.corner for item in delays].index)
    lines = [
        "Characterisation sweeps of the filter cell",
        "==========================================",
        "",
        f"This file is generated by ``{GENERATOR}`` (``make sweeps``), so do not edit it. Every figure comes from "
        "the extracted filter cell at the specification's levels, and each run is named below by its command, "
        "commit and date.",
        "",
        "Window",
        "------",
        "",
        f"The window sweep is {window.cite()}. doc/sweeps/window.csv holds every point, and doc/sweeps/window.png "
        "plots them against the line C (Vrs - Vth) / I1 with C = 165 fF and Vrs - Vth = 0.61 V.",
        "",
        f"At iref = {engineering(point.iref_a, 'A')} and N = 8 (I1 = {engineering(point.i1_a, 'A')}, the condition "
        f"of window_mean) the window is {point.dt_us:.4g} us against {point.line_us:.4g} us from the line, "
        f"{100 * error:+.2f}%, within the {100 * CHECK_LIMIT:g}% that the sweeps require.",
        "",
    ]
    if departed:
        lines += [
            f"The points in the table below lie more than {100 * DEPARTURE_LIMIT:g}% off the line. Beside each "
            "departure stand two known parts of it, in % of the line. The mirror's part follows from the mirror's "
            "error of I1 against iref / N at the same code and I1 in the division sweep (Mirror division, below), as "
            "1 / (1 + error) - 1, since the node discharges at the measured I1. The handshake's part is "
            f"{1000 * HANDSHAKE_US:g} ns divided by the line, because dt_us counts from select to select while the "
            f"node discharges only from the end of the reset, when ack falls {1000 * HANDSHAKE_US:g} ns after select. "
            "It leaves out the comparator's decision time after the second select. The rest is the departure less "
            f"both parts, and a departure is accounted for when its rest lies within {100 * ACCOUNT_LIMIT:g}% of "
            "the line.",
            "",
        ]
        lines += departure_table(departed) + [""]
        top = max((point.i1_a for point in division_points), default=0.0)
        lines += departure_text(departed, top, spread)
    else:
        lines += [f"Every point lies within {100 * DEPARTURE_LIMIT:g}% of the line.", ""]
    lines += division_section(division, division_points)
    lines += [
        "Comparator delay",
        "----------------",
        "",
        f"The delay sweep is {delay.cite()}. Each delay is timed from the select edge until cmp_out stays on "
        "the correct side of vdd/2, at the overdrive beyond the testbench's own trip point. The 10 mV points are "
        "the condition of comparator_delay, which takes the slower sign. A reject delay of 0 ns means that cmp_out "
        "never left the low level of the idle comparator. doc/sweeps/delay.csv holds the figures, and "
        "doc/sweeps/delay.png plots them.",
        "",
        ".. list-table:: Delay from the select edge (ns)",
        "   :header-rows: 1",
        "",
        "   * - Overdrive (mV)",
    ]
    for corner in corners:
        lines += [f"     - {corner}, pass", f"     - {corner}, reject"]
    for overdrive in sorted({item.overdrive_mv for item in delays}):
        lines.append(f"   * - {overdrive:g}")
        for corner in corners:
            found = [item for item in delays if item.corner == corner and item.overdrive_mv == overdrive]
            cells = (f"{found[0].pass_ns:.2f}", f"{found[0].reject_ns:.2f}") if found else ("not run", "not run")
            lines += [f"     - {cell}" for cell in cells]
    verdict = ", ".join(f"e{index} {'passed' if verdicts[f'e{index}_passed'] else 'rejected'}"
                        for index in (1, 2, 3))
    lines += [
        "",
        "Event pattern",
        "-------------",
        "",
        f"doc/sweeps/pattern.png shows the pattern testbench's waveforms from {pattern.cite()}. It gives {verdict}, "
        f"with a margin of {verdicts['margin_mv']:.1f} mV.",
        "",
    ]
    return "\n".join(lines)


# Plots

def plot_window(points: list[WindowPoint], check: WindowPoint, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, (window, error) = pyplot.subplots(2, 1, sharex=True, figsize=(7, 7), height_ratios=[2, 1])
    currents = [point.i1_a for point in points]
    ends = [min(currents) / 1.5, max(currents) * 1.5]

    # Draw each div code's windows against the line
    for ratio in sorted({point.ratio for point in points}):
        series = [point for point in points if point.ratio == ratio]
        label = f"N = {ratio} (div = {series[0].div1}{series[0].div0})"
        window.loglog([point.i1_a for point in series], [point.dt_us for point in series], marker="o",
                      markersize=4, label=label)
        error.semilogx([point.i1_a for point in series], [100 * point.error for point in series], marker="o",
                       markersize=4, label=label)
    window.loglog(ends, [line_us(current) for current in ends], color="black", linestyle="--",
                  label="C (Vrs - Vth) / I1 = 165 fF x 0.61 V / I1")
    window.plot([check.i1_a], [check.dt_us], marker="s", markersize=11, markerfacecolor="none", color="black",
                linestyle="none", label=f"iref = {engineering(check.iref_a, 'A')} at N = 8, {100 * check.error:+.1f}%")
    window.set_ylabel("window dT (us)")
    window.set_title("Window of the extracted filter cell against I1 at tt", fontsize=11)
    window.grid(True, which="both", alpha=0.3)
    window.legend(fontsize=8)

    # Draw the error against the line with the 5% and 10% bands
    bands = []
    for limit, style, name in ((CHECK_LIMIT, "--", "check"), (DEPARTURE_LIMIT, ":", "departure")):
        bands.append(error.axhline(100 * limit, color="grey", linestyle=style, linewidth=1,
                                   label=f"{100 * limit:g}% ({name})"))
        error.axhline(-100 * limit, color="grey", linestyle=style, linewidth=1)
    error.axhline(0, color="black", linestyle="--", linewidth=1)
    error.legend(handles=bands, fontsize=8, loc="upper left")
    error.set_xlabel("I1 = iref / N (A)")
    error.set_ylabel("dT against the line (%)")
    error.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)


def plot_division(points: list[DivisionPoint], path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, (error, spread) = pyplot.subplots(2, 1, sharex=True, figsize=(7, 7), height_ratios=[2, 1])
    ratios = sorted({point.ratio for point in points})
    widest = {point.i1_a: point.error_pct for point in points if point.ratio == ratios[-1]}

    # Draw each div code's error against I1, and its difference from the widest division's
    for number, ratio in enumerate(ratios):
        series = [point for point in points if point.ratio == ratio]
        label = f"N = {ratio} (div = {series[0].div1}{series[0].div0})"
        marker = "os^v"[number % 4]
        error.semilogx([point.i1_a for point in series], [point.error_pct for point in series], marker=marker,
                       markersize=4, label=label)
        shared = [point for point in series if point.i1_a in widest]
        spread.semilogx([point.i1_a for point in shared], [point.error_pct - widest[point.i1_a] for point in shared],
                        marker=marker, markersize=4, label=label)

    # Mark the limit of the mirror_division rows at their own I1
    error.axhline(100 * DIVISION_LIMIT, color="grey", linestyle=":", linewidth=1,
                  label=f"{100 * DIVISION_LIMIT:g}%, limit of the mirror_division rows at 1 nA")
    error.axhline(-100 * DIVISION_LIMIT, color="grey", linestyle=":", linewidth=1)
    for axes in (error, spread):
        axes.axvline(1e-9, color="grey", linestyle="--", linewidth=1)
        axes.axhline(0, color="black", linestyle="--", linewidth=1)
        axes.grid(True, which="both", alpha=0.3)
    error.set_ylabel("I1 against iref / N (%)")
    error.set_title("Division of the mirror through the div pins of the extracted filter cell at tt, node at vrs",
                    fontsize=10)
    error.legend(fontsize=8)
    spread.set_xlabel("I1 = iref / N (A)")
    spread.set_ylabel(f"difference from N = {ratios[-1]} (points)")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)


def plot_delay(points: list[DelayPoint], path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=(7, 4.5))
    corners = sorted({point.corner for point in points}, key=[point.corner for point in points].index)
    for number, corner in enumerate(corners):
        series = [point for point in points if point.corner == corner]
        overdrives = [point.overdrive_mv for point in series]
        colour = f"C{number}"
        axes.semilogx(overdrives, [point.pass_ns for point in series], marker="o", color=colour,
                      label=f"{corner}, pass (vcap above vth)")
        axes.semilogx(overdrives, [point.reject_ns for point in series], marker="v", color=colour,
                      linestyle="--", label=f"{corner}, reject (0: cmp_out stays low)")
    axes.axhline(20, color="grey", linestyle=":", label="comparator_delay at 10 mV, at most 20 ns")
    axes.set_xlabel("overdrive beyond the trip point (mV)")
    axes.set_ylabel("delay from the select edge (ns)")
    axes.set_title(f"Comparator decision delay against overdrive, extracted filter cell at {' and '.join(corners)}",
                   fontsize=10)
    axes.set_ylim(bottom=-1)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)


def plot_pattern(waves: dict[str, list[float]], verdicts: dict[str, float], path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    time = waves["time"]
    edges = select_edges(time, waves["xsel"], max(waves["xsel"]) / 2)
    if len(edges) != 3:
        raise SweepError(f"the pattern's waveforms show {len(edges)} select edges, not three")
    names = [f"e{index} {'passed' if verdicts[f'e{index}_passed'] else 'rejected'}" for index in (1, 2, 3)]
    node = (("xdut.vcap", "vcap"), ("xdut.xcomparator.replica", "replica (sampled vth)"), ("vth", "vth"))
    rows = (
        ("handshake (V)", (("xsel", "xsel"), ("passen", "passen"), ("ack", "ack"))),
        ("verdict (V)", (("xdut.cmp_out", "cmp_out"), ("pass", "pass"))),
        ("node (V)", node),
    )
    figure = pyplot.figure(figsize=(9, 8.5))
    grid = figure.add_gridspec(len(rows) + 1, len(edges), height_ratios=[1.3] + [1.0] * len(rows))

    # Draw the node over the whole pattern with the events marked
    overview = figure.add_subplot(grid[0, :])
    for probe, label in node:
        overview.plot([1e3 * value for value in time], waves[probe], label=label, linewidth=1)
    for edge, name in zip(edges, names):
        last = edge == edges[-1]
        overview.axvline(1e3 * edge, color="grey", linestyle=":", linewidth=1)
        overview.annotate(name, (1e3 * edge, 0.97), xycoords=("data", "axes fraction"), xytext=(-4 if last else 4, 0),
                          textcoords="offset points", fontsize=8, va="top", ha="right" if last else "left")
    overview.set_xlabel("time (ms)")
    overview.set_ylabel("node (V)")
    overview.set_title("Event pattern of the extracted filter cell at tt, I1 = 100 pA (dT = 1.0065 ms)", fontsize=10)
    overview.grid(True, alpha=0.3)
    overview.legend(fontsize=7, loc="lower left")

    # Draw each event from 20 ns before its select edge to 200 ns after it
    for column, (edge, name) in enumerate(zip(edges, names)):
        inside = [index for index, value in enumerate(time) if -20e-9 <= value - edge <= 200e-9]
        window = list(range(max(inside[0] - 1, 0), min(inside[-1] + 2, len(time))))
        after_ns = [1e9 * (time[index] - edge) for index in window]
        for row, (label, probes) in enumerate(rows, start=1):
            axes = figure.add_subplot(grid[row, column])
            for probe, legend in probes:
                axes.plot(after_ns, [waves[probe][index] for index in window], label=legend, linewidth=1)
            axes.set_xlim(-20, 200)
            axes.grid(True, alpha=0.3)
            axes.tick_params(labelsize=8)
            if row == 1:
                axes.set_title(name, fontsize=9)
            if column == 0:
                axes.set_ylabel(label, fontsize=9)
            if column == len(edges) - 1:
                axes.legend(fontsize=7, loc="center right")
            if row == len(rows):
                axes.set_xlabel("after select (ns)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)


# Runs

def simulate(name: str, command: list[str], output: Callable[[], Path], reuse: bool) -> record.Run:
    """Run signoff sim, and record its command, commit and date with the file that it left."""
    text = shlex.join(command)
    record_path = RECORDS / f"sweeps_{name}.json"
    if reuse:
        print(f"sweeps: reusing the {name} run recorded in {record_path}", flush=True)
        return load_record(record_path, output())

    # Run sign-off's simulation with the environment's python first on the path
    print(f"sweeps: running {text}", flush=True)
    try:
        started = record.commit(Path.cwd())
    except ValueError as error:
        raise SweepError(str(error)) from None
    environment = dict(os.environ, PATH=f"{Path(sys.executable).parent}{os.pathsep}{os.environ.get('PATH', '')}")
    try:
        result = subprocess.run(command, env=environment)
    except OSError as error:
        raise SweepError(f"signoff cannot be run: {error}") from None

    # Accept status 1, which signoff sim gives when a row misses, as it must away from the rows' own conditions.
    # Every run's log is read for its figures below, so a void run still fails the sweep.
    if result.returncode not in (0, 1):
        raise SweepError(f"{text} exited with status {result.returncode}")

    # Record the run
    left = output()
    try:
        return record.write(record_path, text, left, Path.cwd(), started)
    except ValueError as error:
        raise SweepError(f"the run of {text} could not be recorded: {error}") from None


def load_record(record_path: Path, output: Path) -> record.Run:
    try:
        return record.load(record_path, output)
    except ValueError as error:
        raise SweepError(str(error)) from None


def sim_command(bench: str, corners: tuple[str, ...], sweeps: list[tuple[str, tuple[str, ...]]], out: Path,
                cores: int) -> list[str]:
    command = ["signoff", "sim", str(STUDY), bench, "--corner", ",".join(corners), "--samples", "0"]
    for name, values in sweeps:
        command += ["--at", f"{name}={','.join(values)}"]
    return command + ["-j", str(cores), "--out", str(out)]


def values_file(out: Path) -> Callable[[], Path]:
    def find() -> Path:
        path = out / "spec" / "values.csv"
        if not path.is_file():
            raise SweepError(f"the run left no {path}")
        return path
    return find


def waves_file(out: Path) -> Callable[[], Path]:
    def find() -> Path:
        folders = sorted(path for path in (out / "spec" / "pattern").glob("*") if path.is_dir())
        if len(folders) != 1:
            raise SweepError(f"{out} holds {len(folders)} pattern runs, not one")
        path = folders[0] / WAVES_FILE
        if not path.is_file():
            raise SweepError(f"the run left no {path}")
        return path
    return find


RUNS = ("window", "delay", "pattern", "division")


def sweep(reuse: set[str], cores: int = CORES) -> int:
    if not STUDY.is_file():
        raise SweepError(f"no {STUDY}; run the sweeps from the project's root")
    if importlib.util.find_spec("matplotlib") is None:
        raise SweepError("matplotlib is missing; install it with pip install -e .[plot]")

    # Sweep the window over iref at the four div codes
    window_out = OUT / "window"
    command = sim_command("window", ("tt",), [("iref_level", IREF_LEVELS), ("div0_level", ("0", "1")),
                                              ("div1_level", ("0", "1"))], window_out, cores)
    window_run = simulate("window", command, values_file(window_out), "window" in reuse)
    window = window_points(read_runs(window_out, "window", ("dt_us",), ("iref_level", "div0_level", "div1_level")))
    if len(window) != len(IREF_LEVELS) * len(DIV_CODES):
        raise SweepError(f"{window_out} holds {len(window)} window runs, not {len(IREF_LEVELS) * len(DIV_CODES)}")
    print(f"sweeps: read {len(window)} window runs", flush=True)
    for point in window:
        print(f"  N = {point.ratio}, iref = {engineering(point.iref_a, 'A')}, I1 = {engineering(point.i1_a, 'A')}: "
              f"dT = {point.dt_us:.6g} us, line {point.line_us:.6g} us, {100 * point.error:+.2f}%")

    # Time the comparator's decisions over the overdrive
    delay_out = OUT / "delay"
    command = sim_command("comparator", DELAY_CORNERS, [("overdrive", OVERDRIVES)], delay_out, cores)
    delay_run = simulate("delay", command, values_file(delay_out), "delay" in reuse)
    delays = delay_points(read_runs(delay_out, "comparator", DELAY_FIGURES, ("overdrive",)))
    if len(delays) != len(OVERDRIVES) * len(DELAY_CORNERS):
        raise SweepError(f"{delay_out} holds {len(delays)} comparator runs, not {len(OVERDRIVES) * len(DELAY_CORNERS)}")
    print(f"sweeps: read {len(delays)} comparator runs", flush=True)
    for item in delays:
        print(f"  {item.corner}, {item.overdrive_mv:g} mV: pass {item.pass_ns:.3f} ns, reject {item.reject_ns:.3f} ns, "
              f"slower {item.delay_ns:.3f} ns (trip point {item.offset_mv:.2f} mV above vth)")

    # Write the pattern's waveforms once
    pattern_out = OUT / "pattern"
    command = sim_command("pattern", ("tt",), [("waves", ("1",))], pattern_out, 1)
    pattern_run = simulate("pattern", command, waves_file(pattern_out), "pattern" in reuse)
    pattern = read_runs(pattern_out, "pattern", PATTERN_FIGURES, ("waves",))
    verdicts = pattern[0].figures
    waves = read_waves(waves_file(pattern_out)())
    print(f"sweeps: read {len(waves['time'])} samples of the pattern's waveforms", flush=True)

    # Measure the mirror's division at each I1 of the window sweep within the bench's range
    division_out = OUT / "division"
    levels = division_levels()
    command = sim_command("division", ("tt",), [("i1_level", levels)], division_out, cores)
    division_run = simulate("division", command, values_file(division_out), "division" in reuse)
    division = division_points(read_runs(division_out, "division", tuple(DIVISION_FIGURES), ("i1_level",)), levels)
    print(f"sweeps: read {len(division) // len(DIVISION_FIGURES)} division runs", flush=True)
    for reading in division:
        print(f"  N = {reading.ratio}, I1 = {engineering(reading.i1_a, 'A')}: {reading.error_pct:+.3f}%")

    # Write the tables and plots
    point = check_point(window)
    DOC.mkdir(parents=True, exist_ok=True)
    write_csv(DOC / "window.csv", generated(window_run), WINDOW_HEADER, window_rows(window))
    write_csv(DOC / "delay.csv", generated(delay_run), DELAY_HEADER, delay_rows(delays))
    write_csv(DOC / "division.csv", generated(division_run), DIVISION_HEADER, division_rows(division))
    write_csv(DOC / "pattern.csv", generated(pattern_run), list(PATTERN_FIGURES),
              [[f"{verdicts[name]:.6g}" for name in PATTERN_FIGURES]])
    plot_window(window, point, DOC / "window.png")
    plot_delay(delays, DOC / "delay.png")
    plot_pattern(waves, verdicts, DOC / "pattern.png")
    plot_division(division, DOC / "division.png")
    print(f"sweeps: wrote the tables and plots into {DOC}", flush=True)

    # Report where the sweep leaves the line, and what the mirror and the handshake give of it
    departed = account(window, division)
    if departed:
        print(f"sweeps: {len(departed)} points lie more than {100 * DEPARTURE_LIMIT:g}% off the line:")
        for line, departure in zip(departures(window), departed):
            mirror = "not measured" if departure.mirror_part is None else f"{percent(departure.mirror_part)}%"
            print(f"  {line}: mirror {mirror}, handshake {percent(departure.handshake_part)}%, "
                  f"rest {percent(departure.rest)}%")
    else:
        print(f"sweeps: every point lies within {100 * DEPARTURE_LIMIT:g}% of the line")

    # Compare the window at the condition of window_mean with the line
    print(f"sweeps: at iref = {engineering(point.iref_a, 'A')} and N = 8 the window is {point.dt_us:.6g} us against "
          f"{point.line_us:.6g} us from C (Vrs - Vth) / I1, {100 * point.error:+.2f}% (limit {100 * CHECK_LIMIT:g}%)")
    error = compare(point.dt_us, point.line_us)
    (DOC / "summary.rst").write_text(summary(window_run, delay_run, pattern_run, division_run, (point, error),
                                             departed, rest_range(window, division), division, delays,
                                             verdicts))
    print(f"sweeps: wrote {DOC / 'summary.rst'}")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Run the characterisation sweeps of the filter cell")
    parser.add_argument("--reuse", nargs="*", choices=RUNS, metavar="RUN",
                        help="read the named runs of the last sweep (all four when none is named), whose records must "
                             f"still match, instead of simulating them ({', '.join(RUNS)})")
    parser.add_argument("--jobs", "-j", type=int, default=CORES, help=f"cores of each signoff sim (default {CORES})")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    reuse = set() if arguments.reuse is None else set(arguments.reuse or RUNS)
    try:
        return sweep(reuse, arguments.jobs)
    except SweepError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except CheckFailed as error:
        print(f"sweeps failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
