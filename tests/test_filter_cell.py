"""Release of the filter cell's schematic in ngspice"""

from __future__ import annotations

from pathlib import Path

import pytest

from conftest import CELLS, DESCRIPTION, figures, models, run_build, run_ngspice

# Each case selects the cell, raises ack to reset the node to vrs and releases it, with ack falling a gap after
# xsel. The node must then hold vrs within the tolerance, and the switch must stay closed past the gap.
CASES = {"nominal": (0.5, 1.11, 10e-9), "together": (0.5, 1.11, 0.0), "high_threshold": (0.9, 1.15, 0.0)}
TOLERANCE_MV = 3.0
LEAST_HOLD_NS = 5.0

DECK = """\
* filter cell release
.param vthv=0.5 vrsv=1.11 gap=10n
xdut vdd vss vrs vth ssn iref div0 div1 vbp vbn xsel ysel ack passen pass filter_cell
vvdd vdd 0 2.7
vvss vss 0 0
vssn ssn 0 0.3
iiref 0 iref 0
vdiv0 div0 0 2.7
vdiv1 div1 0 2.7
ibp vbp 0 10u
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
cbp vbp vdd 5p
ibn vdd vbn 5u
xbn vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
cbn vbn vss 5p
vvrs vrs 0 {vrsv}
vvth vth 0 {vthv}
vxsel xsel 0 pwl(0 0 1u 0 1.0002u 2.7 1.16u 2.7 1.1602u 0)
vysel ysel 0 2.7
vack ack 0 pwl(0 0 1.06u 0 1.0602u 2.7 {1.16u + gap} 2.7 {1.1602u + gap} 0)
vpassen passen 0 pwl(0 0 1.03u 0 1.0302u 2.7 1.17u 2.7 1.1702u 0)
cpass pass vss 100f
rpass pass vss 10meg
.option gmin=1e-15

.control
set num_threads=1
{trials}
.endc
.end
"""

TRIAL = """\
alterparam vthv = {vth}
alterparam vrsv = {vrs}
alterparam gap = {gap}
reset
tran 20p 2.3u 0 0.2n
meas tran sel_falls when v(xdut.sel)=1.35 fall=1
meas tran reset_opens when v(xdut.reset)=1.35 fall=1
meas tran stored find v(xdut.vcap) at=2.2u
let {name}_error_mv = 1000 * (stored - {vrs})
let {name}_hold_ns = 1e9 * (reset_opens - sel_falls)
print {name}_error_mv
print {name}_hold_ns
destroy all
"""


@pytest.fixture(scope="module")
def release(tmp_path_factory: pytest.TempPathFactory) -> dict[str, float]:
    folder = tmp_path_factory.mktemp("release")
    result = run_build(DESCRIPTION, folder / "out")
    assert result.returncode == 0, result.stderr
    includes = [f".include {folder / 'out' / 'spice' / f'{cell}.spice'}" for cell in CELLS]
    trials = "".join(TRIAL.format(name=name, vth=vth, vrs=vrs, gap=gap) for name, (vth, vrs, gap) in CASES.items())
    text = "\n".join([f".lib {models()} tt", ".temp 27", *includes, DECK.replace("{trials}", trials)])
    names = tuple(f"{name}_{figure}" for name in CASES for figure in ("error_mv", "hold_ns"))
    found = figures(run_ngspice(text, folder / "run"), names)
    print(found)
    return found


@pytest.mark.parametrize("case", sorted(CASES))
def test_node_holds_vrs_after_release(release: dict[str, float], case: str) -> None:
    assert abs(release[f"{case}_error_mv"]) < TOLERANCE_MV


@pytest.mark.parametrize("case", sorted(CASES))
def test_switch_outlasts_the_select(release: dict[str, float], case: str) -> None:
    # The switch must stay closed after sel falls, even where ack falls with xsel, while the comparator settles
    assert release[f"{case}_hold_ns"] > LEAST_HOLD_NS
