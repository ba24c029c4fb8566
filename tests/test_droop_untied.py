"""Droop bench on an extraction with tied junctions counted once"""

from __future__ import annotations

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT

SCRIPT = ROOT / "benches" / "droop_untied.py"
SPEC = importlib.util.spec_from_file_location("droop_untied", SCRIPT)
assert SPEC is not None and SPEC.loader is not None
untied = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(untied)

DUMMY = "X42 vcap reset_b vcap vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.063 pd=0.72 as=1.452 ps=12.08 w=0.42 l=0.5"


def test_tied_dummy_takes_its_own_side() -> None:
    text, changed = untied.untie(DUMMY)
    assert changed == ["X42"]
    assert "ad=0.063 pd=0.72 as=0.063 ps=0.72 w=0.42" in text


def test_larger_side_first_is_mended_too() -> None:
    swapped = DUMMY.replace("ad=0.063 pd=0.72 as=1.452 ps=12.08", "ad=1.452 pd=12.08 as=0.063 ps=0.72")
    text, changed = untied.untie(swapped)
    assert changed == ["X42"]
    assert "ad=0.063 pd=0.72 as=0.063 ps=0.72" in text


def test_other_devices_are_left_alone() -> None:
    lines = ["X5 vcap iref mid vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.6 pd=4.6 as=1.2 ps=9.2 w=2 l=8",
             "X39 vcap vss sky130_fd_pr__cap_mim_m3_1 l=3.45 w=3.45", "Cw1 vcap vss 1e-15"]
    text, changed = untied.untie("\n".join(lines))
    assert changed == []
    assert text.splitlines() == lines


def test_tied_device_without_areas_fails() -> None:
    with pytest.raises(ValueError, match="X42"):
        untied.untie("X42 vcap reset_b vcap vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5")


def test_missing_netlist_fails(tmp_path: Path) -> None:
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(tmp_path / "missing.spice")}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment, timeout=60)
    print(result.stderr)
    assert result.returncode != 0
    assert "leak_pa" not in result.stdout
