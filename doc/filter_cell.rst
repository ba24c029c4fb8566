Filter cell datasheet
=====================

The filter cell holds a timing capacitor that is reset to vrs on acknowledge, discharged by I1 through a mirror with a programmable ratio and a shifted source, and compared with vth on the next event, as in "Design of a Spatiotemporal Correlation Filter for Event-based Sensors" (section III). An event passes when it arrives within dT = C (vrs - vth) / I1 of the previous one. This datasheet covers the cells that are drawn so far. The comparator, the reset switch, the logic and the cell's own layout come later, and so do the specification's rows.

Every transistor is an nfet_g5v0d10v5 or a pfet_g5v0d10v5. Each cell sits in its own tap ring, and that ring is the only tie of its well or substrate.

Cells
-----

The sizes and wiring capacitances come from ``signoff run signoff/filter_cell.toml`` (figures CELL.area_um2 and CELL.wiring_fF, extracted by Magic with "rc" parasitics for mirror and diff_pair and "c" for mim_array).

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Wiring (fF)
     - Ports
   * - mim_array
     - 10.2 x 9.2
     - 93.8
     - 7.3
     - top, bottom
   * - mirror
     - 34.13 x 23.975
     - 818.3
     - 54.5
     - iref, out, ssn, div0, div1, vss
   * - diff_pair
     - 15.45 x 9.22
     - 142.4
     - 37.7
     - inp, inn, outp, outn, tail, vdd

Timing capacitor (mim_array)
----------------------------

Four cap_mim_m3_1 units of 3.9 um x 3.9 um share one metal 3 bottom plate. Each top plate is contacted by a single column of via3 under a metal 4 strip, and the strips are joined by 0.4 um metal 4 bridges. The model gives 2 fF/um2 x (w + 0.15 um) x (l + 0.15 um) per unit, 131.2 fF for the array. The bottom plate carries a 1 um landing strip on its left for its pin, and the top pin is the first strip.

Magic's extraction adds 3.7 fF between the plates (figure of the signoff run above). A first version covered the whole array with metal 4 and gave 7.6 fF there, which is why the top plates are now joined by narrow metal only. Note that the window is set by the charge on the whole node, so this wiring adds to the MIM in the extracted netlists that the rows are judged on.

Discharge mirror (mirror)
-------------------------

Each unit of the mirror is one column of diffusion, 2 um wide and 16 um long, under a poly sheet that all units share. The sheet is the gate line iref and is contacted down both sides. Every source is on ssn, and the p-tap ring is on vss.

.. list-table::
   :header-rows: 1

   * - Columns (left to right)
     - Role
     - Drain
   * - 1 and 14
     - dummies (drain and source on ssn)
     - ssn
   * - 2, 4, 11 and 13
     - reference quad
     - d4
   * - 3 and 12
     - reference pair
     - d2
   * - 5
     - first single unit, the diode itself
     - iref
   * - 10
     - second single unit
     - d1
   * - 6 to 9
     - M1, two chains of two series units, middle nodes joined
     - out (6 and 9)

Every group's centroid, and that of M1, falls on the middle of the array. The drain switches (2 um x 0.5 um) sit in one row above the routing tracks, over the middle of M1 where only the short risers of out reach. Their gates decode div without logic.

.. list-table::
   :header-rows: 1

   * - div1, div0
     - Groups on
     - N
   * - 0, 0
     - diode
     - 1
   * - 0, 1
     - diode, d1 (through the div0 switch)
     - 2
   * - 1, 0
     - diode, d1 (through the div1 switch), d2
     - 4
   * - 1, 1
     - all, d4 through div0 and div1 in series
     - 8

The bench benches/mirror.sp holds I1 near 1 nA at each setting (iref = N x 1 nA, out at 0.8 V, ssn at 0.3 V) and prints the error of I1 against iref / N. It also prints the drop across the quad's two series switches at iref = 0.3 uA and N = 8, the longest path at the top of the iref range. The project's own rows mirror_division_n1 to mirror_division_n8 hold each division error within plus or minus 10% at every corner, because the specification's benches only ever run at N = 8. The table gives ``signoff sim signoff/filter_cell.toml mirror`` on the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Corner
     - Error at N = 1 (%)
     - Error at N = 8 (%)
     - Switch drop (mV)
   * - tt
     - 5.94
     - 5.94
     - 1.43
   * - ss_hot
     - 6.59
     - 6.64
     - 1.72
   * - ff_cold
     - 2.26
     - 2.26
     - 1.18
   * - ss_cold
     - 2.16
     - 2.17
     - 3.64
   * - ff_hot
     - 6.53
     - 6.63
     - 1.11
   * - sf
     - 6.03
     - 6.03
     - 0.98
   * - fs
     - 5.84
     - 5.84
     - 2.79
   * - tt_3v3
     - 5.94
     - 5.94
     - 0.62

The switch drop stays under the 10 mV that the plan allows at every corner. The division error does not depend on N, so it does not come from the switches. It comes from M1 being built as series chains, which in the kit's models do not carry the current of one unit of twice the length. The test suite repeats the tt point with M1 built again from kit devices alone (tests/cases/mirror/stack.sp), and both read 5.9% on the schematic. The error is a systematic 2% to 7% shift of I1, larger when hot, against the 2% that the plan's window budget assumed for the mirror. The MIM is sized on the window at tt, which takes up the typical part, and the window rows at every corner will show what remains.

Input pair (diff_pair)
----------------------

Each side is 20 um x 1 um, drawn as four fingers of 5 um. The fingers run d a a b b b b a a d from left to right (d a dummy with its gate on vdd, a the side with gate inp and drain outp, b the side with gate inn and drain outn). Both centroids fall on the middle of the row, and each side has two fingers of each current direction. The gates of side a are contacted above the row and those of side b below it. The drains run up to metal 2 tracks above the row and the sources down to the tail track below it. The n-tap ring is on vdd and is the only tie of the well, which the fault guard_ring_removed tests.

Sign-off
--------

``signoff run signoff/filter_cell.toml`` passes lock, drc, lvs, pex, lef, rebuilt and faults for the three cells. Every row of the specification is still open, as signoff/pending lists, because the benches and the cell's layout are not written yet.
