"""Tests of the study readers, the crossings, the mismatch study and the datasheet"""

from __future__ import annotations

import csv
import json
import shutil
import subprocess
import sys
from dataclasses import asdict
from pathlib import Path

import pytest

from cacwin.studies import crossings, datasheet, mismatch, record, runs
from conftest import ROOT

FIXTURES = Path(__file__).resolve().parent / "fixtures" / "datasheet"


# Run logs and values
def test_figures_reads_the_last_value_of_each_name(tmp_path: Path) -> None:
    log = tmp_path / "run.log"
    log.write_text("start = 1\ncorrect = 0\nmargin_mv = 5.5\ncorrect = 1\nstart      =  2.0e-03\n")
    assert runs.figures(log, ("correct", "margin_mv")) == {"correct": 1.0, "margin_mv": 5.5}


def test_figures_refuses_a_missing_or_garbled_figure(tmp_path: Path) -> None:
    log = tmp_path / "run.log"
    log.write_text("correct = 1\nmargin_mv = nan\n")
    with pytest.raises(ValueError, match="printed no dt_us"):
        runs.figures(log, ("dt_us",))
    with pytest.raises(ValueError, match="not a number"):
        runs.figures(log, ("margin_mv",))
    with pytest.raises(ValueError, match="cannot be read"):
        runs.figures(tmp_path / "missing.log", ("correct",))


def test_echoed_names_come_from_the_deck_in_order() -> None:
    names = runs.echoed(ROOT / "benches" / "pattern.sp")
    assert names[-2:] == ("margin_mv", "correct") and "e1_above_vth_mv" in names


def test_echoed_refuses_a_deck_that_prints_nothing(tmp_path: Path) -> None:
    deck = tmp_path / "quiet.sp"
    deck.write_text("* quiet\n.control\nop\n.endc\n.end\n")
    with pytest.raises(ValueError, match="prints no figure"):
        runs.echoed(deck)


def test_judged_keys_values_by_row_and_run_folder(tmp_path: Path) -> None:
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\npattern_corners,tt vdd=3.6,1.0,,layout\n")
    assert runs.judged(values) == {("pattern_corners", "tt_vdd_3.6"): 1.0}


def test_judged_refuses_a_garbled_table(tmp_path: Path) -> None:
    values = tmp_path / "values.csv"
    values.write_text("row,where,value\npattern_corners,tt,one\n")
    with pytest.raises(ValueError, match="not a number"):
        runs.judged(values)
    values.write_text("name,value\n")
    with pytest.raises(ValueError, match="no row, where and value"):
        runs.judged(values)


def test_rows_read_the_included_limits() -> None:
    rows = runs.rows(Path("signoff/filter_cell.toml"), ROOT)
    assert rows["window_mean"].minimum == 80 and rows["window_mean"].maximum == 120
    assert rows["window_spread"].samples == 40 and rows["window_spread"].corners == ("tt", "ss_hot", "ff_cold")
    assert "droop_untied" in rows and "pattern_corners" in rows
    assert rows["cell_area_paper"].stretch and not rows["cell_width"].stretch
    assert rows["cell_width"].about == "cell_width" and rows["droop"].about.startswith("leakage of the capacitor")


@pytest.mark.parametrize("value, holds", [(79.999, False), (80.0, True), (120.0, True), (120.001, False),
                                          (float("nan"), False)])
def test_a_row_holds_inside_its_limits_only(value: float, holds: bool) -> None:
    row = runs.Row("window_mean", "window.dt_us", 80.0, 120.0, "us")
    assert row.holds(value) is holds


# Corner crossings
def _crossing_run(root: Path, crossing: crossings.Crossing, logs: dict[str, str], values: dict[str, float]) -> None:
    spec = root / crossings.OUT / crossing.name / "pattern" / "spec"
    for run, text in logs.items():
        folder = spec / "pattern" / run
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    lines = ["row,where,value,unit,netlist"] + [f"pattern_corners,{where},{value},,layout"
                                                for where, value in values.items()]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    (root / "benches").mkdir(exist_ok=True)
    shutil.copy(ROOT / "benches" / "pattern.sp", root / "benches" / "pattern.sp")


PATTERN_LOG = ("e1_above_vth_mv = -200\ne2_above_vth_mv = 300\ne3_above_vth_mv = -180\ne1_passed = 0\n"
               "e2_passed = {e2}\ne3_passed = 0\nmargin_mv = 80\ncorrect = {e2}\n")
LIMITS = {"pattern_corners": runs.Row("pattern_corners", "pattern.correct", 1.0, None, "")}


