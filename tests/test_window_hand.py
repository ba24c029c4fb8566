"""Window of the filter cell's schematic against its node capacitance and discharge current, and against the
time that its node takes to fall to vth"""

from __future__ import annotations

from pathlib import Path

import pytest

from conftest import CELLS, DESCRIPTION, ROOT, bench_deck, figures, models, run_build, run_ngspice

LEVELS = 13
VRS, VTH = 1.11, 0.5

# One event from the idle cell, and the node's fall to vth after it; the second event is moved past the end
CROSSING = """\
.control
set num_threads=1
alter @vsel2[pulse] = [ 0 1 1 1n 1n 129n 1 ]
alter @vpassen2[pulse] = [ 0 1 1 1n 1n 100n 1 ]
tran 0.1n 130u 0 1u
meas tran crossing when v(xdut.vcap)=0.5 fall=1 from=2u
let crossing_us = 1e6 * (crossing - 1u)
echo "crossing_us = $&crossing_us"
.endc
.end
"""

# The idle cell with its node driven, at the window bench's operating point; each level reads the node's current
# (I1) at DC and its capacitance at 1 kHz
DECK = """\
* node capacitance and discharge of the idle filter cell
xdut vdd vss vrs vth ssn iref div0 div1 vbp vbn xsel ysel ack passen pass vcap filter_cell
vnode vcap 0 dc 1.11 ac 1
vvdd vdd 0 2.7
vvss vss 0 0
vssn ssn 0 0.3
vvrs vrs 0 1.11
vvth vth 0 0.5
iiref 0 iref 8n
vdiv0 div0 0 2.7
vdiv1 div1 0 2.7
ibp vbp 0 10u
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
ibn vdd vbn 5u
xbn vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
vxsel xsel 0 0
vysel ysel 0 0
vack ack 0 0
vpassen passen 0 0
rpass pass vss 10meg
.option gmin=1e-15 abstol=1e-16

.control
set num_threads=1
let level = 0
let node_current = 0
let node_capacitance = 0
let levels = {levels}
let step = ({vrs} - {vth}) / (levels - 1)
let index = 0
while index < levels
  let level = {vth} + index * step
  alter vnode dc = $&level
  op
  let node_current = -i(vnode)
  ac lin 1 1k 1k
  let node_capacitance = -imag(i(vnode)) / (2 * pi * 1e3)
  echo "current_$&index = $&node_current"
  echo "capacitance_$&index = $&node_capacitance"
  destroy all
  let index = index + 1
end
.endc
.end
"""


@pytest.fixture(scope="module")
def views(tmp_path_factory: pytest.TempPathFactory) -> Path:
    folder = tmp_path_factory.mktemp("views")
    result = run_build(DESCRIPTION, folder / "out")
    assert result.returncode == 0, result.stderr
    return folder / "out" / "spice"


@pytest.fixture(scope="module")
def window(views: Path, tmp_path_factory: pytest.TempPathFactory) -> float:
    cells = [views / f"{cell}.spice" for cell in CELLS]
    deck = bench_deck(ROOT / "benches" / "window.sp", cells, models())
    found = figures(run_ngspice(deck, tmp_path_factory.mktemp("window") / "run"), ("dt_us",))
    print("window bench", found)
    return found["dt_us"]


def test_window_matches_the_fall_to_vth(views: Path, window: float, tmp_path: Path) -> None:
    cells = [views / f"{cell}.spice" for cell in CELLS]
    deck = bench_deck(ROOT / "benches" / "window.sp", cells, models())
    deck = deck[:deck.index(".control")] + CROSSING
    found = figures(run_ngspice(deck, tmp_path / "crossing"), ("crossing_us",))
    print(f"window bench {window:.2f} us, fall to vth {found['crossing_us']:.2f} us")

    # The comparator's offset of a few mV moves the trip point by under 1 us
    assert window == pytest.approx(found["crossing_us"], rel=0.02)


@pytest.mark.xfail(strict=True, reason="the window reads 5.2% under charge over the idle current, because each "
                                       "reset kicks the mirror's gate line and I1 runs high for tens of us after it "
                                       "(finding L11 of the design review)")
def test_window_matches_charge_over_current(views: Path, window: float, tmp_path: Path) -> None:
    bench = {"dt_us": window}

    # Read the node's capacitance and current with the node brought out as a port
    exposed = tmp_path / "filter_cell_exposed.spice"
    text = (views / "filter_cell.spice").read_text()
    ports = ".subckt filter_cell vdd vss vrs vth ssn iref div0 div1 vbp vbn xsel ysel ack passen pass"
    assert ports in text
    exposed.write_text(text.replace(ports, ports + " vcap"))
    includes = [f".include {views / f'{cell}.spice'}" for cell in CELLS if cell != "filter_cell"]
    deck = DECK.replace("{levels}", str(LEVELS)).replace("{vrs}", str(VRS)).replace("{vth}", str(VTH))
    text = "\n".join([f".lib {models()} tt", ".temp 27", *includes, f".include {exposed}", deck])
    names = tuple(f"{kind}_{index}" for index in range(LEVELS) for kind in ("current", "capacitance"))
    found = figures(run_ngspice(text, tmp_path / "node"), names)

    # Integrate C dV / I from vth to vrs by the trapezoid rule
    step = (VRS - VTH) / (LEVELS - 1)
    ratios = [found[f"capacitance_{index}"] / found[f"current_{index}"] for index in range(LEVELS)]
    hand_us = 1e6 * step * (sum(ratios) - (ratios[0] + ratios[-1]) / 2)
    print(f"window bench {bench['dt_us']:.2f} us, charge over current {hand_us:.2f} us")
    print("node capacitance", [round(1e15 * found[f"capacitance_{index}"], 1) for index in range(LEVELS)], "fF")
    print("discharge current", [round(1e12 * found[f"current_{index}"], 1) for index in range(LEVELS)], "pA")
    assert bench["dt_us"] == pytest.approx(hand_us, rel=0.05)
