"""Typed description of the filter cell"""

from __future__ import annotations

import dataclasses
import tomllib
from dataclasses import dataclass, field
from pathlib import Path
from typing import Any

from cacwin import tech


class DescriptionError(Exception):
    """A description that cannot be built, with one line that names the file and the key."""


def size(low: float, high: float, unit: str, about: str) -> Any:
    return field(metadata={"low": low, "high": high, "unit": unit, "about": about})


def count(low: int, high: int, about: str, step: int = 1, why: str = "") -> Any:
    return field(metadata={"low": low, "high": high, "unit": "", "about": about, "step": step, "why": why})


LENGTH = (tech.MOS_L_MIN_UM, tech.MOS_L_MAX_UM)
WIDTH = (tech.MOS_W_MIN_UM, tech.MOS_W_MAX_UM)
MIM_SIDE = (tech.MIM_SIDE_MIN_UM, tech.MIM_SIDE_MAX_UM)

# Widths beyond these only add leakage to the capacitor node or area to the comparator
SWITCH_W_MAX_UM = 20.0

# A cell's ring is its only tap, so every diffusion must lie within the latch-up reach of 15 um of it. A mirror
# switch, a comparator transistor under a tall replica capacitor and a finger of the pair reach that far
# at these widths.
MIRROR_SWITCH_W_MAX_UM = 20.0

# M1's drains on the capacitor node leak about 0.3 pA per um of unit width at 85 C, and the mirror spans at least
# fourteen units across the cell, so wider units only add leakage and width
MIRROR_UNIT_W_MAX_UM = 10.0
BLOCK_W_MAX_UM = 10.0
PAIR_FINGER_MAX_UM = 26.0


@dataclass(frozen=True)
class MimArraySpec:
    unit_w: float = size(*MIM_SIDE, "um", "width of one cap_mim_m3_1 unit")
    unit_l: float = size(*MIM_SIDE, "um", "length of one cap_mim_m3_1 unit")
    columns: int = count(1, 4, "units across")
    rows: int = count(1, 4, "units up")


@dataclass(frozen=True)
class MirrorSpec:
    unit_w: float = size(tech.MOS_W_MIN_UM, MIRROR_UNIT_W_MAX_UM, "um", "width of one mirror unit")
    unit_l: float = size(*LENGTH, "um", "length of one mirror unit")
    output_parallel: int = count(2, 8, "parallel chains of two series units in M1", 2, "so that the layout is symmetric")
    switch_w: float = size(tech.MOS_W_MIN_UM, MIRROR_SWITCH_W_MAX_UM, "um", "width of a drain switch")
    switch_l: float = size(*LENGTH, "um", "length of a drain switch")


@dataclass(frozen=True)
class DiffPairSpec:
    w: float = size(tech.MOS_W_MIN_UM * 2, tech.MOS_W_MAX_UM, "um", "width of one side of the pair")
    l: float = size(*LENGTH, "um", "length of the pair's gates")
    fingers: int = count(2, 16, "fingers of each side", 2, "so that both sides sit common-centroid about the middle")


@dataclass(frozen=True)
class ResetSwitchSpec:
    w: float = size(2 * tech.MOS_W_MIN_UM, SWITCH_W_MAX_UM, "um", "width of the reset switch; its dummy is half as wide")
    l: float = size(*LENGTH, "um", "length of the reset switch and its dummy")


@dataclass(frozen=True)
class ComparatorSpec:
    load_w: float = size(tech.MOS_W_MIN_UM, BLOCK_W_MAX_UM, "um", "width of each NMOS mirror load")
    load_l: float = size(*LENGTH, "um", "length of each NMOS mirror load")
    second_w: float = size(tech.MOS_W_MIN_UM, BLOCK_W_MAX_UM, "um", "width of the second stage's NMOS")
    second_l: float = size(*LENGTH, "um", "length of the second stage's NMOS")
    source_w: float = size(tech.MOS_W_MIN_UM, BLOCK_W_MAX_UM, "um", "width of the PMOS current sources that mirror vbp")
    source_l: float = size(*LENGTH, "um", "length of the PMOS current sources that mirror vbp")


@dataclass(frozen=True)
class Description:
    kit: str
    mim_array: MimArraySpec
    mirror: MirrorSpec
    diff_pair: DiffPairSpec
    reset_switch: ResetSwitchSpec
    comparator: ComparatorSpec
    source: str = ""


SECTIONS: dict[str, type] = {"mim_array": MimArraySpec, "mirror": MirrorSpec, "diff_pair": DiffPairSpec,
                             "reset_switch": ResetSwitchSpec, "comparator": ComparatorSpec}


