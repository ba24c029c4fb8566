"""Reset settling bench on stand-in cells"""

from __future__ import annotations

import math
from pathlib import Path

import pytest

from conftest import CASES, ROOT, MeasurementError, bench_deck, figures, run_ngspice

BENCH = ROOT / "benches" / "reset.sp"
STANDIN = CASES / "reset" / "standin.spice"

# The bench's start level, reset level and own node capacitance, and the settling band
START_V, VRS_V, EXTRA_F, BAND_V = 0.3, 1.11, 40e-15, 1e-3


def settle_ns(run: Path, ron: float, cap: float, cell: Path = STANDIN) -> float:
    lines = (f".param standin_ron={ron} standin_cap={cap}",)
    return figures(run_ngspice(bench_deck(BENCH, [cell], None, lines), run), ("settle_ns",))["settle_ns"]


def test_settling_matches_time_constant(tmp_path: Path) -> None:
    ron, cap = 10e3, 100e-15
    hand = 1e9 * ron * (cap + EXTRA_F) * math.log((VRS_V - START_V) / BAND_V)
    measured = settle_ns(tmp_path / "run", ron, cap)
    print(f"measured {measured:.3f} ns, hand {hand:.3f} ns")
    assert measured == pytest.approx(hand, rel=0.02)


def test_node_that_never_settles_reads_the_whole_run(tmp_path: Path) -> None:
    # A time constant of 140 ns leaves the node tens of mV short at the end of the 200 ns run
    assert settle_ns(tmp_path / "run", 1e6, 100e-15) > 185


def test_missing_capacitor_fails(tmp_path: Path) -> None:
    with pytest.raises(MeasurementError):
        settle_ns(tmp_path / "run", 10e3, 100e-15, CASES / "reset" / "standin_no_capacitor.spice")
