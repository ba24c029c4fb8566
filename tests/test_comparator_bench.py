"""Comparator bench on stand-in cells"""

from __future__ import annotations

import re
from pathlib import Path

import pytest

from conftest import CASES, ROOT, MeasurementError, bench_deck, figures, models, run_ngspice, with_parameters

BENCH = ROOT / "benches" / "comparator.sp"
STANDIN = CASES / "comparator" / "standin.spice"
FIGURES = ("offset_mv", "delay_pass_ns", "delay_reject_ns", "delay_ns")

# Delay of the stand-in's verdict after the select edge, which the bench must read back
HAND_DELAY_NS = 7.0

# The bisection ends within 0.06 mV of the trip point; the delay is interpolated between time steps
OFFSET_TOLERANCE_MV = 0.2
DELAY_TOLERANCE_NS = 0.2


def run_standin(run: Path, offset_mv: float, idle: int, cell: Path = STANDIN, drop_mv: float = 0,
                parameters: dict[str, str] | None = None) -> str:
    lines = (f".param standin_offset_mv={offset_mv} standin_delay={HAND_DELAY_NS}n standin_idle={idle} "
             f"standin_drop={drop_mv / 1000}",)
    return run_ngspice(with_parameters(bench_deck(BENCH, [cell], models(), lines), parameters or {}), run)


def printed(output: str, name: str) -> bool:
    return re.search(rf"(?m)^\s*{name}\s*=", output) is not None


def test_trip_inside_bracket(tmp_path: Path) -> None:
    found = figures(run_standin(tmp_path / "run", 7.3, 0), FIGURES)
    print(found)

    # Expect the stand-in's offset, and its delay on the pass sign, since an idle cell already reads reject
    assert found["offset_mv"] == pytest.approx(7.3, abs=OFFSET_TOLERANCE_MV)
    assert found["delay_pass_ns"] == pytest.approx(HAND_DELAY_NS, abs=DELAY_TOLERANCE_NS)
    assert found["delay_reject_ns"] == 0
    assert found["delay_ns"] == found["delay_pass_ns"]


def test_slower_reject_is_taken(tmp_path: Path) -> None:
    found = figures(run_standin(tmp_path / "run", -4.1, 1), FIGURES)
    print(found)

    # An idle cell that reads pass makes the reject sign the slower one
    assert found["offset_mv"] == pytest.approx(-4.1, abs=OFFSET_TOLERANCE_MV)
    assert found["delay_reject_ns"] == pytest.approx(HAND_DELAY_NS, abs=DELAY_TOLERANCE_NS)
    assert found["delay_pass_ns"] == 0
    assert found["delay_ns"] == found["delay_reject_ns"]


def test_offset_is_taken_from_the_held_level(tmp_path: Path) -> None:
    found = figures(run_standin(tmp_path / "run", 7.3, 0, drop_mv=5.0), ("offset_mv",))
    print(found)

    # The reset leaves the node 5 mV below vrs, so the trip point in vrs lies 5 mV higher, but the offset is the
    # comparator's own
    assert found["offset_mv"] == pytest.approx(7.3, abs=OFFSET_TOLERANCE_MV)


@pytest.mark.parametrize("offset_mv", [30.5, -30.5], ids=["above", "below"])
def test_trip_outside_bracket_leaves_no_figure(tmp_path: Path, offset_mv: float) -> None:
    output = run_standin(tmp_path / "run", offset_mv, 0)
    assert "lies outside the bracket" in output
    for name in FIGURES:
        assert not printed(output, name), name
    with pytest.raises(MeasurementError):
        figures(output, ("offset_mv",))


@pytest.mark.parametrize(("overdrive", "idle"), [("1m", 0), ("100m", 1)], ids=["1mV_pass", "100mV_reject"])
def test_delay_at_an_overdrive(tmp_path: Path, overdrive: str, idle: int) -> None:
    found = figures(run_standin(tmp_path / "run", 7.3, idle, parameters={"overdrive": overdrive}), FIGURES)
    print(overdrive, found)

    # The idle level decides which sign the stand-in has to move, and that sign takes its delay
    assert found["offset_mv"] == pytest.approx(7.3, abs=OFFSET_TOLERANCE_MV)
    moving = "delay_reject_ns" if idle else "delay_pass_ns"
    assert found[moving] == pytest.approx(HAND_DELAY_NS, abs=DELAY_TOLERANCE_NS)
    assert found["delay_ns"] == found[moving]


def test_unsettled_output_leaves_no_delay(tmp_path: Path) -> None:
    output = run_standin(tmp_path / "run", 7.3, 0, parameters={"overdrive": "-1m"})
    print(output[-300:])

    # A negative overdrive puts the pass trial under the trip point, so its cmp_out never leaves the idle low level
    assert "cmp_out had not settled" in output
    assert figures(output, ("offset_mv",))["offset_mv"] == pytest.approx(7.3, abs=OFFSET_TOLERANCE_MV)
    for name in FIGURES[1:]:
        assert not printed(output, name), name


def test_missing_output_fails(tmp_path: Path) -> None:
    with pytest.raises(MeasurementError):
        figures(run_standin(tmp_path / "run", 7.3, 0, CASES / "comparator" / "standin_no_output.spice"), FIGURES)
