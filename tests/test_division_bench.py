"""Division bench"""

from __future__ import annotations

from pathlib import Path

import pytest

from conftest import (CASES, CELLS, DESCRIPTION, ROOT, MeasurementError, bench_deck, figures, models, run_build,
                      run_ngspice, with_parameters)

BENCH = ROOT / "benches" / "division.sp"
MIRROR_BENCH = ROOT / "benches" / "mirror.sp"
FIGURES = ("error_n1_pct", "error_n2_pct", "error_n4_pct", "error_n8_pct")

# Agreement with the mirror bench, which holds the output at 0.8 V where this bench holds it at vrs, in points
MIRROR_BENCH_POINTS = 1.0


def offsets(first: float, last: float, node_c: str = "150f") -> tuple[str, ...]:
    return (f".param offset_n1={first} offset_n8={last} node_c={node_c}",)


def test_standin_known_error(tmp_path: Path) -> None:
    deck = bench_deck(BENCH, [CASES / "division" / "standin.spice"], models(), offsets(0, 0))
    found = figures(run_ngspice(deck, tmp_path / "run"), FIGURES)
    for name in FIGURES:
        assert found[name] == pytest.approx(3.0, abs=0.01), name


def test_standin_at_picoamperes(tmp_path: Path) -> None:
    deck = bench_deck(BENCH, [CASES / "division" / "standin.spice"], models(), offsets(0, 0))
    output = run_ngspice(with_parameters(deck, {"i1_level": "1.25p"}), tmp_path / "run")
    found = figures(output, FIGURES)
    print(found)
    for name in FIGURES:
        assert found[name] == pytest.approx(3.0, abs=0.01), name


# The stand-in's node falls 1.03 x 20 us x 1 nA / node_c over the check at every I1: 51.5 mV into 400 fF and
# 49.0 mV into 420 fF, against the bench's 50 mV
@pytest.mark.parametrize("i1_level", ["1n", "1.25p", "37.5n"])
@pytest.mark.parametrize(("node_c", "falls"), [("400f", True), ("420f", False)], ids=["inside", "past"])
def test_fall_check_scales_with_i1(tmp_path: Path, i1_level: str, node_c: str, falls: bool) -> None:
    deck = bench_deck(BENCH, [CASES / "division" / "standin.spice"], models(), offsets(0, 0, node_c))
    output = run_ngspice(with_parameters(deck, {"i1_level": i1_level}), tmp_path / "run")
    print(i1_level, node_c, [line for line in output.splitlines() if line.startswith(("fallen", "the node"))])
    if falls:
        assert figures(output, FIGURES)["error_n8_pct"] == pytest.approx(3.0, abs=0.01)
    else:
        assert "did not fall" in output
        with pytest.raises(MeasurementError):
            figures(output, FIGURES)


def test_standin_swapped_pins(tmp_path: Path) -> None:
    deck = bench_deck(BENCH, [CASES / "division" / "standin_swapped.spice"], models())
    found = figures(run_ngspice(deck, tmp_path / "run"), FIGURES)

    # Expect the ends to agree and N = 2 and N = 4 to read each other's division
    assert found["error_n1_pct"] == pytest.approx(3.0, abs=0.01)
    assert found["error_n8_pct"] == pytest.approx(3.0, abs=0.01)
    assert found["error_n2_pct"] == pytest.approx(100 * (1.03 * 2 / 4 - 1), abs=0.01)
    assert found["error_n4_pct"] == pytest.approx(100 * (1.03 * 4 / 2 - 1), abs=0.01)


@pytest.mark.parametrize(("first", "last"), [(0.019, 0.0), (0.0, 0.019)])
def test_node_just_inside_the_reset_bound_is_read(tmp_path: Path, first: float, last: float) -> None:
    deck = bench_deck(BENCH, [CASES / "division" / "standin.spice"], models(), offsets(first, last))
    found = figures(run_ngspice(deck, tmp_path / "run"), FIGURES)
    assert found["error_n2_pct"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize(("first", "last"), [(0.021, 0.0), (0.0, 0.021)])
def test_node_just_off_vrs_at_one_code_prints_nothing(tmp_path: Path, first: float, last: float) -> None:
    deck = bench_deck(BENCH, [CASES / "division" / "standin.spice"], models(), offsets(first, last))
    output = run_ngspice(deck, tmp_path / "run")
    assert "did not stand at vrs" in output
    with pytest.raises(MeasurementError, match="printed no error_n1_pct"):
        figures(output, FIGURES)


def test_node_that_never_falls_prints_nothing(tmp_path: Path) -> None:
    output = run_ngspice(bench_deck(BENCH, [CASES / "division" / "standin_no_discharge.spice"], models()),
                         tmp_path / "run")
    assert "did not fall" in output
    with pytest.raises(MeasurementError):
        figures(output, FIGURES)


def test_node_never_reset_prints_nothing(tmp_path: Path) -> None:
    output = run_ngspice(bench_deck(BENCH, [CASES / "division" / "standin_no_reset.spice"], models()), tmp_path / "run")
    with pytest.raises(MeasurementError):
        figures(output, FIGURES)


def test_missing_cell_fails(tmp_path: Path) -> None:
    with pytest.raises(MeasurementError):
        figures(run_ngspice(bench_deck(BENCH, [], models()), tmp_path / "run"), FIGURES)


def test_matches_mirror_bench(tmp_path: Path) -> None:
    out = tmp_path / "out"
    result = run_build(DESCRIPTION, out)
    assert result.returncode == 0, result.stderr
    library = models()

    # Read I1 at N = 8 through the filter cell's pins and on the mirror cell alone
    cells = [out / "spice" / f"{cell}.spice" for cell in CELLS]
    cell = figures(run_ngspice(bench_deck(BENCH, cells, library), tmp_path / "cell"), FIGURES)
    mirror = figures(run_ngspice(bench_deck(MIRROR_BENCH, [out / "spice" / "mirror.spice"], library),
                                 tmp_path / "mirror"), FIGURES)
    print(f"filter cell {cell['error_n8_pct']:.3f}%, mirror {mirror['error_n8_pct']:.3f}%")
    assert abs(cell["error_n8_pct"] - mirror["error_n8_pct"]) <= MIRROR_BENCH_POINTS
