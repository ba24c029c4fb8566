"""Run records"""

from __future__ import annotations

import argparse
import datetime
import hashlib
import json
import re
import subprocess
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

FIELDS = ("command", "commit", "date", "digest")


@dataclass(frozen=True)
class Run:
    """The command, commit and date of a run, and the digest of the file it left."""

    command: str
    commit: str
    date: str
    digest: str

    def cite(self) -> str:
        changed = "+" if self.commit.endswith("+") else ""
        return f"``{self.command}`` at commit {self.commit[:12]}{changed} on {self.date}"


def digest(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def commit(root: Path) -> str:
    """HEAD of the work tree, marked with a plus when a tracked file differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, check=True,
                              capture_output=True, text=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                 check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ValueError(f"no git commit for the run record in {root}: {error}") from error
    return head + ("+" if changes else "")


def write(path: Path, command: str, output: Path, root: Path, started: str | None = None) -> Run:
    """Record a finished run whose main output file is output, at the commit where it started."""
    if not output.is_file():
        raise ValueError(f"run record: the run left no {output}")
    if started and not re.fullmatch(r"[0-9a-f]{40}\+?", started):
        raise ValueError(f"run record: {started!r} is no commit")
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    run = Run(command=command, commit=started or commit(root), date=date, digest=digest(output))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(asdict(run), indent=1) + "\n")
    return run


def load(path: Path, output: Path | None = None) -> Run:
    """Read a record, and check that output is still the file that its run left."""
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"run record {path} cannot be read: {error}") from error
    if not isinstance(data, dict) or sorted(data) != sorted(FIELDS) \
            or not all(isinstance(data[key], str) and data[key] for key in FIELDS):
        raise ValueError(f"run record {path} must hold exactly {', '.join(FIELDS)} as text")
    run = Run(**data)
    if output is not None:
        if not output.is_file():
            raise ValueError(f"{output} of the run in {path} is missing")
        if digest(output) != run.digest:
            raise ValueError(f"{output} is not the file that the run in {path} left; run it again")
    return run


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m cacwin.studies.record",
                                     description="Record the command, commit and date of a finished run")
    parser.add_argument("record", type=Path, help="record file to write")
    parser.add_argument("--command", required=True, help="the command line that was run")
    parser.add_argument("--output", required=True, type=Path, help="the main file the run left")
    parser.add_argument("--commit", help="the commit at the start of the run (default: the commit now)")
    arguments = parser.parse_args(argv)
    try:
        run = write(arguments.record, arguments.command, arguments.output, Path.cwd(), arguments.commit)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"recorded {run.cite()} in {arguments.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
