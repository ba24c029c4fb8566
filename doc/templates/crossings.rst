$generated

Corner crossings of the filter cell
===================================

The specification's corners pair each process corner with one temperature, one supply and one capacitor corner,
and its testbenches hold vth, vrs, ssn and iref at one point each. This study runs the cell at the crossings that
the operating ranges allow beyond those corners, on the extracted filter cell. Each crossing runs the pattern
testbench, which is the shortest testbench that takes the cell through whole events (three handshakes, the first
from the floor), and where the crossing bears on them the window testbench (window_mean) or the reset testbench
(reset_settling). The pattern testbench spaces its events in its own dT = 165 fF (vrs - vth) N / iref, so e2
follows e1 by 0.5 dT and e3 follows e2 by 1.5 dT at every level. Every run below comes from $run.

Each table gives the run folder (the corner and the levels that differ from the testbench), the figures that the
testbench prints, and the verdict of the row that judges it at the specification's corners. eN_above_vth_mv is
event N's vcap less vth 1 ns before its select edge.

$crossings

Cases that miss
---------------

The cell works at every crossing of the supply, the capacitor corners, ssn, vth and vrs. Every pattern run there
rejects e1 and e3 and passes e2, every reset settles within the 50 ns of reset_settling, and the window stays
inside the 80 us to 120 us of window_mean at 3.6 V and at the capacitor crossings, with its lowest reading at
ff_hot and 3.6 V. The runs that miss are all at the ends of the iref range:

$misses

**iref = 0.3 uA at N = 1 and N = 2.** I1 is then 300 nA or 150 nA, and the testbench's dT is 335 ns or 671 ns.
The testbench spaces its events from one select edge to the next, while the discharge starts only when the reset
ends, 141 ns after select. The mirror also gives less than iref / N as its units leave weak inversion (4.2% less
at 37.5 nA, the highest I1 of the division sweep in doc/sweeps/summary.rst). The window sweep reads 512 ns at
300 nA and N = 1, so e3, which comes 503 ns after e2, still passes at six corners at N = 1 and at ss_hot and
ss_cold at N = 2. At N = 4 (I1 = 75 nA) every corner is correct. The cell keeps its function there, but its
window is no longer C (vrs - vth) / I1. The specification can take this as a corner by limiting I1 to 75 nA, or
by counting the pattern's spacing from the end of the reset.

**iref = 10 pA at N = 8 and 85 C.** I1 is then 1.25 pA, and the node's own leak is 0.80 pA (ss_hot) to 0.84 pA
(ff_hot) with every junction counted once (droop_untied), or 1.8 pA to 1.9 pA on the extraction that signoff
simulates, which counts a tied junction twice. The leak discharges the node together with I1, so the window
shrinks to I1 / (I1 + leak) of its value: about 0.4 on the extraction, where e2 at 0.5 dT is rejected, and about
0.6 with the leak of droop_untied, where e2 would still pass by that estimate. The datasheet's table of the longest window gives
the least I1 for a window within 10% at each corner (8 pA at 85 C). The specification can take this as a corner
by asking for I1 of at least 10 pA at 85 C, which N = 1 gives at iref = 10 pA.

At iref = 100 fA below 40 C every corner and code is correct, since the leak is under 0.01 pA at 27 C and below.
