"""Finger pattern of the input pair"""

from __future__ import annotations

import pytest

from cacwin.netlist import Device
from cacwin.primitives.diff_pair import DiffPair


@pytest.mark.parametrize("fingers", [2, 4, 6, 8, 10, 12, 14, 16])
def test_every_finger_conducts_and_centroids_meet(fingers: int) -> None:
    pair = DiffPair(4.0 * fingers, 1.0, fingers)
    devices = [element for element in pair.subcircuit().elements() if isinstance(element, Device)]
    pattern = pair.pattern()
    print(pattern)

    # Check that each side has all its fingers between tail and its own drain
    for side, gate, drain in (("a", "inp", "outp"), ("b", "inn", "outn")):
        own = [device for device in devices if device.nets[1] == gate]
        assert len(own) == fingers, side
        assert all(sorted((device.nets[0], device.nets[2])) == sorted(("tail", drain)) for device in own), side

    # Check that both sides' fingers centre on the middle of the row
    positions = {side: [index for index, finger in enumerate(pattern) if finger == side] for side in "ab"}
    assert sum(positions["a"]) / fingers == pytest.approx(sum(positions["b"]) / fingers)
