"""Bad descriptions"""

from __future__ import annotations

from pathlib import Path

import pytest

from conftest import CASES, run_build, write_description

FILES = CASES / "descriptions"

# Case files with the text that the error line must contain
FILE_CASES = [
    ("unknown_top_key.toml", "vdd"),
    ("unknown_table_key.toml", "mirror.ratio"),
    ("missing_key.toml", "mirror.switch_l"),
    ("missing_kit.toml", "kit"),
    ("missing_table.toml", "diff_pair"),
    ("syntax_error.toml", "line 9"),
    ("not_utf8.toml", "not_utf8.toml"),
]

# Keys changed in the committed description, with the key that the error line must name
KEY_CASES = [
    ({"mirror.unit_l": '"16"'}, "mirror.unit_l"),
    ({"mim_array.columns": "2.0"}, "mim_array.columns"),
    ({"diff_pair.fingers": "true"}, "diff_pair.fingers"),
    ({"mim_array.unit_w": "true"}, "mim_array.unit_w"),
    ({"kit": '"nokit"'}, "kit"),
    ({"mirror.unit_l": "20.005"}, "mirror.unit_l"),
    ({"mirror.unit_w": "0.415"}, "mirror.unit_w"),
    ({"mirror.unit_w": "10.005"}, "mirror.unit_w"),
    ({"mim_array.unit_w": "0.995"}, "mim_array.unit_w"),
    ({"mim_array.unit_l": "0.995"}, "mim_array.unit_l"),
    ({"mirror.output_parallel": "3"}, "mirror.output_parallel"),
    ({"diff_pair.fingers": "5"}, "diff_pair.fingers"),
    ({"diff_pair.w": "0.835", "diff_pair.fingers": "2"}, "diff_pair.w"),
    ({"diff_pair.w": "1.675", "diff_pair.fingers": "4"}, "diff_pair.w"),
    ({"mim_array.unit_w": "3.902"}, "mim_array.unit_w"),
    ({"diff_pair.fingers": "0"}, "diff_pair.fingers"),
    ({"diff_pair.fingers": "18"}, "diff_pair.fingers"),
    ({"diff_pair.w": "52.01", "diff_pair.fingers": "2"}, "diff_pair.w"),
    ({"mirror.switch_w": "20.005"}, "mirror.switch_w"),
    ({"diff_pair.w": "37.275", "diff_pair.fingers": "8"}, "diff_pair.w"),
    ({"reset_switch.w": "1.005"}, "reset_switch.w"),
    ({"reset_switch.w": "0.835"}, "reset_switch.w"),
    ({"comparator.load_l": "20.005"}, "comparator.load_l"),
    ({"comparator.source_w": "0.415"}, "comparator.source_w"),
    ({"comparator.second_w": "10.005"}, "comparator.second_w"),
    ({"comparator.load_w": "10.005"}, "comparator.load_w"),
]


def key_case_id(case: tuple[dict[str, str], str]) -> str:
    return ",".join(f"{key}={value}" for key, value in case[0].items())


def assert_refused(description: Path, out: Path, named: str) -> None:
    result = run_build(description, out)
    assert result.returncode == 2, result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("cacwin: error: "), lines[0]
    assert str(description) in lines[0]
    assert named in lines[0]
    assert not out.exists(), sorted(path.name for path in out.iterdir())


@pytest.mark.parametrize(("name", "named"), FILE_CASES)
def test_case_file_refused(tmp_path: Path, name: str, named: str) -> None:
    assert_refused(FILES / name, tmp_path / "out", named)


@pytest.mark.parametrize("case", KEY_CASES, ids=key_case_id)
def test_changed_key_refused(tmp_path: Path, case: tuple[dict[str, str], str]) -> None:
    changes, named = case
    assert_refused(write_description(tmp_path, changes), tmp_path / "out", named)


def test_missing_file_refused(tmp_path: Path) -> None:
    assert_refused(tmp_path / "absent.toml", tmp_path / "out", "no such file")
