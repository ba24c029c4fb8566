"""Droop bench on the extracted cell with the tied devices' junctions counted once"""

from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

DECK = Path(__file__).with_name("droop.sp")
DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$")
PARAMETER = re.compile(r"\b(ad|pd|as|ps)=([0-9.eE+-]+)")


def untie(netlist: str) -> tuple[str, list[str]]:
    """Give each transistor whose drain and source are one net the smaller of its two junctions on both sides.

    Magic writes the whole net's diffusion area and perimeter onto one side of such a device, on top of what the
    net's other devices carry, so the net's junction is counted twice. Returns the netlist and the devices changed.
    """
    lines, changed = [], []
    for line in netlist.splitlines():
        match = DEVICE.match(line)
        if match is None or "fet" not in match.group(6) or match.group(2) != match.group(4):
            lines.append(line)
            continue
        values = {key: value for key, value in PARAMETER.findall(match.group(7))}
        if set(values) != {"ad", "pd", "as", "ps"}:
            raise ValueError(f"{match.group(1)}: a tied transistor without ad, pd, as and ps: {line}")
        area, perimeter = ("ad", "pd") if float(values["ad"]) <= float(values["as"]) else ("as", "ps")
        fixed = {"ad": values[area], "pd": values[perimeter], "as": values[area], "ps": values[perimeter]}
        if fixed != values:
            changed.append(match.group(1))
        lines.append(PARAMETER.sub(lambda found: f"{found.group(1)}={fixed[found.group(1)]}", line))
    return "\n".join(lines) + "\n", changed


def bench_body(deck: str) -> str:
    """The deck without its title line, which the composed deck replaces."""
    return deck.split("\n", 1)[1]


def main() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    untied, changed = untie(netlist.read_text())
    if not changed:
        print("droop_untied: no tied transistor needed mending, so the plain droop bench stands", file=sys.stderr)
    (folder / "untied.spice").write_text(untied)
    deck = folder / "untied.sp"
    deck.write_text(f"* Droop with tied junctions counted once\n.include {header}\n.include {folder / 'untied.spice'}\n"
                    + bench_body(DECK.read_text()))
    print(f"droop_untied: mended {', '.join(changed) or 'nothing'}", file=sys.stderr)
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=600)
    (folder / "untied.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "error" in run.stdout.lower():
        print(f"droop_untied: ngspice failed, see {folder / 'untied.log'}", file=sys.stderr)
        return 1
    figures = [line for line in run.stdout.splitlines() if re.match(r"^\s*(capacitance_ff|idle_na|leak_pa)\s*=", line)]
    if not any(line.strip().startswith("leak_pa") for line in figures):
        print("droop_untied: the deck printed no leak_pa", file=sys.stderr)
        return 1
    print("\n".join(line.strip() for line in figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
