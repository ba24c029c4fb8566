"""Drawn source/drain diffusion measured from a GDS"""

from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from conftest import ROOT

SCRIPT = ROOT / "benches" / "drawn_diffusion.py"
TIMEOUT_S = 120
GRID = 0.0005

Box = tuple[int, int, int, int]

# Shapes of the pair cell in nm, an nfet over a pfet with a shared left side (a) and a right side (b) on a p+ tap
PAIR: dict[tuple[int, int], list[Box]] = {
    (65, 20): [(0, 0, 2000, 1000), (0, 3000, 2000, 4000)],
    (65, 44): [(2400, 0, 2800, 1000)],
    (66, 20): [(800, -600, 1300, 1200), (900, 2800, 1400, 4200)],
    (66, 44): [(200, 400, 370, 570), (200, 3400, 370, 3570), (1500, 400, 1670, 570), (2500, 400, 2670, 570),
               (970, -500, 1140, -330)],
    (67, 20): [(100, 300, 600, 3700), (1400, 300, 2700, 700), (900, -550, 1200, -280)],
    (93, 44): [(-200, -200, 2200, 1200)],
    (94, 20): [(-200, 2800, 2200, 4200), (2200, -200, 3000, 1200)],
}
PAIR_LABELS = {"a": ((67, 5), 350, 1000), "b": ((67, 5), 2000, 500), "g": ((67, 5), 1050, -400)}

# Stack from the li1 strip of a up to met3, which is the bottom plate of a MIM capacitor whose top plate is on met4
TOP: dict[tuple[int, int], list[Box]] = {
    (67, 44): [(250, 1950, 420, 2120)],
    (68, 20): [(100, 1800, 600, 2300)],
    (68, 44): [(260, 1960, 410, 2110)],
    (69, 20): [(100, 1800, 600, 2300)],
    (69, 44): [(250, 1950, 450, 2150)],
    (70, 20): [(-3000, 1500, 600, 2600)],
    (89, 44): [(-2800, 1600, -1200, 2500)],
    (70, 44): [(-2100, 1950, -1900, 2150)],
    (71, 20): [(-2900, 1550, -1100, 2550)],
}
TOP_LABELS = {"top_a": ((68, 5), 350, 2050), "plate": ((71, 5), -2000, 2050)}


def draw(layout: db.Layout, cell: db.Cell, shapes: dict[tuple[int, int], list[Box]],
         labels: dict[str, tuple[tuple[int, int], int, int]]) -> None:
    for (layer, purpose), boxes in shapes.items():
        for box in boxes:
            cell.shapes(layout.layer(layer, purpose)).insert(db.Box(*box))
    for text, ((layer, purpose), x, y) in labels.items():
        cell.shapes(layout.layer(layer, purpose)).insert(db.Text(text, x, y))


@pytest.fixture
def tiny(tmp_path: Path) -> Path:
    layout = db.Layout()
    layout.dbu = 0.001
    top, pair = layout.create_cell("tiny"), layout.create_cell("pair")
    draw(layout, pair, PAIR, PAIR_LABELS)
    draw(layout, top, TOP, TOP_LABELS)
    top.insert(db.CellInstArray(pair.cell_index(), db.Trans()))
    path = tmp_path / "tiny.gds"
    layout.write(str(path))
    return path


def run(*arguments: str) -> subprocess.CompletedProcess[str]:
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True,
                            timeout=TIMEOUT_S)
    print(result.stderr + result.stdout)
    return result


def table(output: str) -> dict[tuple[str, str], tuple[float, ...]]:
    header, *rows = output.splitlines()
    assert header.split()[:4] == ["net", "implant", "area_um2", "perimeter_um"]
    return {(net, implant): tuple(float(value) for value in values)
            for net, implant, *values in (row.split() for row in rows)}


def test_each_net_gets_its_own_sides_with_the_gate_edge(tiny: Path) -> None:
    result = run(str(tiny), "tiny", "top_a", "pair/a", "pair/b")
    assert result.returncode == 0
    found = table(result.stdout)

    # Check a through the top label and the pair label, and b with its tap reported apart
    for name in ("top_a", "pair/a"):
        assert found[(name, "n+")] == pytest.approx((0.8, 3.6, 0.0, 0.0), abs=GRID)
        assert found[(name, "p+")] == pytest.approx((0.9, 3.8, 0.0, 0.0), abs=GRID)
    assert found[("pair/b", "n+")] == pytest.approx((0.7, 3.4, 0.0, 0.0), abs=GRID)
    assert found[("pair/b", "p+")] == pytest.approx((0.0, 0.0, 0.4, 2.8), abs=GRID)


@pytest.mark.parametrize("arguments, message", [
    (("{gds}", "tiny", "pair/a", "c"), "no label c in cell tiny"),
    (("{gds}", "tiny", "a"), "the label is found as pair/a"),
    (("{gds}", "tiny", "pair/g"), "pair/g: no source/drain diffusion"),
    (("{gds}", "tiny", "plate"), "plate: no source/drain diffusion"),
    (("{gds}", "other", "top_a"), "no cell other in"),
    (("{folder}/missing.gds", "tiny", "top_a"), "no GDS file at"),
])
def test_a_net_that_cannot_be_measured_fails(tiny: Path, arguments: tuple[str, ...], message: str) -> None:
    result = run(*(argument.format(gds=tiny, folder=tiny.parent) for argument in arguments))
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr.splitlines()[-1]
