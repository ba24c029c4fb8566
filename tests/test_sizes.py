"""Size cases signed off by signoff/sizes.toml"""

from __future__ import annotations

import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import CASES, DESCRIPTION, ROOT, run_build

SIZED = ("mim_array", "mirror", "diff_pair", "reset_switch", "comparator", "filter_cell")
UNSIZED = ("gate_row",)


def test_configuration_lists_every_case() -> None:
    cases = sorted(path.stem for path in (CASES / "sizes").glob("*.toml"))
    print("size cases:", ", ".join(cases))
    assert "low" in cases and "high" in cases
    listed = tomllib.loads((ROOT / "signoff" / "sizes.toml").read_text())["library"]["cells"]
    expected = [f"{cell}_{case}" for case in ["committed", *cases] for cell in SIZED] + list(UNSIZED)
    assert sorted(listed) == sorted(expected)


def test_capacitance_bench_and_rows_cover_every_case() -> None:
    cases = ["committed", *sorted(path.stem for path in (CASES / "sizes").glob("*.toml"))]
    deck = (ROOT / "benches" / "sizes_capacitance.sp").read_text()
    rows = [row["name"] for row in tomllib.loads((ROOT / "signoff" / "sizes.toml").read_text())["spec"]]
    for case in cases:
        assert f" mim_array_{case}\n" in deck, case
        assert f'echo "c_{case}_ff = ' in deck, case
    assert sorted(rows) == sorted(f"capacitance_{case}" for case in cases)


def hand_capacitance_ff(description: Path) -> float:
    """The kit's typical density, 2.00 fF/um2 and 0.19 fF/um, on units narrowed by m3_dw = 0.025 um."""
    mim = tomllib.loads(description.read_text())["mim_array"]
    width, length = mim["unit_w"] - 0.025, mim["unit_l"] - 0.025
    return float(mim["columns"] * mim["rows"] * (2.0 * width * length + 0.19 * 2 * (width + length)))


def test_capacitance_rows_follow_the_descriptions() -> None:
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "sizes.toml").read_text())["spec"]}
    paths = {"committed": DESCRIPTION, **{path.stem: path for path in (CASES / "sizes").glob("*.toml")}}
    for case, path in paths.items():
        hand = hand_capacitance_ff(path)
        row = rows[f"capacitance_{case}"]
        print(case, round(hand, 2), row["min"], row["max"])
        assert row["min"] == pytest.approx(0.95 * hand, abs=0.01), case
        assert row["max"] == pytest.approx(1.10 * hand, abs=0.01), case
        assert f"{hand:.2f} fF" in row["about"], case


def test_every_case_is_accepted(tmp_path: Path) -> None:
    for path in sorted((CASES / "sizes").glob("*.toml")):
        print("building", path.name)
        result = run_build(path, tmp_path / path.stem)
        assert result.returncode == 0, result.stderr


def test_suffix_names_only_the_sized_cells(tmp_path: Path) -> None:
    result = subprocess.run([sys.executable, "-m", "cacwin", "build", str(DESCRIPTION), "--out", str(tmp_path),
                             "--suffix", "_case"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    names = sorted(path.stem for path in (tmp_path / "spice").glob("*.spice"))
    assert [name for name in names if name.endswith("_case")] == sorted(
        f"{cell}_case" for cell in SIZED)
    comparator = (tmp_path / "spice" / "comparator_case.spice").read_text()
    cell = (tmp_path / "spice" / "filter_cell_case.spice").read_text()
    assert " diff_pair_case\n" in comparator and " mim_array_case\n" in comparator
    assert " comparator_case\n" in cell and " nand2\n" in cell


def test_bad_suffix_is_refused(tmp_path: Path) -> None:
    result = subprocess.run([sys.executable, "-m", "cacwin", "build", str(DESCRIPTION), "--out", str(tmp_path),
                             "--suffix", "_a/b"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 2
    assert len(result.stderr.splitlines()) == 1 and "--suffix" in result.stderr
    assert not tmp_path.exists() or not any(tmp_path.iterdir())
