"""Run records"""

from __future__ import annotations

import json
import subprocess
import sys
from pathlib import Path

import pytest

from cacwin.studies.record import FIELDS, Run, digest, load, main, write
from conftest import ROOT

COMMAND = "signoff sim signoff/study.toml window --corner tt --samples 0 --out build/sweeps/window"


@pytest.fixture
def output(tmp_path: Path) -> Path:
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nwindow_mean,tt,98.0316,us,layout\n")
    return path


def test_write_then_load(tmp_path: Path, output: Path) -> None:
    path = tmp_path / "runs" / "sweeps_window.json"
    written = write(path, COMMAND, output, ROOT)
    loaded = load(path, output)
    print(loaded.cite())
    assert loaded == written
    assert loaded.command == COMMAND
    assert loaded.digest == digest(output)
    assert loaded.commit.rstrip("+") == subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, check=True,
                                                       capture_output=True, text=True).stdout.strip()
    assert load(path).date == written.date


def test_command_line_records_and_reports(tmp_path: Path, output: Path, capsys: pytest.CaptureFixture[str]) -> None:
    path = tmp_path / "record.json"
    assert main([str(path), "--command", COMMAND, "--output", str(output)]) == 0
    print(capsys.readouterr().out)
    assert load(path, output).command == COMMAND


def test_command_line_refuses_a_missing_output(tmp_path: Path) -> None:
    result = subprocess.run([sys.executable, "-m", "cacwin.studies.record", str(tmp_path / "record.json"),
                             "--command", COMMAND, "--output", str(tmp_path / "missing.csv")],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 2
    assert result.stderr.count("\n") == 1 and "left no" in result.stderr
    assert not (tmp_path / "record.json").exists()


def record_with(tmp_path: Path, output: Path, changes: dict[str, object], removed: tuple[str, ...] = ()) -> Path:
    path = tmp_path / "record.json"
    write(path, COMMAND, output, ROOT)
    data = json.loads(path.read_text())
    data.update(changes)
    for key in removed:
        del data[key]
    path.write_text(json.dumps(data))
    return path


def failure(path: Path, output: Path | None = None) -> str:
    with pytest.raises(ValueError) as caught:
        load(path, output)
    message = str(caught.value)
    print(message)
    assert "\n" not in message
    return message


def test_missing_record_fails(tmp_path: Path) -> None:
    assert "cannot be read" in failure(tmp_path / "missing.json")


@pytest.mark.parametrize("text", ['{"command": "signoff sim", "commit": ', "[1, 2]", ""],
                         ids=["truncated", "list", "empty"])
def test_garbled_record_fails(tmp_path: Path, text: str) -> None:
    path = tmp_path / "record.json"
    path.write_text(text)
    message = failure(path)
    assert str(path) in message


@pytest.mark.parametrize("field", FIELDS)
def test_record_with_a_missing_field_fails(tmp_path: Path, output: Path, field: str) -> None:
    assert "must hold exactly" in failure(record_with(tmp_path, output, {}, (field,)), output)


def test_record_with_an_extra_field_fails(tmp_path: Path, output: Path) -> None:
    assert "must hold exactly" in failure(record_with(tmp_path, output, {"host": "here"}), output)


@pytest.mark.parametrize("value", ["", 7, None], ids=["empty", "number", "null"])
def test_record_with_a_field_not_text_fails(tmp_path: Path, output: Path, value: object) -> None:
    assert "must hold exactly" in failure(record_with(tmp_path, output, {"date": value}), output)


def test_changed_output_fails(tmp_path: Path, output: Path) -> None:
    path = record_with(tmp_path, output, {})
    output.write_text(output.read_text().replace("98.0316", "98.0317"))
    assert "is not the file that the run" in failure(path, output)


def test_missing_output_fails(tmp_path: Path, output: Path) -> None:
    path = record_with(tmp_path, output, {})
    output.unlink()
    assert "is missing" in failure(path, output)


def test_cite_names_command_commit_and_date() -> None:
    run = Run(command=COMMAND, commit="0123456789abcdef0123", date="2026-12-23 10:00 UTC", digest="00")
    print(run.cite())
    assert run.cite() == f"``{COMMAND}`` at commit 0123456789ab on 2026-12-23 10:00 UTC"


def test_a_run_is_recorded_at_the_commit_where_it_started(tmp_path: Path, output: Path) -> None:
    started = "a" * 40 + "+"
    assert write(tmp_path / "record.json", COMMAND, output, ROOT, started).commit == started
    assert main([str(tmp_path / "cli.json"), "--command", COMMAND, "--output", str(output), "--commit",
                 "b" * 40]) == 0
    assert load(tmp_path / "cli.json").commit == "b" * 40


@pytest.mark.parametrize("started", ["a" * 39, "g" * 40, "a" * 40 + "++"])
def test_a_garbled_start_commit_is_refused(tmp_path: Path, output: Path, started: str) -> None:
    with pytest.raises(ValueError, match="is no commit"):
        write(tmp_path / "record.json", COMMAND, output, ROOT, started)


def test_cite_marks_a_run_with_changed_files() -> None:
    run = Run(command=COMMAND, commit="a" * 40 + "+", date="2026-12-23 10:00 UTC", digest="00")
    assert run.cite() == f"``{COMMAND}`` at commit {'a' * 12}+ on 2026-12-23 10:00 UTC"
