# Test misses

A test that the generator fails stays in the suite, marked `xfail(strict=True)` with its reason, and is listed here with what fails and why. It is reported as XFAIL while the fault is there, and the suite fails as XPASS once the fault has been mended. Then remove the mark and the row.

| test | what fails | why |
|---|---|---|
| test_window_hand.py::test_window_matches_charge_over_current | The window bench reads 100.34 us at tt on the schematic, 8% under the 109.5 us of the node's charge from vth to vrs over the settled discharge current (C from 188 fF to 206 fF at 1 kHz, I1 from 1.045 nA to 1.063 nA). | From the idle cell the node sits at its floor and the middle node of M1's series chains falls to ssn. After the reset that node recharges over about 50 us (0.304 V to 0.325 V), and until it has, the upper units carry more than I1, so the node falls faster than I1 / C. The same bench reads the fall of the node to vth within 1.2%, so the bisection is right. An event 60 us after the previous one, with the series node settled, takes 109.3 us to fall to vth, so the window depends on the time since the previous event (finding W1 of the design review). |
| test_timing_benches.py::test_droop_of_a_settling_node | A stand-in node that settles through 10 Gohm toward 1.05 V (6 pA at release) reads leak_pa = 0.098 pA. | leak_pa is C times the first 0.1 V move or, if the node moves less, its average move over 100 ms, as the plan's testbench table defines it. A node that settles within 0.1 V of its start therefore reads its average and not its leak at release (finding H5 of the design review). |
