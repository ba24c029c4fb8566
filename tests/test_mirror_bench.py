"""Mirror bench"""

from __future__ import annotations

import tomllib
from pathlib import Path

import pytest

from conftest import CASES, DESCRIPTION, ROOT, bench_deck, figures, models, run_build, run_ngspice

BENCH = ROOT / "benches" / "mirror.sp"
FIGURES = ("error_n1_pct", "error_n2_pct", "error_n4_pct", "error_n8_pct", "drop_mv")

# Agreement of the bench with M1 built again from kit devices, in percentage points
SECOND_SIMULATION_POINTS = 0.3


def test_standin_known_error(tmp_path: Path) -> None:
    output = run_ngspice(bench_deck(BENCH, [CASES / "mirror" / "standin.spice"], None), tmp_path / "run")
    found = figures(output, FIGURES)
    for name in FIGURES[:4]:
        assert found[name] == pytest.approx(3.0, abs=0.01), name
    assert found["drop_mv"] == pytest.approx(3.0, abs=0.01)


def test_standin_swapped_bits(tmp_path: Path) -> None:
    output = run_ngspice(bench_deck(BENCH, [CASES / "mirror" / "standin_swapped.spice"], None), tmp_path / "run")
    found = figures(output, FIGURES)

    # Expect the ends to agree and N = 2 and N = 4 to read each other's division
    assert found["error_n1_pct"] == pytest.approx(3.0, abs=0.01)
    assert found["error_n8_pct"] == pytest.approx(3.0, abs=0.01)
    assert found["error_n2_pct"] == pytest.approx(100 * (1.03 * 2 / 4 - 1), abs=0.01)
    assert found["error_n4_pct"] == pytest.approx(100 * (1.03 * 4 / 2 - 1), abs=0.01)


def test_matches_second_simulation(tmp_path: Path) -> None:
    out = tmp_path / "out"
    result = run_build(DESCRIPTION, out)
    assert result.returncode == 0, result.stderr
    library = models()

    # Run the bench on the built schematic and the kit-device copy of its N = 1 point
    bench = figures(run_ngspice(bench_deck(BENCH, [out / "spice" / "mirror.spice"], library), tmp_path / "bench"), FIGURES)
    unit = tomllib.loads(DESCRIPTION.read_text())["mirror"]
    stack_deck = "\n".join(["* mirror stack", f".lib {library} tt", ".temp 27",
                            f".param unit_w={unit['unit_w']} unit_l={unit['unit_l']}",
                            (CASES / "mirror" / "stack.sp").read_text()])
    stack = figures(run_ngspice(stack_deck, tmp_path / "stack"), ("error_pct",))
    print(f"bench {bench['error_n1_pct']:.3f}%, kit devices {stack['error_pct']:.3f}%")
    assert abs(bench["error_n1_pct"] - stack["error_pct"]) <= SECOND_SIMULATION_POINTS
