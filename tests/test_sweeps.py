"""Run logs, comparison and tables of the characterisation sweeps"""

from __future__ import annotations

import math
import shutil
from pathlib import Path
from typing import Callable

import pytest

from cacwin.studies import sweeps
from cacwin.studies.sweeps import (ACCOUNT_LIMIT, DELAY_FIGURES, DIVISION_FIGURES, HANDSHAKE_US, IREF_LEVELS, PROBES,
                                   CheckFailed, DivisionPoint, SweepError, WindowPoint, account, check_point, compare,
                                   departure_text, departures, division_extremes, division_levels, division_points,
                                   line_us, mirror_error, read_csv, read_deck, read_figures, read_runs, read_waves,
                                   rest_range, select_edges, spice_number, spice_text, write_csv)
from conftest import CASES

SWEEPS = CASES / "sweeps"
SWEPT = ("iref_level", "div0_level", "div1_level")
DIVISION = tuple(DIVISION_FIGURES)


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
    found = read_figures(log("window_good.txt"), ("dt_us",), "window_good.txt")
    print(found)
    assert found == {"dt_us": 3.13566}


def test_good_comparator_log() -> None:
    found = read_figures(log("comparator_good.txt"), DELAY_FIGURES, "comparator_good.txt")
    print(found)
    assert found == {"offset_mv": 10.5454, "delay_pass_ns": 7.20398, "delay_reject_ns": 18.5006, "delay_ns": 18.5006}


