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

$misses
