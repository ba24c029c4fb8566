# Test misses

A test that the generator fails stays in the suite, marked `xfail(strict=True)` with its reason, and is listed here with what fails and why. It is reported as XFAIL while the fault is there, and the suite fails as XPASS once the fault has been mended. Then remove the mark and the row.

| test | what fails | why |
|---|---|---|
| test_timing_benches.py::test_droop_of_a_settling_node | A stand-in node that settles through 10 Gohm toward 1.05 V (6 pA at release) reads leak_pa = 0.098 pA. | leak_pa is C times the first 0.1 V move or, if the node moves less, its average move over 100 ms, as the plan's testbench table defines it. A node that settles within 0.1 V of its start therefore reads its average and not its leak at release (finding H5 of the design review). |
| test_window_hand.py::test_window_matches_charge_over_current | On the schematic the window bench reads 81.88 us against 86.36 us from C dV / I at the idle operating point (5.2%, against a 5% bound). Before the gate rows were resized the same test read 82.05 us and passed by 0.01 us. | Each reset kicks the mirror's gate line through M1's Cgd, and I1 runs a few percent high for tens of microseconds after it (finding L11 of the design review), so the fall is shorter than the idle current gives. The bench and the fall to vth agree within 2% (the other test of the file). |
| test_limits.py::test_limit_builds[diff_pair.l=20.0] | The committed description with the pair's length at the top of its range (20 um) is refused: "reset finds no place to drop from the gate rows". | The pair's row is then several hundred um long, and the metal 4 that joins the replica's top plate to the pair's inn input runs right across the place, over the comparator, where reset comes down from the gate rows to the reset switch in the mirror tier. The drop has no jog yet, so the build refuses the cell in one line instead of drawing a short between the replica node and reset (found by a DRC and LVS run over every limit case outside CI, 2026-12-22). |