def test_crossing_runs_are_judged_by_their_row(tmp_path: Path) -> None:
    crossing = crossings.Crossing("supply", "vdd = 3.6 V", ("pattern",), ("ss_cold", "ff_hot"), (("vdd", "3.6"),))
    _crossing_run(tmp_path, crossing, {"ss_cold_vdd_3.6": PATTERN_LOG.format(e2=1),
                                       "ff_hot_vdd_3.6": PATTERN_LOG.format(e2=0)},
                  {"ss_cold vdd=3.6": 1.0, "ff_hot vdd=3.6": 0.0})
    results = {result.run: result for result in crossings.collect(crossing, tmp_path, LIMITS)}
    assert results["ss_cold_vdd_3.6"].met and not results["ff_hot_vdd_3.6"].met
    assert "ff_hot_vdd_3.6: pattern_corners reads 0" in crossings.misses(list(results.values()))


def test_a_void_crossing_run_is_an_error_not_a_pass(tmp_path: Path) -> None:
    crossing = crossings.Crossing("supply", "vdd = 3.6 V", ("pattern",), ("ss_cold",), (("vdd", "3.6"),))
    _crossing_run(tmp_path, crossing, {"ss_cold_vdd_3.6": "Error: measure failed\n"}, {})
    [result] = crossings.collect(crossing, tmp_path, LIMITS)
    assert not result.met and "printed no" in result.error


def test_a_crossing_with_a_run_missing_is_refused(tmp_path: Path) -> None:
    crossing = crossings.Crossing("codes", "codes", ("pattern",), ("tt",), (("div0_level", "0,1"),))
    _crossing_run(tmp_path, crossing, {"tt_div0_level_0.0": PATTERN_LOG.format(e2=1)}, {"tt div0_level=0.0": 1.0})
    with pytest.raises(ValueError, match="1 runs of pattern"):
        crossings.collect(crossing, tmp_path, LIMITS)


def test_every_crossing_names_known_corners_and_benches() -> None:
    corners = set(crossings.CORNERS) | {"ff_cold_cap_high", "ff_hot_cap_high", "ss_cold_cap_low", "ss_hot_cap_low"}
    for crossing in crossings.CROSSINGS:
        assert set(crossing.corners) <= corners
        assert set(crossing.benches) <= set(crossings.JUDGED)
        for bench in crossing.benches:
            command = crossing.command(bench, 2, ROOT)
            assert command[:4] == ["signoff", "sim", "signoff/study.toml", bench]
            assert crossing.runs(bench, ROOT) >= len(crossing.corners)


def test_a_crossing_gives_each_bench_only_the_levels_it_takes() -> None:
    crossing = crossings.Crossing("top", "top", ("pattern", "reset"), ("tt",),
                                  (("vth_level", "0.9"), ("start_level", "0.7"), ("vdd", "3.6")))
    assert crossing.levels("pattern", ROOT) == (("vth_level", "0.9"), ("vdd", "3.6"))
    assert crossing.levels("reset", ROOT) == (("start_level", "0.7"), ("vdd", "3.6"))


# Mismatch study
def test_mismatch_reads_signoffs_statistics(tmp_path: Path) -> None:
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      'window_spread,"tt, sigma/mean of 300 samples",0.021,,layout\n'
                      "window_mean,tt,98.0,us,layout\n")
    assert mismatch.statistics_of(values) == {("window_spread", "tt"): ("sigma/mean", 300, 0.021)}


def test_mismatch_refuses_a_missing_sample(tmp_path: Path) -> None:
    out = tmp_path / "mc"
    (out / "spec").mkdir(parents=True)
    (out / "spec" / "values.csv").write_text('row,where,value,unit,netlist\n'
                                             'window_spread,"tt, sigma/mean of 2 samples",0.02,,layout\n')
    folder = out / "spec" / "window" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("dt_us = 98\n")
    row = runs.Row("window_spread", "window.dt_us", None, 0.08, "", 2, "sigma/mean", ("tt",))
    with pytest.raises(ValueError, match="cannot be read"):
        mismatch.collect(out, {"window_spread": row})


def test_mismatch_counts_incorrect_patterns() -> None:
    row = runs.Row("pattern_yield", "pattern.correct", 0.95, None, "", 3, "mean", ("tt",))
    samples = [{"correct": 1.0, "margin_mv": 80.0}, {"correct": 0.0, "margin_mv": -2.0},
               {"correct": 1.0, "margin_mv": 60.0}]
    text = mismatch.table([mismatch.Sampled(row, "tt", "mean", 0.667, samples)])
    assert "1 incorrect" in text and "margin_mv -2 to 80" in text


# Datasheet
def test_margin_takes_the_nearer_limit_in_both_orders() -> None:
    row = runs.Row("window_mean", "window.dt_us", 80.0, 120.0, "us")
    assert datasheet.margin(row, 87.6, 113.6) == "6.4 us (5.3%)"
    assert datasheet.margin(row, 86.0, 100.0) == "6 us (7.5%)"