@pytest.mark.parametrize(("name", "figures", "message"), [
    ("window_missing.txt", ("dt_us",), "printed no dt_us"),
    ("window_garbled.txt", ("dt_us",), "unparsed line: 'dt_us = nan'"),
    ("window_void.txt", ("dt_us",), "the run is void"),
    ("window_bracket.txt", ("dt_us",), "lies over the bracket"),
    ("comparator_unsettled.txt", DELAY_FIGURES, "had not settled"),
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


def copy_run(out: Path, folder: str, name: str, bench: str = "window") -> None:
    run = out / "spec" / bench / folder
    run.mkdir(parents=True)
    shutil.copy(SWEEPS / f"{bench}_run.sp", run / "run.sp")
    shutil.copy(SWEEPS / name, run / "run.log")


def test_runs_of_a_sweep(tmp_path: Path) -> None:
    copy_run(tmp_path, "tt_a", "window_good.txt")
    copy_run(tmp_path, "tt_b", "window_good.txt")
    runs = read_runs(tmp_path, "window", ("dt_us",), SWEPT)
    print(runs)
    assert [run.figures["dt_us"] for run in runs] == [3.13566, 3.13566]
    assert runs[0].parameters["iref_level"] == "300n"


@pytest.mark.parametrize("name", ["window_missing.txt", "window_garbled.txt", "window_void.txt"])
def test_one_bad_run_fails_the_sweep(tmp_path: Path, name: str) -> None:
    copy_run(tmp_path, "tt_a", "window_good.txt")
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


# Mirror division

def test_good_division_log() -> None:
    found = read_figures(log("division_good.txt"), DIVISION, "division_good.txt")
    print(found)
    assert found == {"error_n1_pct": -10.411, "error_n2_pct": -10.2786, "error_n4_pct": -10.1206,
                     "error_n8_pct": -10.0812}


@pytest.mark.parametrize(("name", "message"), [
    ("division_missing.txt", "printed no error_n8_pct"),
    ("division_garbled.txt", "unparsed line: 'error_n4_pct = -10.12o6'"),
    ("division_unfallen.txt", "no measurement: the node did not fall"),
], ids=["missing", "garbled", "unfallen"])
def test_bad_division_log_fails(name: str, message: str) -> None:
    with pytest.raises(SweepError) as caught:
        read_figures(log(name), DIVISION, name)
    print(caught.value)
    assert message in str(caught.value)
    assert name in str(caught.value)


def test_spice_text_round_trip() -> None:
    for value in (1.25e-12, 3.75e-12, 37.5e-9, 1e-9, 0.3e-6, 2e-15):
        print(value, spice_text(value))
        assert spice_number(spice_text(value)) == pytest.approx(value, rel=1e-6)
    assert spice_text(3e-11 / 8) == "3.75p"
    with pytest.raises(ValueError):
        spice_text(1e-16)


def test_division_levels_cover_the_window_sweep() -> None:
    levels = division_levels()
    print(" ".join(levels))
    currents = [spice_number(level) for level in levels]
    window = {spice_number(iref) / ratio for iref in IREF_LEVELS for ratio in (1, 2, 4, 8)}

    # Expect every I1 of the window sweep up to 37.5 nA, where iref reaches 0.3 uA at N = 8, and none above
    assert levels[0] == "1.25p" and levels[-1] == "37.5n"
    assert currents == sorted(currents) and len(set(levels)) == len(levels)
    assert all(any(math.isclose(current, level) for level in currents) for current in window if current <= 37.5e-9)
    assert all(current <= 37.5e-9 * (1 + 1e-9) for current in currents)
    assert len(levels) == len({round(current, 18) for current in window if current <= 37.5e-9 * (1 + 1e-9)})


def division_sweep(out: Path, folders: dict[str, str]) -> list[sweeps.BenchRun]:
    """Division runs in a signoff sim folder, each folder with its own i1_level."""
    for folder, level in folders.items():
        copy_run(out, folder, "division_good.txt", "division")
        deck = out / "spec" / "division" / folder / "run.sp"
        deck.write_text(deck.read_text().replace("i1_level=1.25p", f"i1_level={level}"))
    return read_runs(out, "division", DIVISION, ("i1_level",))


def test_division_points(tmp_path: Path) -> None:
    runs = division_sweep(tmp_path, {"tt_i1_level_1.25p": "1.25p", "tt_i1_level_37.5n": "37.5n"})
    points = division_points(runs, ("1.25p", "37.5n"))
    for point in points:
        print(point)
    assert [point.ratio for point in points] == [1, 1, 2, 2, 4, 4, 8, 8]
    assert [point.i1_a for point in points] == pytest.approx([1.25e-12, 37.5e-9] * 4)
    assert points[-1].error_pct == -10.0812 and points[-1].iref_a == pytest.approx(0.3e-6)
    assert (points[2].div1, points[2].div0) == (0, 1)


@pytest.mark.parametrize(("folders", "message"), [
    ({"tt_a": "1.25p"}, "holds 0 runs at i1_level = 37.5n"),
    ({"tt_a": "1.25p", "tt_b": "1.25p", "tt_c": "37.5n"}, "holds 2 runs at i1_level = 1.25p"),
    ({"tt_a": "1.25p", "tt_b": "37.5n", "tt_c": "1n"}, "holds 3 runs, not 2"),
], ids=["missing", "twice", "extra"])
def test_division_run_count_mismatch_fails(tmp_path: Path, folders: dict[str, str], message: str) -> None:
    runs = division_sweep(tmp_path, folders)
    with pytest.raises(SweepError) as caught:
        division_points(runs, ("1.25p", "37.5n"))
    print(caught.value)
    assert message in str(caught.value)


def test_division_with_a_garbled_level_fails(tmp_path: Path) -> None:
    runs = division_sweep(tmp_path, {"tt_a": "1.2.5p"})
    with pytest.raises(SweepError, match="not a number"):
        division_points(runs, ("1.25p",))


# Accounting of a departure by the mirror and the handshake

def window_point(i1_a: float, mirror_pct: float, rest: float) -> WindowPoint:
    """A point at N = 8 whose window is the line at the mirror's I1, the handshake and a rest in parts of the line."""
    line = line_us(i1_a)
    return WindowPoint(1, 1, 8 * i1_a, line / (1 + mirror_pct / 100) + HANDSHAKE_US + rest * line)


def mirror(*readings: tuple[float, float]) -> list[DivisionPoint]:
    return [DivisionPoint(1, 1, i1_a, error_pct) for i1_a, error_pct in readings]


def test_mirror_and_handshake_explain_a_departure() -> None:
    points = [window_point(1.25e-12, -10.0, 0.0), window_point(37.5e-9, -6.0, 0.0), window_point(1e-9, 0.0, 0.0)]
    found = account(points, mirror((1.25e-12, -10.0), (37.5e-9, -6.0), (1e-9, 0.0)))
    for item in found:
        print(item.point.error, item.mirror_part, item.handshake_part, item.rest)
    assert [item.end for item in found] == ["low end", "high end"]
    assert found[0].mirror_part == pytest.approx(1 / 0.9 - 1)
    assert found[1].handshake_part == pytest.approx(0.141 / line_us(37.5e-9))
    assert all(item.accounted and abs(item.rest) < 1e-9 for item in found)


def test_rest_beyond_mirror_and_handshake() -> None:
    points = [window_point(1.25e-12, -10.0, 0.074), window_point(1e-9, 0.0, 0.0)]
    found = account(points, mirror((1.25e-12, -10.0), (1e-9, 0.0)))
    print(found)
    assert len(found) == 1 and not found[0].accounted
    assert found[0].rest == pytest.approx(0.074)


@pytest.mark.parametrize(("rest", "accounted"), [(0.0299, True), (0.0301, False), (-0.0299, True), (-0.0301, False)],
                         ids=["inside_high", "past_high", "inside_low", "past_low"])
def test_account_limit(rest: float, accounted: bool) -> None:
    points = [window_point(1.25e-12, -12.0, rest), window_point(1e-9, 0.0, 0.0)]
    found = account(points, mirror((1.25e-12, -12.0), (1e-9, 0.0)))
    print(rest, found[0].rest, found[0].accounted)
    assert ACCOUNT_LIMIT == 0.03
    assert found[0].accounted is accounted


def test_departure_above_the_division_sweep_is_never_accounted() -> None:
    points = [window_point(1e-9, 0.0, 0.0), window_point(300e-9, 0.0, 0.0)]
    found = account(points, mirror((1e-9, 0.0), (37.5e-9, 0.0)))
    print(found)

    # The handshake alone gives the whole departure here, yet the mirror was not measured
    assert len(found) == 1 and found[0].mirror_pct is None and found[0].mirror_part is None
    assert abs(found[0].rest) < 1e-9 and not found[0].accounted
    text = " ".join(departure_text(found, 37.5e-9, None))
    print(text)
    assert "stops at I1 = 37.5 nA, so the mirror was not measured at N = 8, I1 = 300 nA" in text
    assert "account for" not in text


def test_departure_inside_the_division_sweep_without_its_point_fails() -> None:
    points = [window_point(5e-12, -12.0, 0.0), window_point(1e-9, 0.0, 0.0)]
    with pytest.raises(SweepError, match="no point at N = 8 and I1 = 5 pA"):
        account(points, mirror((1.25e-12, -10.0), (1e-9, 0.0)))
    with pytest.raises(SweepError, match="2 points at N = 8 and I1 = 5 pA"):
        mirror_error(mirror((5e-12, -8.0), (5e-12, -7.0)), 8, 5e-12)


def test_departure_text_names_what_is_left() -> None:
    points = [window_point(1.25e-12, -10.0, 0.074), window_point(3.75e-12, -12.0, 0.01), window_point(1e-9, 0.0, 0.0)]
    text = " ".join(departure_text(account(points, mirror((1.25e-12, -10.0), (3.75e-12, -12.0), (1e-9, 0.0))),
                                   1e-9, None))
    print(text)
    assert "account for the departures at N = 8, I1 = 3.75 pA within 3% of the line" in text
    assert "unexplained at N = 8, I1 = 1.25 pA (+7.4% of +18.5%)" in text


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_rest_range_in_both_orders(order: int) -> None:
    points = [window_point(1.25e-12, -10.0, 0.07), window_point(1e-10, 3.0, -0.02), window_point(1e-9, 6.0, 0.04),
              window_point(300e-9, 0.0, -0.5)][::order]
    division = mirror((1.25e-12, -10.0), (1e-10, 3.0), (1e-9, 6.0))[::order]
    found = rest_range(points, division)
    assert found is not None
    least, greatest = found
    print(least.rest, greatest.rest)

    # Leave out the point above the division sweep, whose rest lacks the mirror's part
    assert least.point.i1_a == 1e-10 and least.rest == pytest.approx(-0.02)
    assert greatest.point.i1_a == 1.25e-12 and greatest.rest == pytest.approx(0.07)
    assert rest_range([window_point(300e-9, 0.0, 0.0)], division) is None


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_division_extremes_in_both_orders(order: int) -> None:
    points = [DivisionPoint(1, 1, 1.25e-12, -10.08), DivisionPoint(1, 1, 1e-9, 6.93), DivisionPoint(1, 1, 37.5e-9, -4.17),
              DivisionPoint(0, 0, 1.25e-12, -10.41), DivisionPoint(0, 0, 1e-9, 6.93)][::order]
    found = division_extremes(points)
    print(found)
    assert list(found) == [1, 8]
    assert (found[8][0].error_pct, found[8][1].error_pct) == (-10.08, 6.93)
    assert (found[1][0].i1_a, found[1][1].i1_a) == (1.25e-12, 1e-9)


# Command line

@pytest.mark.parametrize(("arguments", "reuse"), [([], set()), (["--reuse"], {"window", "delay", "pattern", "division"}),
                                                  (["--reuse", "window", "delay"], {"window", "delay"})],
                         ids=["none", "all", "some"])
def test_reuse_names_the_runs(monkeypatch: pytest.MonkeyPatch, arguments: list[str], reuse: set[str]) -> None:
    called: list[tuple[set[str], int]] = []
    monkeypatch.setattr(sweeps, "sweep", lambda names, cores: called.append((names, cores)) or 0)
    assert sweeps.main(arguments + ["--jobs", "2"]) == 0
    print(called)
    assert called == [(reuse, 2)]


def test_unknown_run_to_reuse_is_refused(capsys: pytest.CaptureFixture[str]) -> None:
    with pytest.raises(SystemExit) as caught:
        sweeps.main(["--reuse", "mirror"])
    print(capsys.readouterr().err)
    assert caught.value.code == 2
