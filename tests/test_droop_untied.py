"""Droop bench on an extraction with every junction counted once"""

from __future__ import annotations

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES, ROOT

SCRIPT = ROOT / "benches" / "droop_untied.py"
SPEC = importlib.util.spec_from_file_location("droop_untied", SCRIPT)
assert SPEC is not None and SPEC.loader is not None
untied = importlib.util.module_from_spec(SPEC)
sys.modules["droop_untied"] = untied
SPEC.loader.exec_module(untied)

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


def case(name: str) -> str:
    return (CASES / "droop_untied" / f"{name}.spice").read_text()


def sides(text: str, device: str) -> dict[str, float]:
    line = next(line for line in text.splitlines() if line.split()[0] == device)
    return {key: float(value) for key, value in re.findall(r"\b(ad|pd|as|ps)=(\S+)", line)}


def test_tied_dummy_that_carries_the_whole_net_keeps_its_own_junction() -> None:
    text, changed, mended = untied.untie(case("one_tied"))
    print(text)
    assert changed == ["X1"]
    assert sides(text, "X1") == pytest.approx({"ad": 0.063, "pd": 0.72, "as": 0.063, "ps": 0.72})
    assert mended == {f"vcap {NFET}": (1.452, 12.08)}
    assert untied.junction_sums(text)[f"vcap {NFET}"] == pytest.approx((1.452, 12.08))


def test_untied_devices_and_other_lines_are_left_alone() -> None:
    original = case("one_tied")
    text, _, _ = untied.untie(original)
    kept = [line for line in original.splitlines() if not line.startswith("X1 ")]
    assert [line for line in text.splitlines() if not line.startswith("X1 ")] == kept


def test_second_tied_unit_with_no_junction_gets_its_share() -> None:
    text, changed, mended = untied.untie(case("two_tied"))
    print(text)
    assert sorted(changed) == ["X1", "X2", "X4", "X7", "X8"]

    # Share the 0.6 um2 and 4.6 um that the net's own sides leave by width, 2 um against 4 um
    assert sides(text, "X1") == pytest.approx({"ad": 0.6, "pd": 4.6, "as": 0.2, "ps": 4.6 / 3}, abs=1e-5)
    assert sides(text, "X2") == pytest.approx({"ad": 1.2, "pd": 9.2, "as": 0.4, "ps": 9.2 / 3}, abs=1e-5)
    assert sides(text, "X3") == {"ad": 0.6, "pd": 4.6, "as": 0.6, "ps": 4.6}
    sums = untied.junction_sums(text)
    assert sums[f"ssn {NFET}"] == pytest.approx((3.0, 23.0))
    assert mended[f"ssn {NFET}"] == (3.0, 23.0)

    # Keep the pfet's net apart from the nfets'
    assert sums[f"tail {PFET}"] == pytest.approx((1.8, 12.9))
    assert sides(text, "X4") == pytest.approx({"ad": 0.6, "pd": 4.3, "as": 0.6, "ps": 4.3})

    # Keep the node record's last digit, which a sum rounded to six figures would lose
    assert sums[f"wide {PFET}"] == pytest.approx((19.2, 137.60001), rel=1e-9)
    assert mended[f"wide {PFET}"] == (19.2, 137.60001)


def test_node_record_on_the_later_or_wider_unit_gives_the_same_sum() -> None:
    lines = case("two_tied").splitlines()
    lines[1] = lines[1].replace("as=3.0 ps=23.0", "as=0 ps=0")
    lines[2] = lines[2].replace("as=0 ps=0", "as=3.0 ps=23.0")
    text, _, mended = untied.untie("\n".join(lines))
    assert untied.junction_sums(text)[f"ssn {NFET}"] == pytest.approx((3.0, 23.0))
    assert mended[f"ssn {NFET}"] == (3.0, 23.0)
    assert sides(text, "X1")["as"] == pytest.approx(0.2)
    assert sides(text, "X2")["as"] == pytest.approx(0.4)


