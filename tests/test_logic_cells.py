"""Function of the logic cells in ngspice, each inside the signed-off gate row"""

from __future__ import annotations

from pathlib import Path

import pytest

from conftest import DESCRIPTION, figures, models, run_build, run_ngspice

# Inputs change every 100 ns and each output is read 90 ns into its step
STEP_NS = 100
HIGH = 2.7

# Inputs per step as (name, levels), with the expected output levels per step
STEPS = {
    "a": (0, 1, 0, 1, 0, 0, 0, 0),
    "b": (0, 0, 1, 1, 0, 0, 0, 0),
    "d": (0, 1, 1, 0, 0, 1, 0, 1),
    "en": (0, 0, 0, 0, 1, 1, 0, 0),
}
EXPECTED = {
    "inverter": tuple(1 - level for level in STEPS["a"]),
    "delay_inverter": tuple(1 - level for level in STEPS["a"]),
    "nand2": tuple(1 - (a & b) for a, b in zip(STEPS["a"], STEPS["b"])),
    "starved_inverter": tuple(1 - level for level in STEPS["a"]),
}

# Bias of the starved inverter, near vbn at the testbenches' operating point
BIAS_V = 1.26

DECK = """\
* logic cells
.param vdd={high}
vvdd vdd 0 {high}
{sources}
{row}
cdriver driver_out 0 100f
rdriver driver_out 0 10meg
xstarved_load starved_out vdd starved_load vdd 0 nand2
vbias bias 0 {bias}

.control
set num_threads=1
tran 0.1n {stop}n
{measures}
meas tran a_rises when v(a)={half} rise=1
meas tran a_falls when v(a)={half} fall=1
meas tran out_falls when v(starved_out)={half} fall=1
meas tran out_rises when v(starved_out)={half} rise=1
let starved_fall_ns = 1e9 * (out_falls - a_rises)
let starved_rise_ns = 1e9 * (out_rises - a_falls)
print starved_fall_ns
print starved_rise_ns
.endc
.end
"""


def pwl(levels: tuple[int, ...]) -> str:
    points = ["0", str(levels[0] * HIGH)]
    for index in range(1, len(levels)):
        edge = index * STEP_NS
        points += [f"{edge}n", str(levels[index - 1] * HIGH), f"{edge + 0.5}n", str(levels[index] * HIGH)]
    return f"pwl({' '.join(points)})"


# The signed-off gate row's ports, each gate's by its instance, and the deck's nets on them
ROW_NETS = {"vdd": "vdd", "vss": "0", "inv_in": "a", "inv_out": "inv_out", "delay_in": "a", "delay_out": "delay_out",
            "nand_a": "a", "nand_b": "b", "nand_out": "nand_out", "latch_d": "d", "latch_qb": "latch_out",
            "latch_en": "en", "latch_enb": "enb", "driver_in": "d", "driver_out": "driver_out", "driver_en": "en",
            "driver_enb": "enb", "starved_in": "a", "starved_out": "starved_out", "starved_bias": "bias"}


def row_line(netlist: str) -> str:
    """An instance of the gate row with every port on its net of the deck, in the order of its .subckt line."""
    header = next(line.split() for line in netlist.splitlines() if line.lower().startswith(".subckt gate_row "))
    missing = [port for port in header[2:] if port not in ROW_NETS]
    assert not missing, f"the gate row has ports that the deck does not drive: {missing}"
    return "xrow " + " ".join(ROW_NETS[port] for port in header[2:]) + " gate_row"


def deck(row: str) -> str:
    sources = [f"v{name} {name} 0 {pwl(levels)}" for name, levels in STEPS.items()]
    sources.append(f"venb enb 0 {pwl(tuple(1 - level for level in STEPS['en']))}")
    nodes = {"inverter": "inv_out", "delay_inverter": "delay_out", "nand2": "nand_out", "tristate": "driver_out",
             "latch": "latch_out", "starved_inverter": "starved_out"}
    measures = [f"meas tran {cell}_{step} find v({node}) at={step * STEP_NS + 90}n"
                for cell, node in nodes.items() for step in range(len(STEPS["a"]))]
    return DECK.format(high=HIGH, half=HIGH / 2, bias=BIAS_V, sources="\n".join(sources), row=row,
                       stop=len(STEPS["a"]) * STEP_NS, measures="\n".join(measures))


GATES = ("inverter", "delay_inverter", "nand2", "tristate", "latch", "starved_inverter")


@pytest.fixture(scope="module")
def levels(tmp_path_factory: pytest.TempPathFactory) -> dict[str, float]:
    folder = tmp_path_factory.mktemp("logic")
    result = run_build(DESCRIPTION, folder / "out")
    assert result.returncode == 0, result.stderr
    netlist = folder / "out" / "spice" / "gate_row.spice"
    row = row_line(netlist.read_text())
    print("gates run inside the signed-off row:", row)
    text = "\n".join([f".lib {models()} tt", ".temp 27", f".include {netlist}", deck(row)])
    names = tuple(f"{cell}_{step}" for cell in GATES for step in range(len(STEPS["a"])))
    names += ("starved_fall_ns", "starved_rise_ns")
    return figures(run_ngspice(text, folder / "run"), names)


def logic_level(volts: float) -> int:
    """1 above 90% of the supply, 0 below 10%; anything between is no logic level."""
    if volts > 0.9 * HIGH:
        return 1
    if volts < 0.1 * HIGH:
        return 0
    raise AssertionError(f"{volts:.3f} V is no logic level")


@pytest.mark.parametrize("cell", sorted(EXPECTED))
def test_combinational(levels: dict[str, float], cell: str) -> None:
    read = tuple(logic_level(levels[f"{cell}_{step}"]) for step in range(len(STEPS["a"])))
    assert read == EXPECTED[cell]


def test_tristate_drives_while_enabled_and_floats_otherwise(levels: dict[str, float]) -> None:
    # Steps 4 and 5 are enabled with d = 0 and 1. In step 6 d falls to 0 with en low, so a driver that still
    # drove would pull the output high, while a floating output keeps the 0 of step 5 on its 100 fF
    assert logic_level(levels["tristate_4"]) == 1
    assert logic_level(levels["tristate_5"]) == 0
    assert logic_level(levels["tristate_6"]) == 0


def test_latch_follows_while_enabled_and_holds_otherwise(levels: dict[str, float]) -> None:
    # qb is the inverse of d while en is high (steps 4 and 5). In step 6 d falls with en low, so a transparent
    # latch would give 1 while a holding one keeps the 0 of step 5
    assert logic_level(levels["latch_4"]) == 1
    assert logic_level(levels["latch_5"]) == 0
    assert logic_level(levels["latch_6"]) == 0


def test_starved_inverter_falls_slowly_and_rises_at_once(levels: dict[str, float]) -> None:
    # Loaded by a NAND input, as in the filter cell, the bias device lets the output fall over several ns, while
    # the pull-up is an ordinary inverter's
    print(f"fall {levels['starved_fall_ns']:.3g} ns, rise {levels['starved_rise_ns']:.3g} ns")
    assert 3 < levels["starved_fall_ns"] < 50
    assert levels["starved_rise_ns"] < 1
