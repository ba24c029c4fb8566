"""Mismatch study of the filter cell"""

from __future__ import annotations

import argparse
import csv
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path
from string import Template

from cacwin.studies import record, runs

CONFIG = Path("signoff/filter_cell.toml")
OUT = Path("build/mc")
RECORD = Path("build/runs/mc.json")
TEMPLATE = Path("doc/templates/mismatch.rst")
DOCUMENT = Path("doc/mismatch.rst")
PLOTS = Path("doc/mismatch")

# Axis labels of the histograms
LABELS = {"dt_us": "window dT (us)", "offset_mv": "trip point less vth (mV)"}

# Figures read from every sample besides the row's own
ALSO = {"pattern": ("margin_mv",), "comparator": ("delay_ns",), "window": ()}
WHERE = re.compile(r"^(\w+), (.+) of (\d+) samples$")


@dataclass(frozen=True)
class Sampled:
    """One sampled row at one corner: signoff's statistic and each sample's figures."""

    row: runs.Row
    corner: str
    statistic: str
    figure: float
    samples: list[dict[str, float]]

    def values(self, name: str) -> list[float]:
        return [sample[name] for sample in self.samples]


def statistics_of(values_csv: Path) -> dict[tuple[str, str], tuple[str, int, float]]:
    """signoff's statistic of each sampled row at each corner: its kind, its sample count and its value."""
    try:
        with values_csv.open(newline="") as handle:
            table = list(csv.DictReader(handle))
    except OSError as error:
        raise ValueError(f"{values_csv} cannot be read: {error}") from error
    found = {}
    for line in table:
        match = WHERE.match(line.get("where") or "")
        if match is None:
            continue
        try:
            value = float(line["value"])
        except (TypeError, ValueError) as error:
            raise ValueError(f"{values_csv}: {line['row']} at {line['where']} is not a number") from error
        found[(line["row"], match.group(1))] = (match.group(2), int(match.group(3)), value)
    return found


def collect(out: Path, limits: dict[str, runs.Row]) -> list[Sampled]:
    """Every sampled row at each of its corners, with every sample's figures; a missing sample is an error."""
    stats = statistics_of(out / "spec" / "values.csv")
    found = []
    for row in limits.values():
        if not row.samples:
            continue
        bench, name = row.figure.split(".")
        for corner in row.corners:
            if (row.name, corner) not in stats:
                raise ValueError(f"{out}: signoff gave no statistic of {row.name} at {corner}")
            kind, count, figure = stats[(row.name, corner)]
            names = (name, *ALSO[bench])
            samples = [runs.figures(out / "spec" / bench / f"{corner}_sample_{index}" / "run.log", names)
                       for index in range(1, count + 1)]
            found.append(Sampled(row, corner, kind, figure, samples))
    if not found:
        raise ValueError(f"{CONFIG} has no sampled row")
    return found


def table(sampled: list[Sampled]) -> str:
    body = []
    for entry in sampled:
        name = entry.row.figure.split(".")[1]
        values = entry.values(name)
        also = []
        for other in ALSO[entry.row.figure.split(".")[0]]:
            others = entry.values(other)
            also.append(f"{other} {min(others):.4g} to {max(others):.4g}")
        if name == "correct":
            also.append(f"{sum(1 for value in values if value < 1)} incorrect")
        body.append([entry.row.name, entry.corner, str(len(values)), f"{entry.statistic} {entry.figure:.4g}",
                     entry.row.limit(), f"{statistics.fmean(values):.4g}", f"{min(values):.4g}",
                     f"{max(values):.4g}", ", ".join(also)])
    return runs.list_table(["row", "corner", "samples", "statistic", "limit", "mean", "least", "greatest", "also"],
                           body)


def centres(sampled: list[Sampled], out: Path) -> str:
    """The mean of each spread row's samples against the same run without mismatch at that corner."""
    body = []
    for entry in sampled:
        bench, name = entry.row.figure.split(".")
        if name == "correct":
            continue
        nominal = runs.figures(out / "spec" / bench / entry.corner / "run.log", (name,))[name]
        mean = statistics.fmean(entry.values(name))
        unit = f" {entry.row.unit}" if entry.row.unit else ""
        body.append([entry.row.name, entry.corner, f"{mean:.4g}{unit}", f"{nominal:.4g}{unit}",
                     f"{mean - nominal:+.3g}{unit}"])
    return runs.list_table(["row", "corner", "mean of the samples", "without mismatch", "difference"], body)


def plot(sampled: list[Sampled], folder: Path) -> list[Path]:
    """A histogram of each spread row's figure, one series per corner."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError as error:
        raise ValueError(f"the histograms need matplotlib: pip install -e \".[plot]\" ({error})") from error

    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for row_name in dict.fromkeys(entry.row.name for entry in sampled):
        entries = [entry for entry in sampled if entry.row.name == row_name]
        name = entries[0].row.figure.split(".")[1]
        if name == "correct":
            continue
        figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
        for entry in entries:
            axes.hist(entry.values(name), bins=30, histtype="step", label=f"{entry.corner} ({len(entry.samples)})")
        axes.set_xlabel(LABELS.get(name, entries[0].row.figure))
        axes.set_ylabel("samples")
        axes.set_title(f"{row_name}: {name} over mismatch samples")
        axes.legend()
        figure.tight_layout()
        path = folder / f"{row_name}.png"
        figure.savefig(path, metadata={"Software": None})
        plt.close(figure)
        written.append(path)
    return written


def write(root: Path, out: Path, run_record: Path) -> Path:
    limits = runs.rows(CONFIG, root)
    run = record.load(run_record, out / "spec" / "values.csv")
    sampled = collect(out, limits)
    plots = plot(sampled, root / PLOTS)
    figures = "\n\n".join(f".. image:: {path.relative_to(root / DOCUMENT.parent)}" for path in plots)
    try:
        text = Template((root / TEMPLATE).read_text()).substitute(
            generated=f"Generated by ``make mc`` from {TEMPLATE}; edit the template.", run=run.cite(),
            table=table(sampled), centres=centres(sampled, out), plots=figures)
    except (OSError, KeyError, ValueError) as error:
        raise ValueError(f"{TEMPLATE} cannot be filled: {error}") from error
    (root / DOCUMENT).write_text(text)
    return root / DOCUMENT


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m cacwin.studies.mismatch",
                                     description="Write the mismatch study from the last make mc")
    parser.add_argument("--out", type=Path, default=OUT, help="folder of the signoff sim run")
    parser.add_argument("--record", type=Path, default=RECORD, help="record of that run")
    arguments = parser.parse_args(argv)
    try:
        path = write(Path.cwd(), arguments.out, arguments.record)
    except ValueError as error:
        print(f"mismatch: error: {error}", file=sys.stderr)
        return 2
    print(f"mismatch: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
