"""Corner crossings of the filter cell"""

from __future__ import annotations

import argparse
import json
import shlex
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from string import Template

from cacwin.studies import record, runs

CONFIG = Path("signoff/study.toml")
OUT = Path("build/crossings")
SUMMARY = OUT / "summary.json"
RECORD = Path("build/runs/crossings.json")
TEMPLATE = Path("doc/templates/crossings.rst")
DOCUMENT = Path("doc/crossings.rst")

# Corners of the specification, and the rows that judge each bench at a crossing
CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot", "sf", "fs", "tt_3v3")
JUDGED = {"pattern": "pattern_corners", "window": "window_mean", "reset": "reset_settling"}

# Time-out of one crossing's signoff sim, with its longest runs near 10 minutes each
TIMEOUT_S = 3600


@dataclass(frozen=True)
class Crossing:
    name: str
    title: str
    benches: tuple[str, ...]
    corners: tuple[str, ...]
    at: tuple[tuple[str, str], ...] = ()

    def levels(self, bench: str, root: Path) -> tuple[tuple[str, str], ...]:
        """The crossing's levels that the bench takes, since signoff refuses a parameter that a deck never uses."""
        taken = runs.parameters(root / "benches" / f"{bench}.sp") | {"vdd", "temp"}
        return tuple((name, values) for name, values in self.at if name in taken)

    def command(self, bench: str, jobs: int, root: Path) -> list[str]:
        words = ["signoff", "sim", str(CONFIG), bench, "--samples", "0", "-j", str(jobs),
                 "--corner", ",".join(self.corners)]
        for name, values in self.levels(bench, root):
            words += ["--at", f"{name}={values}"]
        return words + ["--out", str(OUT / self.name / bench)]

    def runs(self, bench: str, root: Path) -> int:
        count = len(self.corners)
        for _, values in self.levels(bench, root):
            count *= len(values.split(","))
        return count


CODES = (("div0_level", "0,1"), ("div1_level", "0,1"))
CROSSINGS = (
    Crossing("supply", "vdd = 3.6 V at the four extreme corners", ("pattern", "window"),
             ("ss_cold", "ff_hot", "ss_hot", "ff_cold"), (("vdd", "3.6"),)),
    Crossing("capacitors", "capacitors and resistors high against ff and low against ss, at -40 C and 85 C",
             ("pattern", "window"), ("ff_cold_cap_high", "ff_hot_cap_high", "ss_cold_cap_low", "ss_hot_cap_low")),
    Crossing("ssn_top", "vth at the top of its range (0.9 V) with ssn = vth - 0.2 V and vrs = 1.15 V",
             ("pattern", "reset"), CORNERS,
             (("vth_level", "0.9"), ("ssn_level", "0.7"), ("vrs_level", "1.15"), ("start_level", "0.7"))),
    Crossing("ssn_bottom", "ssn at the bottom of its range (0 V) with vth = ssn + 0.2 V", ("pattern", "reset"),
             CORNERS, (("vth_level", "0.2"), ("ssn_level", "0"), ("start_level", "0"))),
    Crossing("vrs_top", "vrs at the top of its range (1.15 V)", ("pattern", "reset"), CORNERS,
             (("vrs_level", "1.15"),)),
    Crossing("vrs_bottom", "vrs at the bottom of its range (vth + 0.2 V = 0.7 V)", ("pattern", "reset"), CORNERS,
             (("vrs_level", "0.7"),)),
    Crossing("iref_top", "iref at the top of its range (0.3 uA) at every div code", ("pattern",), CORNERS,
             (("iref_level", "0.3u"), *CODES)),
    Crossing("iref_bottom_hot", "iref at the bottom of its range at 85 C (10 pA) at every div code", ("pattern",),
             ("ss_hot", "ff_hot"), (("iref_level", "10p"), *CODES)),
    Crossing("iref_bottom", "iref at the bottom of its range below 40 C (100 fA) at every div code", ("pattern",),
             ("tt", "ff_cold", "ss_cold", "sf", "fs", "tt_3v3"), (("iref_level", "100f"), *CODES)),
)


@dataclass(frozen=True)
class Result:
    crossing: str
    bench: str
    run: str
    figures: dict[str, float]
    row: str
    value: float | None
    met: bool
    error: str

    def as_dict(self) -> dict[str, object]:
        return {"crossing": self.crossing, "bench": self.bench, "run": self.run, "figures": self.figures,
                "row": self.row, "value": self.value, "met": self.met, "error": self.error}


def collect(crossing: Crossing, root: Path, limits: dict[str, runs.Row]) -> list[Result]:
    """Read every run of a crossing from its folders; a void run is a result with an error."""
    results = []
    for bench in crossing.benches:
        out = root / OUT / crossing.name / bench
        judged = runs.judged(out / "spec" / "values.csv") if (out / "spec" / "values.csv").is_file() else {}
        names = runs.echoed(root / "benches" / f"{bench}.sp")
        row = limits[JUDGED[bench]]
        folders = sorted(path for path in (out / "spec" / bench).glob("*") if path.is_dir())
        if len(folders) != crossing.runs(bench, root):
            raise ValueError(f"{crossing.name}: {len(folders)} runs of {bench} in {out}, where the crossing "
                             f"makes {crossing.runs(bench, root)}")
        for folder in folders:
            value = judged.get((row.name, folder.name))
            try:
                found = runs.figures(folder / "run.log", names)
                error = "" if value is not None else f"signoff judged no {row.name} for this run"
            except ValueError as problem:
                found, error = {}, str(problem)
            met = value is not None and not error and row.holds(value)
            results.append(Result(crossing.name, bench, folder.name, found, row.name, value, met, error))
    return results