def test_node_record_on_the_drain_is_read_too() -> None:
    swapped = case("one_tied").replace("ad=0.063 pd=0.72 as=1.452 ps=12.08", "ad=1.452 pd=12.08 as=0.063 ps=0.72")
    text, changed, _ = untied.untie(swapped)
    assert changed == ["X1"]
    assert sides(text, "X1") == pytest.approx({"ad": 0.063, "pd": 0.72, "as": 0.063, "ps": 0.72})


def test_continued_and_lower_case_lines_are_mended_too() -> None:
    text, changed, mended = untied.untie(case("continued"))
    print(text)
    assert changed == ["x1"]
    assert sides(text, "x1") == pytest.approx({"ad": 0.063, "pd": 0.72, "as": 0.063, "ps": 0.72})
    assert untied.junction_sums(text)[f"vcap {NFET}"] == pytest.approx((1.452, 12.08))
    assert mended == {f"vcap {NFET}": (1.452, 12.08)}


@pytest.mark.parametrize(("name", "message"), [
    ("missing_area", "X1: a transistor without as"),
    ("garbled_area", "X2: an area, perimeter or width that is not a number"),
    ("not_a_number", "X1: an area, perimeter or width that is not a number"),
    ("short_line", "a transistor line that does not read as drain, gate, source, body and model"),
    ("no_record", "ssn: the tied transistors X1, X2 do not show Magic's node record"),
    ("short_record", "ssn: the devices on the net carry 1.8 um2"),
])
def test_bad_netlist_fails(name: str, message: str) -> None:
    with pytest.raises(ValueError, match=re.escape(message)):
        untied.untie(case(name))


def run_script(folder: Path, netlist: Path, extra: dict[str, str] | None = None) -> subprocess.CompletedProcess[str]:
    header = folder / "header.spice"
    header.write_text("* header\n")
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(netlist), **(extra or {})}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment, timeout=60)
    print(result.stderr)
    return result


def fake_ngspice(folder: Path, stdout: str, stderr: str = "") -> dict[str, str]:
    """An environment whose ngspice prints the given lines and exits 0."""
    tools = folder / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(f"#!/bin/sh\nprintf '%s' '{stdout}'\nprintf '%s' '{stderr}' >&2\n")
    script.chmod(0o755)
    return {"PATH": f"{tools}:{os.environ['PATH']}"}


@pytest.mark.parametrize(("stdout", "stderr"), [
    ("capacitance_ff = 180\nidle_na = 0.02\nleak_pa =\n", "Error: no such vector as v(xdut.vcap)\n"),
    ("capacitance_ff = 180\nidle_na = 0.02\nleak_pa = 0.5\n", "Error: no such vector as v(xdut.vcap)\n"),
    ("capacitance_ff = 180\nidle_na = 0.02\nleak_pa = nan\n", ""),
    ("capacitance_ff = 180\nidle_na = 0.02\n", ""),
], ids=["empty", "error_on_stderr", "nan", "none"])
def test_run_without_a_leak_figure_fails(tmp_path: Path, stdout: str, stderr: str) -> None:
    result = run_script(tmp_path, CASES / "droop_untied" / "one_tied.spice", fake_ngspice(tmp_path, stdout, stderr))
    assert result.returncode != 0
    assert "leak_pa" not in result.stdout


def test_run_with_a_leak_figure_prints_it(tmp_path: Path) -> None:
    stdout = "capacitance_ff = 180\nidle_na = 0.02\nleak_pa = 0.5\n"
    result = run_script(tmp_path, CASES / "droop_untied" / "one_tied.spice", fake_ngspice(tmp_path, stdout))
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["capacitance_ff = 180", "idle_na = 0.02", "leak_pa = 0.5"]


def test_missing_netlist_fails(tmp_path: Path) -> None:
    result = run_script(tmp_path, tmp_path / "missing.spice")
    assert result.returncode != 0
    assert "leak_pa" not in result.stdout


def test_garbled_netlist_fails_before_simulating(tmp_path: Path) -> None:
    result = run_script(tmp_path, CASES / "droop_untied" / "garbled_area.spice")
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert not (tmp_path / "untied.sp").exists()
