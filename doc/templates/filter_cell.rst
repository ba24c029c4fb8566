$generated

Filter cell datasheet
=====================

The filter cell is the discharge-compare-reset cell of a spatiotemporal correlation filter for event cameras, after
"Design of a Spatiotemporal Correlation Filter for Event-based Sensors" (section III). A timing capacitor of about
165 fF is reset to vrs on acknowledge, discharged by I1 = iref / N through a mirror with a programmable ratio and a
shifted source, and compared with vth on the next event. An event passes when it arrives within
dT = C (vrs - vth) / I1 of the previous one. The cell is $size, every transistor is a 5 V nfet_g5v0d10v5 or
pfet_g5v0d10v5, and every figure of this datasheet comes from the extracted layout. doc/design.rst explains the
design of each block.

The sign-off run behind the figures is $signoff_run, and it ended SIGNOFF $verdict.

Ports
-----

The places are those of the LEF view, in um from the cell's lower left corner.

$ports

Operation
---------

sel is xsel AND ysel. While sel is low the cell is idle: the comparator draws no current, its replica node samples vth and the capacitor discharges through M1. An event is then handled in the four phases of the handshake.

.. list-table::
   :header-rows: 1

   * - Phase
     - Inputs
     - What the cell does
   * - select
     - xsel and ysel rise
     - The replica node opens and holds vth, the comparator powers up and compares vcap with it, and the latch, which is transparent while passen is low, passes the comparator's output to pass.
   * - latch
     - passen rises
     - The latch holds the verdict, which stays on pass while sel is high. passen must rise only after the
       comparator has decided, at least the 20 ns of the specification's comparator_delay after select (the
       testbenches raise it 30 ns after select). Read pass only while passen is high, because a rejected event can
       show pass for a few ns after select.
   * - reset
     - ack rises
     - The reset switch connects the capacitor to vrs.
   * - release
     - xsel or ysel falls, then ack and passen fall
     - The comparator powers down and pass floats. The reset switch opens about 6 ns after sel falls, whenever ack falls, and the discharge of the next window starts.

The reset switch closes when ack rises while the cell is selected. A latch of two NAND gates then keeps it closed, whatever ack does, until sel_hold falls. sel_hold rises with sel and falls a few ns after it, through a starved inverter whose pull-down runs through a long NMOS biased from vbn. While the switch is still closed the comparator powers down, its holds pull the first stage back to vbn and its tail is clamped, and the switch absorbs the charge that this couples into the node. The node therefore holds vrs within a few mV, however soon after xsel ack falls (findings C2 and D1 of the design review, and doc/design.rst, Logic cells, for the measured hold and error). The hold is shortest at the top of the bias range and longer at its bottom, where the vbn line is lower. The latch is transparent whenever passen is low, also while the cell is idle, when the comparator's output is held low. pass is driven only while sel is high, so this has no effect outside the handshake.

After power-up the node can start above vth, so events pass whatever their spacing until the node has discharged
below vth, which can take up to about a window after iref is on, and longer where the node starts above vrs.

Operating point
---------------

The testbenches run the cell at the levels below. The ranges are those inside which the cell is designed to work.
doc/crossings.rst runs the cell at the crossings of these ranges and lists the cases that miss, which are all at
the ends of the iref range.

.. list-table::
   :header-rows: 1

   * - Quantity
     - In the testbenches
     - Range
   * - vdd
     - 2.7 V at the binding corners, 3.3 V at tt_3v3
     - 2.7 V to 3.6 V
   * - vth
     - 0.50 V
     - ssn + 0.2 V to 0.9 V
   * - vrs
     - 1.11 V (vrs - vth = 0.61 V)
     - vth + 0.2 V to 1.15 V at 2.7 V
   * - ssn
     - 0.30 V
     - 0 V to vth - 0.2 V
   * - iref
     - 8 nA for I1 = 1 nA and 800 pA for I1 = 100 pA, both at N = 8
     - 10 pA (100 fA below 40 C) to 0.3 uA
   * - div1, div0
     - 11 (N = 8)
     - N = 1, 2, 4 and 8 for 00, 01, 10 and 11
   * - comparator bias
     - 10 uA into a diode-connected pfet_g5v0d10v5 (4 um x 2 um) for vbp, 5 uA into a diode-connected
       nfet_g5v0d10v5 (2 um x 4 um) for vbn, each line loaded with 5 pF
     - 10 uA to 20 uA into vbp's diode, with half as much into vbn's (5 uA to 10 uA). Below this range the
       comparator decides more slowly than the 20 ns of the specification's comparator_delay, and with 2 uA into
       vbp and 1 uA into vbn a rejected event still reads as pass when passen rises 30 ns after select (finding D4
       of the design review). No testbench runs below the range.
   * - load on pass
     - 100 fF and 10 Mohm to vss
     -
   * - temperature
     - -40 C, 27 C and 85 C
     - -40 C to 85 C

The bias diodes and the pass load belong to the array's periphery, so they are not part of the cell.

Performance
-----------

A row of the specification or of the project's own limits must hold at every corner on the extracted cell, and a
sampled row over 40 fixed mismatch seeds. Worst is the value nearest the limit, at the corner and sample count in
Where. Margin is the distance from the worst value to the nearer limit, negative for a row that misses. A stretch
row is printed and gates nothing.

$spec_table

droop reads above its limit at 85 C because Magic writes a net's whole diffusion on one side of the first
transistor whose drain and source are both that net, so the capacitor node carries about twice its drawn junction
(doc/design.rst, Window, pattern and droop). The row stays open in signoff/pending with a reason that starts with
"tool:", and the own row droop_untied runs the same testbench with every junction counted once.

Longest window
~~~~~~~~~~~~~~

The node's leakage shortens every window. It stays within 10% of I1 when I1 is at least ten times the leak, which
sets the longest window at each corner (C from the droop testbench, vrs - vth = 0.61 V).

$leak_windows

Characterisation
----------------

The window against I1 at the four div codes, the mirror's division error against I1, the comparator's delay
against its overdrive and one event pattern, each on the extracted cell at tt. The line in the window plot is
C (vrs - vth) / I1 with C = 165 fF and vrs - vth = 0.61 V. Every point of the window sweep with I1 between
30 pA and 8 nA lies within 10% of the line, at every code. Below that range the mirror gives up to 10% less than
iref / N, and above it the 141 ns of the handshake becomes part of the window, because dT is counted between
select edges. doc/sweeps/summary.rst gives every point that departs from the line and how much of it the mirror
and the handshake account for.

$sweeps

doc/mismatch.rst runs the sampled rows with 300 seeds, and doc/crossings.rst runs the cell at the crossings of
its operating ranges.

Layout
------

The blocks are placed from their drawn sizes and the rule gaps, in three tiers (doc/design.rst, Layout of the
filter cell). Every place below is read from the layout of the sign-off run.

$floorplan

$picture

Cost of the testbenches
-----------------------

The time of each simulation run of the sign-off run, from the first to the last file written in its folder, so
the time that signoff takes to set up a run is left out. signoff spreads the runs over the machine's cores, one
core each. A single run of each testbench at tt, timed with /usr/bin/time, is in doc/design.rst (Cost of the
testbenches). In the sign-off run of 2026-12-23 at commit d170919 the means here read 1.5 s to 2.4 s less than
those single runs, which is about the set-up left out.

$cost