def test_margin_is_negative_past_a_limit() -> None:
    row = runs.Row("droop", "droop.leak_pa", None, 1.0, "pA")
    assert datasheet.margin(row, 0.1, 1.01).startswith("-0.01 pA")


def test_table_lines_refuse_a_garbled_table(tmp_path: Path) -> None:
    table = tmp_path / "table.md"
    table.write_text("| Row | Limit |\n|---|---|\n")
    with pytest.raises(ValueError, match="header row"):
        datasheet.table_lines(table)
    table.write_text((FIXTURES / "table.md").read_text() + "| short | row |\n")
    with pytest.raises(ValueError, match="cells where the header has 8"):
        datasheet.table_lines(table)


def test_sides_of_a_pin() -> None:
    pin = datasheet.Pin("vdd", "INOUT", "POWER", "met1", ((0.0, 33.8, 40.0, 34.0),))
    assert datasheet.sides(pin, 40.0, 39.4) == "left and right"
    inside = datasheet.Pin("x", "INPUT", "SIGNAL", "met2", ((1.0, 1.0, 2.0, 2.0),))
    assert datasheet.sides(inside, 40.0, 39.4) == "inside"


def _datasheet_root(tmp_path: Path) -> Path:
    """A project root with a fresh build, the fixture's sign-off run and its record."""
    root = tmp_path / "project"
    for folder in ("signoff", "doc/templates", "doc/sweeps", "build/runs"):
        (root / folder).mkdir(parents=True)
    for name in ("filter_cell.toml", "filter_cell.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, root / "signoff" / name)
    shutil.copy(ROOT / datasheet.TEMPLATE, root / datasheet.TEMPLATE)
    for name in ("window", "division", "delay", "pattern"):
        (root / "doc" / "sweeps" / f"{name}.png").write_bytes(b"\x89PNG\r\n")
        (root / "doc" / "sweeps" / f"{name}.csv").write_text(
            f"# Generated by the sweeps from `signoff sim {name}` at commit {'0' * 40} on 2026-12-23 00:01 UTC; "
            f"do not edit\nx,y\n1,2\n")
    built = subprocess.run([sys.executable, "-m", "cacwin", "build", str(ROOT / "designs" / "filter_cell.toml"),
                            "--out", str(root / "build")], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert built.returncode == 0, built.stderr

    # Copy the run and give its report the digests of the layout just built
    run = root / datasheet.RUN
    with (FIXTURES / "droop.csv").open(newline="") as handle:
        for line in csv.DictReader(handle):
            folder = run / "spec" / "droop" / line.pop("corner")
            folder.mkdir(parents=True)
            (folder / "run.sp").write_text("* droop bench, cut to its figures for the datasheet tests\n")
            (folder / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in line.items()))
    shutil.copy(FIXTURES / "table.md", run / "spec" / "table.md")
    shutil.copy(FIXTURES / "values.csv", run / "spec" / "values.csv")
    report = json.loads((FIXTURES / "report.json").read_text())
    report["inputs"] = {path: record.digest(root / path) for path in ("build/gds/filter_cell.gds",
                                                                       "build/lef/filter_cell.lef")}
    (run / "report.json").write_text(json.dumps(report))
    run_record = record.Run("make signoff", "0" * 40, "2026-12-22 21:26 UTC", record.digest(run / "report.json"))
    (root / datasheet.RECORD).write_text(json.dumps(asdict(run_record)))
    return root


def test_datasheet_twice_on_one_run_is_the_same(tmp_path: Path) -> None:
    root = _datasheet_root(tmp_path)
    first = datasheet.write(root).read_text()
    second = datasheet.write(root).read_text()
    assert first == second
    assert first.startswith("Generated by ``make datasheet``")
    for row in ("window_mean", "droop_untied", "mirror_switch_drop"):
        assert f"   * - {row}\n" in first
    assert "   * - mirror_tier\n" in first and "   * - vrs\n" in first and "$" not in first
    assert "From ``signoff sim delay`` at commit 000000000000 on 2026-12-23 00:01 UTC:" in first


def test_datasheet_refuses_a_sweep_that_names_no_run(tmp_path: Path) -> None:
    root = _datasheet_root(tmp_path)
    (root / "doc" / "sweeps" / "delay.csv").write_text("x,y\n1,2\n")
    with pytest.raises(ValueError, match="does not name its run"):
        datasheet.write(root)


def test_datasheet_refuses_a_run_whose_report_changed(tmp_path: Path) -> None:
    root = _datasheet_root(tmp_path)
    report = root / datasheet.RUN / "report.json"
    report.write_text(report.read_text().replace("OPEN", "PASS"))
    with pytest.raises(ValueError, match="not the file that the run"):
        datasheet.write(root)


def test_datasheet_refuses_a_layout_built_after_the_run(tmp_path: Path) -> None:
    root = _datasheet_root(tmp_path)
    (root / "build" / "lef" / "filter_cell.lef").write_text("changed\n")
    with pytest.raises(ValueError, match="not the file that the sign-off run read"):
        datasheet.write(root)


def test_datasheet_refuses_a_missing_layout(tmp_path: Path) -> None:
    root = _datasheet_root(tmp_path)
    (root / "build" / "gds" / "filter_cell.gds").unlink()
    with pytest.raises(ValueError, match="filter_cell.gds is missing"):
        datasheet.write(root)


def test_datasheet_refuses_a_table_without_a_row(tmp_path: Path) -> None:
    root = _datasheet_root(tmp_path)
    table = root / datasheet.RUN / "spec" / "table.md"
    table.write_text("\n".join(line for line in table.read_text().splitlines() if "bounding box" not in line))
    with pytest.raises(ValueError, match="no line for the row cell_width"):
        datasheet.write(root)


def _crossings_root(tmp_path: Path, template: str) -> Path:
    """A project root with a summary of one crossing, its record and a template."""
    root = tmp_path / "project"
    (root / crossings.SUMMARY).parent.mkdir(parents=True)
    (root / crossings.TEMPLATE).parent.mkdir(parents=True)
    result = crossings.Result("supply", "pattern", "tt_vdd_3.6", {"correct": 0.0}, "pattern_corners", 0.0, False, "")
    summary = {"crossings": [{"name": "supply", "title": "vdd = 3.6 V", "commands": ["signoff sim x"]}],
               "results": [result.as_dict()]}
    (root / crossings.SUMMARY).write_text(json.dumps(summary))
    run_record = record.Run("make crossings", "0" * 40, "2026-12-23 00:27 UTC", record.digest(root / crossings.SUMMARY))
    (root / crossings.RECORD).parent.mkdir(parents=True)
    (root / crossings.RECORD).write_text(json.dumps(asdict(run_record)))
    (root / crossings.TEMPLATE).write_text(template)
    return root


def test_crossings_document_lists_commands_results_and_misses(tmp_path: Path) -> None:
    root = _crossings_root(tmp_path, "$generated\n\n$run\n\n$crossings\n\n$misses\n")
    assert crossings.write(root) == 1
    text = (root / crossings.DOCUMENT).read_text()
    assert "   signoff sim x" in text and "tt_vdd_3.6, 0, \"missed\"" in text
    assert "- supply, pattern at tt_vdd_3.6: pattern_corners reads 0" in text


def test_crossings_template_with_an_unknown_field_is_refused(tmp_path: Path) -> None:
    root = _crossings_root(tmp_path, "$generated $run $crossings $misses $unknown\n")
    with pytest.raises(ValueError, match="cannot be filled"):
        crossings.write(root)


def test_mismatch_centres_compare_the_mean_with_the_run_without_mismatch(tmp_path: Path) -> None:
    folder = tmp_path / "spec" / "window" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("dt_us = 98\n")
    row = runs.Row("window_spread", "window.dt_us", None, 0.08, "", 2, "sigma/mean", ("tt",))
    text = mismatch.centres([mismatch.Sampled(row, "tt", "sigma/mean", 0.02, [{"dt_us": 97.0}, {"dt_us": 100.0}])],
                            tmp_path)
    assert "     - 98.5\n     - 98\n     - +0.5" in text
    (folder / "run.log").write_text("void\n")
    with pytest.raises(ValueError, match="printed no dt_us"):
        mismatch.centres([mismatch.Sampled(row, "tt", "sigma/mean", 0.02, [{"dt_us": 97.0}])], tmp_path)


def test_crossings_refuse_a_failed_signoff_and_read_no_older_runs(tmp_path: Path,
                                                                  monkeypatch: pytest.MonkeyPatch) -> None:
    crossing = crossings.Crossing("supply", "vdd = 3.6 V", ("pattern",), ("ss_cold",), (("vdd", "3.6"),))
    _crossing_run(tmp_path, crossing, {"ss_cold_vdd_3.6": PATTERN_LOG.format(e2=1)}, {"ss_cold vdd=3.6": 1.0})
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    monkeypatch.setattr(crossings, "CROSSINGS", (crossing,))
    status = {"code": 2}
    monkeypatch.setattr(crossings.subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(
        args, status["code"], "", "SIGNOFF ERROR"))
    with pytest.raises(ValueError, match="exited with status 2"):
        crossings.run(tmp_path, 2)
    status["code"] = 1
    with pytest.raises(ValueError, match="0 runs of pattern"):
        crossings.run(tmp_path, 2)
