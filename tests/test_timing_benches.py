"""Window, pattern and droop benches on stand-in cells"""

from __future__ import annotations

import re
from pathlib import Path

import pytest

from conftest import CASES, ROOT, MeasurementError, bench_deck, figures, models, run_ngspice

BENCHES = ROOT / "benches"
STANDIN = CASES / "timing" / "standin.spice"
UNLABELLED = CASES / "timing" / "standin_unlabelled.spice"

# Levels of the benches
VRS, VTH, SSN = 1.11, 0.5, 0.3

# The stand-in's node is reset until select falls, 130.5 ns after the first select edge, and the second verdict is
# latched when passen rises, 30.5 ns after the second select edge
RESET_END_S = 130.5e-9
LATCH_S = 30.5e-9

# The stand-in's discharge stops about 3 mV under ssn + 20 mV
FLOOR = SSN + 0.017


def run_standin(run: Path, bench: str, cap_ff: float = 165.0, offset_mv: float = 0.0, leak_pa: float = 0.0,
                rdd: float = 1e15, rth: float = 1e15, cell: Path = STANDIN) -> str:
    lines = (f".param standin_cap={cap_ff}f standin_offset_mv={offset_mv} standin_leak={leak_pa}p "
             f"standin_rdd={rdd} standin_rth={rth}",)
    return run_ngspice(bench_deck(BENCHES / f"{bench}.sp", [cell], models(), lines), run)


def hand_window_us(cap_ff: float, current: float = 1e-9, offset_mv: float = 0.0) -> float:
    return 1e6 * (RESET_END_S - LATCH_S + cap_ff * 1e-15 * (VRS - VTH - offset_mv / 1000) / current)


def cap_for_window_ff(window_us: float) -> float:
    return (window_us * 1e-6 - RESET_END_S + LATCH_S) * 1e-9 / (VRS - VTH) * 1e15


# Window

def test_window_inside_bracket(tmp_path: Path) -> None:
    found = figures(run_standin(tmp_path / "run", "window", cap_ff=163.0, offset_mv=4.0), ("dt_us",))
    print(found, hand_window_us(163.0, offset_mv=4.0))

    # Twelve halvings of 225 us leave 0.055 us
    assert found["dt_us"] == pytest.approx(hand_window_us(163.0, offset_mv=4.0), abs=0.06)


@pytest.mark.parametrize(("window_us", "end", "message"), [(24.5, 25, "under"), (252.0, 250, "over")],
                         ids=["under", "over"])
def test_window_outside_bracket_prints_the_end(tmp_path: Path, window_us: float, end: float, message: str) -> None:
    output = run_standin(tmp_path / "run", "window", cap_ff=cap_for_window_ff(window_us))
    found = figures(output, ("dt_us",))
    print(found)
    assert f"the window lies {message} the bracket" in output
    assert found["dt_us"] == end

    # Either end lies outside window_mean
    assert not 80 <= found["dt_us"] <= 120


def test_window_just_inside_both_ends(tmp_path: Path) -> None:
    for index, window_us in enumerate((25.5, 249.0)):
        found = figures(run_standin(tmp_path / f"run{index}", "window", cap_ff=cap_for_window_ff(window_us)),
                        ("dt_us",))
        print(window_us, found)
        assert found["dt_us"] == pytest.approx(window_us, abs=0.06)


def test_window_without_the_cell_fails(tmp_path: Path) -> None:
    deck = bench_deck(BENCHES / "window.sp", [], models())
    with pytest.raises(MeasurementError):
        figures(run_ngspice(deck, tmp_path / "run"), ("dt_us",))


# Pattern

PATTERN_FIGURES = ("correct", "margin_mv", "e1_passed", "e2_passed", "e3_passed")

# dT of the bench, and the times from the end of each reset to 1 ns before the next select edge
PATTERN_DT_S = 1.0065e-3
E2_AFTER_RESET_S = 0.5 * PATTERN_DT_S - RESET_END_S - 1e-9
E3_AFTER_RESET_S = 1.5 * PATTERN_DT_S - RESET_END_S - 1e-9


