"""Window, pattern and droop benches on stand-in cells"""

from __future__ import annotations

import re
from pathlib import Path

import pytest

from conftest import CASES, ROOT, MeasurementError, bench_deck, figures, models, run_ngspice, with_parameters

BENCHES = ROOT / "benches"
STANDIN = CASES / "timing" / "standin.spice"
UNLABELLED = CASES / "timing" / "standin_unlabelled.spice"
NO_RESET = CASES / "timing" / "standin_no_reset.spice"
SETTLING = CASES / "timing" / "standin_settling.spice"

# Levels of the benches
VRS, VTH, SSN = 1.11, 0.5, 0.3

# The stand-in's node is reset until select falls, 130.5 ns after the first select edge, and the second verdict is
# latched when passen rises, 30.5 ns after the second select edge
RESET_END_S = 130.5e-9
LATCH_S = 30.5e-9

# The stand-in's discharge stops about 3 mV under ssn + 20 mV
FLOOR = SSN + 0.017


def run_standin(run: Path, bench: str, cap_ff: float = 165.0, offset_mv: float = 0.0, kick_mv: float = 0.0,
                leak_pa: float = 0.0, loads: dict[str, float] | None = None, cell: Path = STANDIN,
                parameters: dict[str, str] | None = None) -> str:
    currents = {"idd": 0.0, "ibp": 0.0, "ibn": 0.0, "irs": 0.0, "ith": 0.0, **(loads or {})}
    lines = (f".param standin_cap={cap_ff}f standin_offset_mv={offset_mv} standin_kick={kick_mv / 1000} "
             f"standin_leak={leak_pa}p " + " ".join(f"standin_{name}={value}" for name, value in currents.items()),)
    deck = bench_deck(BENCHES / f"{bench}.sp", [cell], models(), lines)
    return run_ngspice(with_parameters(deck, parameters or {}), run)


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


# The stand-in discharges with iref / 8 at every div code, so only iref moves its window
@pytest.mark.parametrize(("iref", "tolerance_us"), [("80n", 0.006), ("80p", 6.0), ("3u", 0.001)],
                         ids=["10nA", "10pA", "floor"])
def test_window_follows_iref(tmp_path: Path, iref: str, tolerance_us: float) -> None:
    current = {"80n": 10e-9, "80p": 10e-12, "3u": 375e-9}[iref]
    found = figures(run_standin(tmp_path / "run", "window", parameters={"iref_level": iref}), ("dt_us",))
    print(iref, found, hand_window_us(165.0, current))

    # Twelve halvings of a bracket of 0.2475 dT leave 6e-5 dT; at 375 nA the bracket starts at 0.2 us
    assert found["dt_us"] == pytest.approx(hand_window_us(165.0, current), abs=tolerance_us)


def test_window_prints_the_scaled_end(tmp_path: Path) -> None:
    output = run_standin(tmp_path / "run", "window", cap_ff=16.0, parameters={"iref_level": "80n"})
    found = figures(output, ("dt_us",))
    print(found)

    # At I1 = 10 nA the bracket runs from 2.5 us to 25 us, and a 16 fF node gives about 1.1 us
    assert "the 2.5 us end rejected" in output
    assert found["dt_us"] == 2.5


def test_window_without_the_cell_fails(tmp_path: Path) -> None:
    deck = bench_deck(BENCHES / "window.sp", [], models())
    with pytest.raises(MeasurementError):
        figures(run_ngspice(deck, tmp_path / "run"), ("dt_us",))


# Pattern

PATTERN_FIGURES = ("correct", "margin_mv", "e1_passed", "e2_passed", "e3_passed")

# dT of the bench, and the times from the end of each reset to the reading 29 ns after the next select edge
PATTERN_DT_S = 1.0065e-3
E2_AFTER_RESET_S = 0.5 * PATTERN_DT_S - RESET_END_S + 29e-9
E3_AFTER_RESET_S = 1.5 * PATTERN_DT_S - RESET_END_S + 29e-9


def hand_margins_mv(cap_ff: float, kick_mv: float = 0.0) -> tuple[float, float, float]:
    """Margins of e1 (node at its floor), e2 and e3 against the kicked sampled vth, positive on the side of the
    right verdict."""
    slope = 100e-12 / (cap_ff * 1e-15)
    e2 = max(VRS - slope * E2_AFTER_RESET_S, FLOOR)
    e3 = max(VRS - slope * E3_AFTER_RESET_S, FLOOR)
    sampled = VTH + kick_mv / 1000
    return 1000 * (sampled - FLOOR), 1000 * (e2 - sampled), 1000 * (sampled - e3)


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


def test_pattern_reads_the_kicked_sample(tmp_path: Path) -> None:
    found = figures(run_standin(tmp_path / "run", "pattern", cap_ff=100.0, kick_mv=30.0), PATTERN_FIGURES)
    margins = hand_margins_mv(100.0, kick_mv=30.0)
    print(found, margins)

    # A kick of 30 mV on the sampled vth takes 30 mV from e2's margin, the least
    assert found["correct"] == 1
    assert found["margin_mv"] == pytest.approx(min(margins), abs=4)
    assert found["margin_mv"] == pytest.approx(hand_margins_mv(100.0)[1] - 30.0, abs=4)


