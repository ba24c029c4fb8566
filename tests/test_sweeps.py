"""Run logs, comparison and tables of the characterisation sweeps"""

from __future__ import annotations

import shutil
from pathlib import Path
from typing import Callable

import pytest

from cacwin.studies.sweeps import (DELAY_FIGURES, PROBES, CheckFailed, SweepError, WindowPoint, check_point, compare,
                                   departures, line_us, read_csv, read_deck, read_figures, read_runs, read_waves,
                                   select_edges, spice_number, write_csv)
from conftest import CASES

SWEEPS = CASES / "sweeps"
SWEPT = ("iref_level", "div0_level", "div1_level")


def log(name: str) -> str:
    return (SWEEPS / name).read_text()


# Numbers

@pytest.mark.parametrize(("text", "value"), [("10p", 1e-11), ("1.0", 1.0), ("300n", 3e-7), ("3meg", 3e6),
                                             ("-2.5e-3", -2.5e-3), ("100m", 0.1), ("8nA", 8e-9)])
def test_spice_number(text: str, value: float) -> None:
    print(text, spice_number(text))
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "nan", "inf", "p10", "1.0.2", "3 n", "1e", "2-", "5V"])
def test_spice_number_refuses_garbage(text: str) -> None:
    with pytest.raises(ValueError):
        spice_number(text)


# Run logs

def test_good_window_log() -> None:
    found = read_figures(log("window_good.log"), ("dt_us",), "window_good.log")
    print(found)
    assert found == {"dt_us": 3.13566}


def test_good_comparator_log() -> None:
    found = read_figures(log("comparator_good.log"), DELAY_FIGURES, "comparator_good.log")
    print(found)
    assert found == {"offset_mv": 10.5454, "delay_pass_ns": 7.20398, "delay_reject_ns": 18.5006, "delay_ns": 18.5006}


@pytest.mark.parametrize(("name", "figures", "message"), [
    ("window_missing.log", ("dt_us",), "printed no dt_us"),
    ("window_garbled.log", ("dt_us",), "unparsed line: 'dt_us = nan'"),
    ("window_void.log", ("dt_us",), "the run is void"),
    ("window_bracket.log", ("dt_us",), "lies over the bracket"),
    ("comparator_unsettled.log", DELAY_FIGURES, "had not settled"),
], ids=["missing", "garbled", "void", "bracket", "unsettled"])
def test_bad_log_fails(name: str, figures: tuple[str, ...], message: str) -> None:
    with pytest.raises(SweepError) as caught:
        read_figures(log(name), figures, name)
    print(caught.value)
    assert message in str(caught.value)
    assert name in str(caught.value)


@pytest.mark.parametrize("line", ["dt_us = 3.1q", "dt_us 3.13566", "dt_us = 3.13566 us", "dt_us ="],
                         ids=["letter", "no_equals", "trailing", "empty"])
def test_garbled_figure_lines_fail(line: str) -> None:
    with pytest.raises(SweepError, match="unparsed line"):
        read_figures(f"No. of Data Rows : 210\n{line}\n", ("dt_us",), "run.log")


def test_figure_printed_twice_fails() -> None:
    with pytest.raises(SweepError, match="2 times"):
        read_figures("dt_us = 98.03\ndt_us = 98.04\n", ("dt_us",), "run.log")


def test_deck_gives_the_corner_and_the_last_values() -> None:
    corner, parameters = read_deck((SWEEPS / "window_run.sp").read_text(), SWEPT + ("isi",), "window_run.sp")
    print(corner, parameters)

    # Sign-off's values come after the deck's own defaults, and ngspice keeps the last
    assert corner == "tt"
    assert parameters == {"iref_level": "300n", "div0_level": "1.0", "div1_level": "1.0", "isi": "25u"}


def test_deck_without_title_or_parameter_fails() -> None:
    deck = (SWEEPS / "window_run.sp").read_text()
    with pytest.raises(SweepError, match="no corner"):
        read_deck(deck.split("\n", 1)[1], SWEPT, "run.sp")
    with pytest.raises(SweepError, match="sets no overdrive"):
        read_deck(deck, ("overdrive",), "run.sp")


def copy_run(out: Path, folder: str, name: str) -> None:
    run = out / "spec" / "window" / folder
    run.mkdir(parents=True)
    shutil.copy(SWEEPS / "window_run.sp", run / "run.sp")
    shutil.copy(SWEEPS / name, run / "run.log")


def test_runs_of_a_sweep(tmp_path: Path) -> None:
    copy_run(tmp_path, "tt_a", "window_good.log")
    copy_run(tmp_path, "tt_b", "window_good.log")
    runs = read_runs(tmp_path, "window", ("dt_us",), SWEPT)
    print(runs)
    assert [run.figures["dt_us"] for run in runs] == [3.13566, 3.13566]
    assert runs[0].parameters["iref_level"] == "300n"


@pytest.mark.parametrize("name", ["window_missing.log", "window_garbled.log", "window_void.log"])
def test_one_bad_run_fails_the_sweep(tmp_path: Path, name: str) -> None:
    copy_run(tmp_path, "tt_a", "window_good.log")
    copy_run(tmp_path, "tt_b", name)
    with pytest.raises(SweepError, match="tt_b"):
        read_runs(tmp_path, "window", ("dt_us",), SWEPT)


def test_sweep_without_runs_or_logs_fails(tmp_path: Path) -> None:
    with pytest.raises(SweepError, match="holds no runs"):
        read_runs(tmp_path, "window", ("dt_us",), SWEPT)
    (tmp_path / "spec" / "window" / "tt").mkdir(parents=True)
    with pytest.raises(SweepError, match="no run.log"):
        read_runs(tmp_path, "window", ("dt_us",), SWEPT)


