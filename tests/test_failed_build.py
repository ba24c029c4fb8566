"""Failed build over earlier views"""

from __future__ import annotations

from pathlib import Path

from conftest import DESCRIPTION, VIEW_FILES, contents, run_build, write_description


def test_failed_build_keeps_views(tmp_path: Path) -> None:
    out = tmp_path / "out"

    # Build the committed description and record every file
    first = run_build(DESCRIPTION, out)
    assert first.returncode == 0, first.stderr
    before = contents(out)
    assert sorted(before) == VIEW_FILES

    # Build a refused description into the same folder
    failed = run_build(write_description(tmp_path, {"mirror.unit_l": "20.005"}), out)
    assert failed.returncode == 2, failed.stderr

    # Check the earlier views and that no staging folder is left
    assert contents(out) == before
    assert sorted(path.name for path in out.iterdir()) == ["gds", "lef", "spice", "xschem"]