LEVEL_FIGURES = ("e1_above_vth_mv", "e2_above_vth_mv", "e3_above_vth_mv")

# Times from the end of each reset to 1 ns before the next select edge
E2_BEFORE_SELECT_S = 0.5 * PATTERN_DT_S - RESET_END_S - 1e-9
E3_BEFORE_SELECT_S = 1.5 * PATTERN_DT_S - RESET_END_S - 1e-9


@pytest.mark.parametrize("cap_ff", [100.0, 200.0], ids=["e2_lower", "e3_lower"])
def test_pattern_levels_before_select_leave_out_the_kick(tmp_path: Path, cap_ff: float) -> None:
    found = figures(run_standin(tmp_path / "run", "pattern", cap_ff=cap_ff, kick_mv=30.0),
                    LEVEL_FIGURES + ("margin_mv",))
    slope = 100e-12 / (cap_ff * 1e-15)
    hand = (max(VRS - slope * E2_BEFORE_SELECT_S, FLOOR), max(VRS - slope * E3_BEFORE_SELECT_S, FLOOR))
    print(found, hand)

    # Expect e2 and e3 against the vth pin, and the kick only in margin_mv. The stand-in's operating point puts
    # its node at 0 V, under the floor that its discharge reaches, so e1 lies at least that far below vth.
    assert found["e1_above_vth_mv"] <= 1000 * (FLOOR - VTH)
    for name, level in zip(LEVEL_FIGURES[1:], hand):
        assert found[name] == pytest.approx(1000 * (level - VTH), abs=4), name
    assert found["margin_mv"] == pytest.approx(min(hand_margins_mv(cap_ff, kick_mv=30.0)), abs=4)


def test_pattern_writes_waves_only_when_asked(tmp_path: Path) -> None:
    cell = tmp_path / "standin.spice"
    cell.write_text(STANDIN.read_text().replace("verdict", "cmp_out"))
    run_standin(tmp_path / "quiet", "pattern", cap_ff=100.0, cell=cell)
    output = run_standin(tmp_path / "waves", "pattern", cap_ff=100.0, cell=cell, parameters={"waves": "1"})
    assert not (tmp_path / "quiet" / "waves.data").exists()

    # Expect a time column and one column a probe, with the figures unchanged
    lines = (tmp_path / "waves" / "waves.data").read_text().splitlines()
    print(lines[0], len(lines))
    assert lines[0].split() == ["time", "v(xsel)", "v(ack)", "v(passen)", "v(pass)", "v(xdut.vcap)", "v(vth)",
                                "v(xdut.xcomparator.replica)", "v(xdut.cmp_out)"]
    assert len(lines) > 100
    assert figures(output, ("correct",)) == {"correct": 1}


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


@pytest.mark.parametrize("pin", ["idd", "ibp", "ibn", "irs", "ith"])
def test_idle_current_counts_each_pin(tmp_path: Path, pin: str) -> None:
    found = figures(run_standin(tmp_path / "run", "droop", loads={pin: 1e-9}), ("idle_na",))
    print(pin, found)
    assert found["idle_na"] == pytest.approx(1.0, rel=0.01)


def test_idle_current_counts_a_current_between_pins_once(tmp_path: Path) -> None:
    deck = bench_deck(BENCHES / "droop.sp", [STANDIN], models(), (
        ".param standin_cap=165f standin_offset_mv=0 standin_kick=0 standin_leak=0p standin_idd=0 standin_ibp=0 "
        "standin_ibn=0 standin_irs=0 standin_ith=0",
        "ibetween vdd_cell vbn_cell 1n"))
    found = figures(run_ngspice(deck, tmp_path / "run"), ("idle_na",))
    print(found)

    # The cell draws 1 nA from vdd and gives it back into vbn, which draws nothing
    assert found["idle_na"] == pytest.approx(1.0, rel=0.01)


def test_droop_of_a_node_never_reset_leaves_no_leak(tmp_path: Path) -> None:
    output = run_standin(tmp_path / "run", "droop", leak_pa=20.0, cell=NO_RESET)
    assert "capacitance is unknown" in output
    with pytest.raises(MeasurementError):
        figures(output, ("leak_pa",))


@pytest.mark.xfail(strict=True, reason="a node that settles within 0.1 V of its start reads its average move over "
                                       "100 ms, as the plan defines leak_pa, and not its leak at release")
def test_droop_of_a_settling_node(tmp_path: Path) -> None:
    found = figures(run_standin(tmp_path / "run", "droop", cell=SETTLING), DROOP_FIGURES)
    print(found)

    # 6 pA flows at release (1.11 V - 1.05 V over 10 Gohm)
    assert found["leak_pa"] > 3


def test_droop_without_vcap_fails(tmp_path: Path) -> None:
    with pytest.raises(MeasurementError):
        figures(run_standin(tmp_path / "run", "droop", cell=UNLABELLED), DROOP_FIGURES)
