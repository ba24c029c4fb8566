"""Capacitance of mim_array"""

from __future__ import annotations

import re
from pathlib import Path

import pytest

from cacwin import netlist, tech
from cacwin.description import load
from cacwin.primitives.mim_array import MimArray
from conftest import DESCRIPTION, MeasurementError, figures, models, run_build, run_ngspice

TOLERANCE = 0.03
FREQUENCY_HZ = 1e6

DECK = """\
* mim_array capacitance at tt
.lib {models} tt
.include {spice}

Vtop top 0 dc 0 ac 1
Xarray top 0 mim_array

.control
set num_threads=1
ac lin 1 {frequency:g} {frequency:g}
let capacitance = -imag(i(vtop)) / (2 * pi * real(frequency))
echo "capacitance_f = $&capacitance"
quit
.endc
.end
"""


def capacitance_ff(output: str) -> float:
    """The capacitance that the deck printed, from ngspice's whole output."""
    farad = figures(output, ("capacitance_f",))["capacitance_f"]
    if farad <= 0:
        raise MeasurementError(f"no usable capacitance: {farad!r}")
    return farad * 1e15


def measure_ff(spice: Path, run: Path) -> float:
    deck = DECK.format(models=models(), spice=spice, frequency=FREQUENCY_HZ)
    return capacitance_ff(run_ngspice(deck, run, "mim_array.cir"))


def test_capacitance_matches_hand_value(tmp_path: Path) -> None:
    out = tmp_path / "out"
    result = run_build(DESCRIPTION, out)
    assert result.returncode == 0, result.stderr

    spec = load(DESCRIPTION).mim_array
    hand = MimArray(spec.unit_w, spec.unit_l, spec.columns, spec.rows).capacitance_ff()
    measured = measure_ff(out / "spice" / "mim_array.spice", tmp_path / "ngspice")
    assert abs(measured - hand) <= TOLERANCE * hand, f"measured {measured:.2f} fF, hand value {hand:.2f} fF"


def test_parse_figure() -> None:
    assert capacitance_ff("No. of Data Rows : 1\ncapacitance_f = 1.3122E-13\nngspice-45 done\n") == \
        pytest.approx(131.22)


@pytest.mark.parametrize("output", [
    "capacitance_f = 1.31x2E-13\n",
    "capacitance_f = \n",
    "capacitance_f = 0\n",
    "capacitance_f = nan\n",
    "capacitance_f = 1.3E-13\ncapacitance_f = 1.3E-13\n",
], ids=["garbled", "empty", "zero", "nan", "twice"])
def test_parse_refuses_bad_figure(output: str) -> None:
    with pytest.raises(MeasurementError):
        capacitance_ff(output)


def test_parse_refuses_missing_figure() -> None:
    with pytest.raises(MeasurementError):
        capacitance_ff("No. of Data Rows : 1\nngspice-45 done\n")


def test_parse_refuses_error_line() -> None:
    with pytest.raises(MeasurementError):
        capacitance_ff("Error: indexing a scalar (frequency)\ncapacitance_f = 1.3122E-13\n")


def test_netlist_unit_matches_drawn_unit() -> None:
    array = MimArray(3.902, 3.9, 2, 2)
    text = netlist.spice_text([array.subcircuit()], "mim_array")
    widths = {float(width) for width in re.findall(r" w=(\S+)", text)}
    drawn = {tech.um(plate.bbox().width()) for plate in array.draw().region(tech.CAPM).each()}
    assert widths == drawn