def run(root: Path, jobs: int) -> list[Result]:
    """Run every crossing with signoff sim, and read its runs."""
    limits = runs.rows(CONFIG, root)
    results: list[Result] = []
    for crossing in CROSSINGS:
        for bench in crossing.benches:
            command = crossing.command(bench, jobs, root)
            print(f"crossings: {shlex.join(command)}", flush=True)

            # Empty the run's folder first, so that a run that stops early leaves no older runs to be read
            shutil.rmtree(root / OUT / crossing.name / bench, ignore_errors=True)
            (root / OUT / crossing.name).mkdir(parents=True, exist_ok=True)
            done = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=TIMEOUT_S)
            (root / OUT / crossing.name / f"{bench}.txt").write_text(done.stdout + done.stderr)

            # Accept status 1, which signoff sim gives when a row misses, since the crossings leave its corners
            if done.returncode not in (0, 1):
                raise ValueError(f"{shlex.join(command)} exited with status {done.returncode}; see "
                                 f"{OUT / crossing.name / bench}.txt")
        results += collect(crossing, root, limits)
    summary = {"crossings": [{"name": crossing.name, "title": crossing.title,
                              "commands": [shlex.join(crossing.command(bench, jobs, root))
                                           for bench in crossing.benches]} for crossing in CROSSINGS],
               "results": [result.as_dict() for result in results]}
    (root / SUMMARY).write_text(json.dumps(summary, indent=1) + "\n")
    return results


def load(root: Path) -> tuple[list[dict[str, object]], list[Result]]:
    try:
        summary = json.loads((root / SUMMARY).read_text())
        crossings: list[dict[str, object]] = [{"name": str(entry["name"]), "title": str(entry["title"]),
                                               "commands": [str(line) for line in entry["commands"]]}
                                              for entry in summary["crossings"]]
        results = [Result(str(entry["crossing"]), str(entry["bench"]), str(entry["run"]),
                          {str(key): float(value) for key, value in entry["figures"].items()}, str(entry["row"]),
                          None if entry["value"] is None else float(entry["value"]), bool(entry["met"]),
                          str(entry["error"])) for entry in summary["results"]]
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise ValueError(f"{SUMMARY} cannot be read; run the crossings first ({error})") from error
    return crossings, results


def table(results: list[Result]) -> str:
    """One table of a bench's runs at a crossing: the run, each figure and the row's verdict."""
    names: list[str] = []
    for result in results:
        names += [name for name in result.figures if name not in names]
    lines = [".. csv-table::", f"   :header: run, {', '.join(names)}, {results[0].row}", ""]
    for result in results:
        verdict = ("met" if result.met else "missed") if not result.error else f"no figure: {result.error}"
        cells = [f"{result.figures[name]:.4g}" if name in result.figures else "" for name in names]
        lines.append("   " + ", ".join([result.run, *cells, '"' + verdict.replace('"', "'") + '"']))
    return "\n".join(lines)


def sections(crossings: list[dict[str, object]], results: list[Result]) -> str:
    parts: list[str] = []
    for crossing in crossings:
        title = str(crossing["title"])
        heading = title[0].upper() + title[1:]
        commands = crossing["commands"]
        assert isinstance(commands, list)
        parts += [heading, "-" * len(heading), "", "::", "", *[f"   {line}" for line in commands], ""]
        mine = [result for result in results if result.crossing == crossing["name"]]
        for bench in dict.fromkeys(result.bench for result in mine):
            parts += [table([result for result in mine if result.bench == bench]), ""]
    return "\n".join(parts)


def misses(results: list[Result]) -> str:
    missed = [result for result in results if not result.met]
    if not missed:
        return "Every run of every crossing meets its row."
    lines = []
    for result in missed:
        reason = result.error or f"{result.row} reads {result.value:g}"
        lines.append(f"- {result.crossing}, {result.bench} at {result.run}: {reason}")
    return "\n".join(lines)


def write(root: Path) -> int:
    """Write the crossings document from the last run and its record; the number of runs that miss."""
    crossings, results = load(root)
    study = record.load(root / RECORD, root / SUMMARY)
    try:
        template = Template((root / TEMPLATE).read_text())
        text = template.substitute(run=study.cite(), crossings=sections(crossings, results), misses=misses(results),
                                   generated=f"Generated by ``make crossings`` from {TEMPLATE}; edit the template.")
    except (OSError, KeyError, ValueError) as error:
        raise ValueError(f"{TEMPLATE} cannot be filled: {error}") from error
    (root / DOCUMENT).write_text(text)
    return sum(1 for result in results if not result.met)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m cacwin.studies.crossings",
                                     description="Run the filter cell at the crossings of its ranges")
    parser.add_argument("step", choices=("run", "write"))
    parser.add_argument("-j", "--jobs", type=int, default=2, help="cores for each signoff sim")
    arguments = parser.parse_args(argv)
    root = Path.cwd()
    try:
        if arguments.step == "run":
            started = record.commit(root)
            results = run(root, arguments.jobs)
            void = [result for result in results if result.error]
            record.write(root / RECORD, f"make crossings JOBS={arguments.jobs}", root / SUMMARY, root, started)
            print(f"crossings: {len(results)} runs, {sum(not r.met for r in results)} miss, {len(void)} void")
            return 1 if void else 0
        missed = write(root)
        print(f"crossings: wrote {DOCUMENT}, {missed} runs miss their row")
        return 0
    except (ValueError, subprocess.TimeoutExpired) as error:
        print(f"crossings: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