def hand_margins_mv(cap_ff: float) -> tuple[float, float, float]:
    """Margins of e1 (node at its floor), e2 and e3, positive on the side of the right verdict."""
    slope = 100e-12 / (cap_ff * 1e-15)
    e2 = max(VRS - slope * E2_AFTER_RESET_S, FLOOR)
    e3 = max(VRS - slope * E3_AFTER_RESET_S, FLOOR)
    return 1000 * (VTH - FLOOR), 1000 * (e2 - VTH), 1000 * (VTH - e3)


@pytest.mark.parametrize("cap_ff", [100.0, 200.0], ids=["e2_least", "e3_least"])
def test_pattern_right_window(tmp_path: Path, cap_ff: float) -> None:
    found = figures(run_standin(tmp_path / "run", "pattern", cap_ff=cap_ff), PATTERN_FIGURES)
    margins = hand_margins_mv(cap_ff)
    print(found, margins)
    assert (found["e1_passed"], found["e2_passed"], found["e3_passed"], found["correct"]) == (0, 1, 0, 1)

    # The figure is the least of the three margins, which falls on e2 at 100 fF and on e3 at 200 fF
    assert found["margin_mv"] == pytest.approx(min(margins), abs=4)
    assert margins.index(min(margins)) == (1 if cap_ff < 165 else 2)


@pytest.mark.parametrize(("cap_ff", "verdicts"), [(60.0, (0, 0, 0)), (280.0, (0, 1, 1))], ids=["short", "long"])
def test_pattern_wrong_window(tmp_path: Path, cap_ff: float, verdicts: tuple[int, int, int]) -> None:
    found = figures(run_standin(tmp_path / "run", "pattern", cap_ff=cap_ff), PATTERN_FIGURES)
    print(found, hand_margins_mv(cap_ff))

    # A window shorter than 0.5 dT rejects e2, and one longer than 1.5 dT passes e3
    assert (found["e1_passed"], found["e2_passed"], found["e3_passed"]) == verdicts
    assert found["correct"] == 0
    assert found["margin_mv"] < 0


def test_pattern_without_vcap_fails(tmp_path: Path) -> None:
    with pytest.raises(MeasurementError):
        figures(run_standin(tmp_path / "run", "pattern", cell=UNLABELLED), PATTERN_FIGURES)


# Droop

DROOP_FIGURES = ("capacitance_ff", "leak_pa", "idle_na")


@pytest.mark.parametrize("leak_pa", [20.0, 1.1, 0.9, -1.1, 0.05], ids=["20pA", "1.1pA", "0.9pA", "rising", "slow"])
def test_droop_reads_the_leak(tmp_path: Path, leak_pa: float) -> None:
    found = figures(run_standin(tmp_path / "run", "droop", leak_pa=leak_pa), DROOP_FIGURES)
    print(found)

    # Both signs read as a positive leak, from the first 0.1 V or, for the slow leak, the whole hold
    assert found["capacitance_ff"] == pytest.approx(165.0, rel=0.01)
    assert found["leak_pa"] == pytest.approx(abs(leak_pa), rel=0.03)


def test_droop_of_a_still_node(tmp_path: Path) -> None:
    found = figures(run_standin(tmp_path / "run", "droop"), DROOP_FIGURES)
    print(found)

    # Only gmin (1e-15 S at 1.1 V) leaks from the node
    assert 0 <= found["leak_pa"] < 2e-3


def test_idle_current_sums_the_pins(tmp_path: Path) -> None:
    found = figures(run_standin(tmp_path / "run", "droop", rdd=2.7e9, rth=1e9), DROOP_FIGURES)
    print(found)

    # 1 nA from vdd and 0.5 nA from vth
    assert found["idle_na"] == pytest.approx(1.5, rel=0.01)


def test_droop_without_vcap_fails(tmp_path: Path) -> None:
    with pytest.raises(MeasurementError):
        figures(run_standin(tmp_path / "run", "droop", cell=UNLABELLED), DROOP_FIGURES)