# Comparison with C (Vrs - Vth) / I1

def test_line_at_the_condition_of_window_mean() -> None:
    print(line_us(1e-9))
    assert line_us(1e-9) == pytest.approx(100.65)


@pytest.mark.parametrize("factor", [1.0499, 0.9501], ids=["high", "low"])
def test_compare_just_inside(factor: float) -> None:
    error = compare(100.65 * factor, 100.65)
    print(factor, error)
    assert error == pytest.approx(factor - 1)


@pytest.mark.parametrize("factor", [1.0501, 0.9499], ids=["high", "low"])
def test_compare_just_past(factor: float) -> None:
    with pytest.raises(CheckFailed) as caught:
        compare(100.65 * factor, 100.65)
    print(caught.value)
    assert "outside the 5% limit" in str(caught.value)


def test_compare_refuses_a_window_that_is_no_number() -> None:
    with pytest.raises(SweepError):
        compare(float("nan"), 100.65)


def test_check_point_needs_its_run() -> None:
    points = [WindowPoint(1, 1, 8e-9, 98.03), WindowPoint(0, 0, 8e-9, 12.0)]
    assert check_point(points).dt_us == 98.03
    with pytest.raises(SweepError, match="holds 0 runs"):
        check_point(points[1:])
    with pytest.raises(SweepError, match="holds 2 runs"):
        check_point(points + [WindowPoint(1, 1, 8e-9, 99.0)])


def series(errors: list[float], ratio_bits: tuple[int, int] = (1, 1)) -> list[WindowPoint]:
    """Points at iref of 10 pA, 100 pA, ... with the given errors against the line."""
    points = []
    for index, error in enumerate(errors):
        iref = 1e-11 * 10 ** index
        point = WindowPoint(*ratio_bits, iref, 0.0)
        points.append(WindowPoint(*ratio_bits, iref, point.line_us * (1 + error)))
    return points


def test_departures_at_both_ends() -> None:
    found = departures(series([0.19, 0.101, 0.02, -0.05, 0.099, -0.12, 0.3]))
    print("\n".join(found))
    assert len(found) == 4
    assert [line.rsplit("(", 1)[1] for line in found] == ["low end)", "low end)", "high end)", "high end)"]
    assert "+19.0%" in found[0] and "+30.0%" in found[-1]


def test_departures_inside_and_everywhere() -> None:
    inside = departures(series([0.0, 0.15, 0.0]))
    everywhere = departures(series([0.2, -0.2], (0, 0)))
    print(inside, everywhere)
    assert len(inside) == 1 and inside[0].endswith("(inside the sweep)")
    assert len(everywhere) == 2 and all(line.endswith("(whole sweep)") for line in everywhere)
    assert departures(series([0.0999, -0.0999, 0.0])) == []


# Tables

def test_csv_round_trip(tmp_path: Path) -> None:
    path = tmp_path / "table.csv"
    comment = "Generated by python -m cacwin.studies.sweeps from `signoff sim signoff/study.toml window` at commit abc"
    header = ["corner", "overdrive_mv", "delay_ns"]
    rows = [["tt", "1", "18.5006"], ["sf", "100", "7.1, with a comma"]]
    write_csv(path, comment, header, rows)
    print(path.read_text())
    assert path.read_text().startswith(f"# {comment}\n")
    assert read_csv(path) == (comment, header, rows)


def test_csv_refuses_a_comment_of_two_lines(tmp_path: Path) -> None:
    with pytest.raises(ValueError):
        write_csv(tmp_path / "table.csv", "one\ntwo", ["a"], [])


@pytest.mark.parametrize(("text", "message"), [("corner,delay_ns\ntt,1\n", "not a comment"),
                                               ("# generated\n", "no header"),
                                               ("# generated\ncorner,delay_ns\ntt\n", "line 3")],
                         ids=["no_comment", "no_header", "short_row"])
def test_bad_csv_fails(tmp_path: Path, text: str, message: str) -> None:
    path = tmp_path / "table.csv"
    path.write_text(text)
    with pytest.raises(SweepError, match=message):
        read_csv(path)
    with pytest.raises(SweepError, match="cannot be read"):
        read_csv(tmp_path / "missing.csv")


# Pattern waveforms

def test_waves_of_the_pattern() -> None:
    waves = read_waves(SWEEPS / "waves_good.data")
    print({name: len(column) for name, column in waves.items()})
    assert set(waves) == {"time", *PROBES}
    assert len(waves["time"]) == 9
    assert len(select_edges(waves["time"], waves["xsel"], 1.35)) == 3


@pytest.mark.parametrize(("change", "message"), [
    (lambda text: text.replace("v(xdut.cmp_out)", "v(xdut.other)"), "no column for xdut.cmp_out"),
    (lambda text: text.rsplit("\n", 2)[0] + "\n 1.0 2.0\n", "unparsed line"),
    (lambda text: text.replace("2.7000000000e+00", "2.7.0", 1), "unparsed line"),
    (lambda text: text.split("\n", 1)[0] + "\n", "fewer than two samples"),
], ids=["probe", "short_row", "garbled", "empty"])
def test_bad_waves_fail(tmp_path: Path, change: Callable[[str], str], message: str) -> None:
    path = tmp_path / "waves.data"
    path.write_text(change((SWEEPS / "waves_good.data").read_text()))
    with pytest.raises(SweepError, match=message):
        read_waves(path)
    with pytest.raises(SweepError, match="no waveforms"):
        read_waves(tmp_path / "missing.data")


def test_select_edges_interpolate() -> None:
    edges = select_edges([0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 2.7, 0.0, 0.0, 2.7], 1.35)
    print(edges)
    assert edges == pytest.approx([0.5, 3.5])