def on_grid(um: float) -> bool:
    return abs(um * 1000 / tech.GRID - round(um * 1000 / tech.GRID)) <= 1e-6


def _number(text: str, value: float) -> str:
    return f"{value:g}" if isinstance(value, float) else str(value)


def _section(where: str, name: str, kind: type, table: Any) -> Any:
    if not isinstance(table, dict):
        raise DescriptionError(f"{where}: {name} must be a table of sizes")
    fields = {item.name: item for item in dataclasses.fields(kind)}
    for key in table:
        if key not in fields:
            raise DescriptionError(f"{where}: {name}.{key} is not a key of {name} (keys: {', '.join(fields)})")
    values: dict[str, Any] = {}
    for key, item in fields.items():
        if key not in table:
            raise DescriptionError(f"{where}: {name}.{key} is missing ({item.metadata['about']})")
        value, meta = table[key], item.metadata
        unit = f" {meta['unit']}" if meta["unit"] else ""
        low, high = meta["low"], meta["high"]
        if item.type in ("float", float):
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise DescriptionError(f"{where}: {name}.{key} must be a number in {meta['unit']}, not {value!r}")
            value = float(value)
        elif isinstance(value, bool) or not isinstance(value, int):
            raise DescriptionError(f"{where}: {name}.{key} must be a whole number, not {value!r}")
        if meta["unit"] == "um" and not on_grid(value):
            raise DescriptionError(f"{where}: {name}.{key} = {value:g} um is off the {tech.GRID / 1000:g} um grid")
        if not low <= value <= high:
            raise DescriptionError(f"{where}: {name}.{key} = {_number(key, value)}{unit} is outside the range "
                                   f"{low:g} to {high:g}{unit}")
        if meta.get("step", 1) > 1 and value % meta["step"]:
            raise DescriptionError(f"{where}: {name}.{key} = {value} must be a multiple of {meta['step']}, {meta['why']}")
        values[key] = value
    return kind(**values)


def parse(text: str, where: str) -> Description:
    """Read a description from TOML text; where names the file in errors."""
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DescriptionError(f"{where}: {error}") from None
    known = {"kit", *SECTIONS}
    for key in table:
        if key not in known:
            raise DescriptionError(f"{where}: {key} is not a key of the description (keys: {', '.join(sorted(known))})")
    kit = table.get("kit")
    if kit is None:
        raise DescriptionError(f"{where}: kit is missing (the only kit is {tech.KIT})")
    if kit != tech.KIT:
        raise DescriptionError(f"{where}: kit = {kit!r} is not supported (the only kit is {tech.KIT})")
    sections = {}
    for name, kind in SECTIONS.items():
        if name not in table:
            raise DescriptionError(f"{where}: the table [{name}] is missing")
        sections[name] = _section(where, name, kind, table[name])
    description = Description(kit, sections["mim_array"], sections["mirror"], sections["diff_pair"],
                              sections["reset_switch"], sections["comparator"], where)
    check_fit(description)
    return description


def check_fit(description: Description) -> None:
    """Refuse sizes that each lie in range but together break a device limit."""
    where, pair = description.source, description.diff_pair
    finger = pair.w / pair.fingers
    if finger < tech.MOS_W_MIN_UM:
        raise DescriptionError(f"{where}: diff_pair.w / diff_pair.fingers = {finger:g} um is under the kit's "
                               f"least width {tech.MOS_W_MIN_UM:g} um")
    if finger > PAIR_FINGER_MAX_UM:
        raise DescriptionError(f"{where}: diff_pair.w / diff_pair.fingers = {finger:g} um is over {PAIR_FINGER_MAX_UM:g} um, "
                               f"so the middle of a finger would lie beyond the latch-up reach of its ring")
    if not on_grid(finger):
        raise DescriptionError(f"{where}: diff_pair.w / diff_pair.fingers = {finger:g} um is off the "
                               f"{tech.GRID / 1000:g} um grid, so the fingers cannot be drawn at that width")
    dummy = description.reset_switch.w / 2
    if not on_grid(dummy):
        raise DescriptionError(f"{where}: reset_switch.w = {description.reset_switch.w:g} um gives a dummy of {dummy:g} um, "
                               f"off the {tech.GRID / 1000:g} um grid (use a multiple of {2 * tech.GRID / 1000:g} um)")


def load(path: Path) -> Description:
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DescriptionError(f"{path}: no such file") from None
    except OSError as error:
        raise DescriptionError(f"{path}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise DescriptionError(f"{path}: byte {error.start} is not UTF-8 text") from None
    return parse(text, str(path))
