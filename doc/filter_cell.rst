Filter cell datasheet
=====================

The filter cell holds a timing capacitor that is reset to vrs on acknowledge, discharged by I1 through a mirror with a programmable ratio and a shifted source, and compared with vth on the next event, as in "Design of a Spatiotemporal Correlation Filter for Event-based Sensors" (section III). An event passes when it arrives within dT = C (vrs - vth) / I1 of the previous one. Every circuit of the cell is drawn and signed off as its own cell, and the filter cell itself exists as a schematic on which the rows of the pattern, window, comparator and droop testbenches are met. Its layout comes later.

Every transistor is an nfet_g5v0d10v5 or a pfet_g5v0d10v5. Each cell sits in its own tap rings, and a ring is the only tie of its well or substrate.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 3.3 V nominal (2.7 V to 3.6 V) and ground
   * - vrs
     - analog input
     - reset level of the capacitor, 1.11 V in the testbenches and at most 1.15 V at 2.7 V
   * - vth
     - analog input
     - comparator threshold, 0.50 V in the testbenches
   * - ssn
     - analog input
     - shifted source of the discharge mirror, 0.30 V in the testbenches
   * - iref
     - analog input
     - reference current, sunk into the cell (10 pA to 0.3 uA)
   * - div0, div1
     - digital input
     - mirror division, I1 = iref / N with N = 1, 2, 4, 8 for div1 div0 = 00, 01, 10, 11
   * - vbp
     - analog input
     - gate bias of the comparator's PMOS current sources (see Comparator)
   * - vbn
     - analog input
     - operating level of the comparator's NMOS load gates, which it drives while the cell is idle
   * - xsel, ysel
     - digital input
     - row and column select
   * - ack
     - digital input
     - acknowledge, which resets the selected cell
   * - passen
     - digital input
     - latches the verdict while high
   * - pass
     - tri-state output
     - verdict, high for an event inside the window, driven only while the cell is selected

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
     - The latch holds the verdict, which stays on pass while sel is high.
   * - reset
     - ack rises
     - The reset switch connects the capacitor to vrs.
   * - release
     - xsel or ysel falls, then ack and passen fall
     - The comparator powers down and pass floats. The reset switch opens about 10 ns after sel falls, whenever ack falls, and the discharge of the next window starts.

The reset switch closes when ack rises while the cell is selected. A latch of two NAND gates then keeps it closed, whatever ack does, until sel_hold falls. sel_hold rises with sel and falls about 10 ns after it, through a starved inverter whose pull-down runs through a long NMOS biased from vbn. While the switch is still closed the comparator powers down, its holds pull the first stage back to vbn and its tail is clamped, and the switch absorbs the charge that this couples into the node. The node therefore holds vrs within about 1 mV, however soon after xsel ack falls (findings C2 and D1 of the design review). The hold lasts about 5 ns at the top of the bias range and longer at its bottom, where the vbn line is lower. The latch is transparent whenever passen is low, also while the cell is idle, when the comparator's output is held low. pass is driven only while sel is high, so this has no effect outside the handshake.

Cells
-----

The sizes are the boundaries of the LEF views, and the areas and wiring capacitances come from ``signoff run signoff/filter_cell.toml`` (figures CELL.area_um2 and CELL.wiring_fF, extracted by Magic with "rc" parasitics, and "c" for mim_array).

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Wiring (fF)
   * - mim_array
     - 10.2 x 9.2
     - 93.8
     - 7.3
   * - mirror
     - 34.13 x 23.975
     - 818.3
     - 54.5
   * - diff_pair
     - 36.25 x 8.22
     - 298.0
     - 82.1
   * - reset_switch
     - 4.39 x 3.38
     - 14.8
     - 2.0
   * - inverter
     - 3.45 x 9.18
     - 31.7
     - 5.0
   * - delay_inverter
     - 4.95 x 9.18
     - 45.4
     - 6.4
   * - nand2
     - 4.25 x 9.18
     - 39.0
     - 7.6
   * - latch
     - 5.85 x 9.18
     - 53.7
     - 12.6
   * - tristate
     - 5.85 x 9.18
     - 53.7
     - 9.7
   * - starved_inverter
     - 7.75 x 9.18
     - 71.1
     - 9.3
   * - comparator
     - 39.19 x 26.84
     - 1050.7
     - 208.3

Timing capacitor (mim_array)
----------------------------

Four cap_mim_m3_1 units of 4.06 um x 4.06 um share one metal 3 bottom plate. Each top plate is contacted by a single column of via3 under a metal 4 strip, and the strips are joined by 0.4 um metal 4 bridges. The model gives 2 fF/um2 x (w + 0.15 um) x (l + 0.15 um) per unit, 141.8 fF for the array. The units were sized until the window testbench read 100.6 us within 1% at tt on the cell's schematic (100.34 us with 4.06 um, from 94.19 us with the first 3.9 um units). The bottom plate carries a 1 um landing strip on its left for its pin, and the top pin is the first strip.

Magic's extraction gives 7.5 fF of wiring (mim_array.wiring_fF in the signoff run of this design, with the 4.06 um units). A first version covered the whole array with metal 4 and gave 7.6 fF there, which is why the top plates are now joined by narrow metal only. Note that the window is set by the charge on the whole node, so this wiring adds to the MIM in the extracted netlists that the rows are judged on.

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

Each side is 48 um x 1 um, drawn as twelve fingers of 4 um. The fingers run d, six of side a, twelve of side b, six of side a and d from left to right (d a dummy with its gate on vdd, a the side with gate inp and drain outp, b the side with gate inn and drain outn). Neighbouring fingers of one side share a drain, and both centroids fall on the middle of the row. Other even counts from 2 to 16 are drawn too, with side a's drain at both ends of the row where each outer group holds an odd number of fingers. The gates of side a are contacted above the row and those of side b below it. The drains run up to metal 2 tracks above the row and the sources down to the tail track below it. The n-tap ring is on vdd and is the only tie of the well, which the fault guard_ring_removed tests.

Reset switch (reset_switch)
---------------------------

The switch is 0.84 um x 0.5 um, the least width that leaves its half-width dummy at the kit's 0.42 um, and it is drawn as two fingers of 0.42 um on either side of the dummy. Each of the two diffusions on the node is shared by a switch finger and the dummy, so the node touches as little diffusion as one undivided switch's drain. The dummy's drain and source are both on the node and its gate takes the inverted reset, so it takes up the channel charge that the switch leaves on the node when it opens.

The own row reset_settling runs benches/reset.sp on the extracted reset_switch and mim_array with 40 fF more on the node. It resets the node from 0.3 V to 1.11 V and reads the time until the node stays within 1 mV of vrs. The worst corner takes 14.8 ns (ss_hot), against the 50 ns that the row allows and the 100 ns of ack in the testbenches (``signoff run signoff/filter_cell.toml``, figure spec.reset_settling). A second copy of the switch samples vth onto the comparator's replica node.

Comparator (comparator)
-----------------------

The comparator is a PMOS pair with an NMOS current-mirror load, a common-source second stage and two inverters. Both current sources mirror vbp, and the whole comparator is powered only while sel is high. The first stage's output is on the vcap side, so cmp_out is high when vcap is above the replica node (an event that passes) and low when it is below. An idle comparator holds cmp_out low.

.. list-table::
   :header-rows: 1

   * - Devices
     - Size (um)
     - Function
   * - pair (diff_pair)
     - 48 x 1 per side, 12 fingers
     - inputs, vcap on the first-stage output's side
   * - MT0, MT1
     - 4 x 2 each
     - tail current source, two units of vbp (20 uA)
   * - MTS0, MTS1
     - 4 x 0.5 each
     - tail power switches
   * - MLA, MLB
     - 4 x 4
     - mirror load, MLB diode-connected on the load gate line
   * - MSA, MSB
     - 2 x 0.5
     - load source switches, open while idle
   * - M2P, M2S
     - 4 x 2, 4 x 0.5
     - second-stage current source (one unit, 10 uA) and its power switch
   * - M2N
     - 1 x 1
     - second-stage NMOS, of the loads' W/L so that its current at balance matches M2P
   * - MHLN, MHLP, MHFN, MHFP
     - 2 x 0.5
     - transmission gates that hold the load gate line and the first-stage output at vbn
   * - MTC
     - 2 x 0.5
     - clamp of the tail to vbn while idle
   * - M2H
     - 0.42 x 0.5
     - hold of the second-stage output at vss
   * - replica
     - mim_array and reset_switch
     - vth sampled onto a copy of the timing capacitor while the cell is idle

While the cell is idle the current sources are cut, the tail is clamped to vbn, the load sources are open, the load gate line and the first-stage output are held at vbn and the second-stage output is held low. No DC path is left, because the drains on both sides of the pair sit at vbn with its tail. vbn therefore drives gates and carries leakage only, 2 pA at tt and 162 pA at ff_hot (an operating point of the idle cell with the testbench's bias, run outside CI).

.. list-table::
   :header-rows: 1

   * - Signal
     - Made from
     - Drives
   * - sel_b
     - the cell's NAND of xsel and ysel
     - the replica's sampling switch and the tail clamp, which open first
   * - sel
     - inverter of sel_b
     - the load source switches and the replica's dummy
   * - enable_b
     - inverter of sel
     - the tail and second-stage power switches, one gate after the replica has opened
   * - sel_delayed
     - two 2 um inverters from sel, about 2 ns at both edges
     - ready
   * - ready, ready_b
     - NAND of sel and sel_delayed, and its inverter
     - the holds at vbn and the second stage's hold, released about 2 ns after select and engaged as soon as sel falls

The holds keep the first stage at its operating level while the tail current comes up, so the decision starts from balance instead of from a recharging gate line. The load sources close at select, while the holds still supply the loads' channel charge from vbn.

Biasing
~~~~~~~

In the testbenches, as in the array's periphery later, vbp comes from 10 uA into a diode-connected pfet_g5v0d10v5 of one source unit (4 um x 2 um), and vbn from 5 uA into a diode-connected nfet_g5v0d10v5 of half a load (2 um x 4 um), which sets the load's gate voltage at the 10 uA that each load carries. Both lines are loaded with 5 pF, as the array's shared lines will be. A vbn that does not match the loads' operating level costs speed, because the holds then release the first stage away from balance.

Results
~~~~~~~

The comparator testbench (benches/comparator.sp) runs on the filter cell's schematic. It resets the node to vrs = vth + x with vth held 0.6 V lower, so the vcap side of the pair is off when the switch opens, restores vth, idles for 100 us and selects the cell once more without ack. It first checks that x = -30 mV rejects and x = +30 mV passes, and prints no figure otherwise. It then halves the bracket nine times, to 0.12 mV, and offset_mv is the trip point. Last, it times a decision at 10 mV above and below the trip point from the select edge until cmp_out stays on the correct side of vdd/2, on a 0.125 ns time grid, and delay_ns is the slower of the two. The table gives the run of ``signoff run signoff/filter_cell.toml`` on this design (the rows' ROW/schematic items, with spec/values.csv for the corners).

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip point above vth (mV)
     - Pass delay (ns)
     - Reject delay (ns)
     - Offset sigma, 40 samples (mV)
   * - tt
     - 3.25
     - 3.85
     - 6.96
     - 3.40
   * - ss_hot
     - 1.66
     - 4.87
     - 6.00
     - 3.41
   * - ff_cold
     - 5.20
     - 3.22
     - 6.33
     - 3.45
   * - ss_cold
     - 0.36
     - 3.66
     - 6.74
     - not sampled
   * - ff_hot
     - 6.94
     - 4.05
     - 6.62
     - not sampled
   * - sf
     - 5.93
     - 3.85
     - 7.50
     - not sampled
   * - fs
     - 0.61
     - 4.07
     - 5.38
     - not sampled
   * - tt_3v3
     - 3.71
     - 3.48
     - 7.22
     - not sampled

The trip point, taken on the level held on the node, lies 0.4 mV to 6.9 mV above vth. comparator_offset reads 3.45 mV at worst (ff_cold) against its 5 mV, and comparator_delay 7.50 ns (sf) against its 20 ns. The spread of the trip point comes mostly from the pair, and the kit's mismatch for these devices (14.2 mV um for the pfet and 9.6 mV um for the nfet, from 40 samples of single devices) is larger than the budget first assumed, which is why the pair is 48 um2 per side (finding C5 of the design review). The reject sign is the slower one: when the holds open, both first-stage nodes dip before the tail has settled, and cmp_out rises for a few ns before it settles low. The latch passes that pulse to pass before passen rises, and the verdict latched at passen is right. The reference design shows such glitches when the cell is turned on as well ("Design of a Spatiotemporal Correlation Filter for Event-based Sensors", section V, Fig. 8).

A run outside CI took the comparator's extracted netlist ("rc", from ``signoff extract``) into the same schematic of the filter cell, at every corner. The slowest decision took 12.7 ns (ss_hot, pass), and the reject sign took up to 11.3 ns (sf), with the trip point -0.2 mV to 8.0 mV from vth. The comparator's own wiring is what adds the time, mostly on the tail (30 fF) and on the load gate line and the first-stage output (24 fF and 21 fF). The rows on the extracted filter cell come with its layout.

One comparator run at tt, 13 decisions on the schematic, takes 13.8 s of CPU (``signoff sim signoff/filter_cell.toml comparator --schematic --corner tt --samples 0``), of which about 5.5 s is ngspice loading the kit's models. The whole ``signoff run`` took 44.5 CPU minutes (5 min 46 s on 8 cores), most of it the 128 comparator runs, each slower when eight share the machine. With the comparator's "rc" netlist in place of its schematic a run took 155 s to 225 s, and with a "c" extraction about 25 s, which the cell's layout must weigh against its CI time.

Layout
~~~~~~

The pair lies along the bottom, with the replica MIM over its left end. Above it a band holds the replica's sampling switch, the NMOS devices in one p-tap ring and the PMOS devices in an n-tap ring whose well joins the pair's. The NMOS are placed symmetrically about the holds, MLA on one side and MLB on the other. The gate cells (the two buffers, the two delay stages, the NAND, the ready inverter and the enable inverter) sit in one row at the top. A channel below the device band carries only the quiet nets (the first-stage output, the load gate line, the tail, vbn, vbp and the tail source) toward the pair, and a channel above it carries the switching nets toward the gate row, so no switching net runs beside vcap, the replica, the first-stage output or the load gate line. Only the MIM's own bottom-plate tie uses metal 3 under the MIM. The block is 39.19 um x 26.84 um, and about 11.6 um x 9.2 um to the right of the gate row is empty.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Side
   * - vcap, vth, sel_b, sel
     - metal 2
     - left
   * - vbp, vbn
     - metal 2
     - right
   * - cmp_out
     - metal 2
     - top
   * - vdd, vss
     - metal 1 rails of the gate row
     - left

Note that this block and the mirror together are taller than the 40 um of the filter cell (26.84 um and 23.98 um). The floorplan of the cell must fold them side by side, shorten the mirror's units, or both, and it comes with the cell's layout.

Window, pattern and droop
-------------------------

Three testbenches in benches/ run on the filter cell's schematic at the operating point of the specification (vdd = 2.7 V, vrs = 1.11 V, vth = 0.5 V, ssn = 0.3 V, N = 8, the comparator bias of the comparator testbench, and 100 fF with 10 Mohm on pass). Every event is a four-phase handshake: select, passen 30 ns later, ack for 100 ns from 40 ns, and select falling at 130 ns. pass is read while passen is high.

- window.sp (I1 = 1 nA) gives two events from the idle cell at its DC operating point and reads the second verdict. It first checks that 25 us passes and 250 us rejects, and prints the failing end as dt_us otherwise. It then halves the bracket 12 times, to 0.055 us. Each trial moves the second event by altering its pulse sources, so the netlist is parsed once per run.
- pattern.sp (I1 = 100 pA, dT = 1.0065 ms) starts from the DC operating point with iref on, so e1 meets the node at its floor. e2 follows at 0.5 dT and e3 at 1.5 dT after e2. correct is 1 when e1 and e3 are rejected and e2 passed. margin_mv is the least distance of vcap from the comparator's sampled vth (its replica node) 29 ns after the three select edges, after the kick of the comparator's power-up, positive on the side of the right verdict. The replica node must therefore be labelled in the cell's layout, as vcap must.
- droop.sp (iref = 0) resets the node to 1.01 V, steps vrs to 1.11 V while the switch is still closed and takes C as the charge that vrs gives over the step over 0.1 V, from a first transient on fine steps. A second transient then holds the deselected cell for 100 ms. leak_pa is C times 0.1 V over the time of the node's first 0.1 V move either way, from 1.1 us after select falls, or C times its whole move if it moves less. No leak_pa is printed, so the run fails, if the step drew no charge or the node did not start the hold within 20 mV of vrs. idle_na sums the mean currents drawn from vdd, vbp, vbn, vrs and vth over the hold, each through its own ammeter, and a pin into which the cell gives current back counts as drawing none. gmin is 1e-15 S and abstol 1e-16 A.

The tables give the ROW/schematic items of ``signoff run signoff/filter_cell.toml`` on this design (8 cores), with spec/values.csv for the corners. The margins and the idle currents, which no binding row reads, come from ``signoff sim signoff/filter_cell.toml pattern --schematic`` and ``signoff sim signoff/filter_cell.toml droop --schematic`` on the same design.

.. list-table::
   :header-rows: 1

   * - Corner
     - dt_us (us)
     - Window sigma/mean, 40 samples
     - correct
     - margin_mv (mV)
     - Least margin, 40 samples (mV)
   * - tt
     - 100.34
     - 1.86%
     - 1
     - 103.0
     - 88.7
   * - ss_hot
     - 113.63
     - 1.71%
     - 1
     - 52.3
     - 33.8
   * - ff_cold
     - 91.55
     - 2.26%
     - 1
     - 120.7
     - 113.6
   * - ss_cold
     - 118.58
     - not sampled
     - 1
     - 62.0
     - not sampled
   * - ff_hot
     - 87.87
     - not sampled
     - 1
     - 120.2
     - not sampled
   * - sf
     - 99.79
     - not sampled
     - 1
     - 98.8
     - not sampled
   * - fs
     - 101.22
     - not sampled
     - 1
     - 107.7
     - not sampled
   * - tt_3v3
     - 98.58
     - not sampled
     - 1
     - 101.8
     - not sampled

window_mean holds from 87.87 us (ff_hot) to 118.58 us (ss_cold) against 80 us to 120 us, and window_spread reads 2.26% at worst against 8%. Every one of the 120 sampled pattern runs is correct, so pattern_yield reads 1. The least margin falls on e3 at the slow corners: at ss_hot the window is 13% longer than the dT of the testbench, so e3 comes at 1.33 times the cell's own window, and the power-up kick lifts the low node by about 140 mV against 70 mV on the replica. e3 then keeps 52 mV, and 34 mV in the worst of 40 samples. ss_cold keeps only 1.4 us under the 120 us limit on the schematic. The layout adds wiring to the node, which lengthens the window at every corner, so the MIM must be sized again on the extracted cell.

.. list-table::
   :header-rows: 1

   * - Corner
     - C from the reset step (fF)
     - leak_pa (pA)
     - idle_na (nA)
   * - tt
     - 192.5
     - 0.056
     - 0.023
   * - ss_hot
     - 188.3
     - 0.053
     - 0.201
   * - ff_cold
     - 164.8
     - 0.054
     - 0.001
   * - ss_cold
     - 213.0
     - 0.056
     - 0.001
   * - ff_hot
     - 181.5
     - 0.071
     - 1.282
   * - sf
     - 192.7
     - 0.057
     - 0.191
   * - fs
     - 193.0
     - 0.057
     - 0.004
   * - tt_3v3
     - 192.9
     - 0.058
     - 0.027

droop (1 pA) and the own row droop_target (0.1 pA at 27 C and below) are met at every corner. Note that the schematic gives its transistors no drain areas, so these figures leave out the junction leakage of the node, about 0.5 pA to 0.95 pA at 85 C by the plan's estimate. The droop rows on the extracted cell, which has those junctions, are the ones that count, and droop_target_hot will not hold there. The longest window within 10% is about 0.1 C (vrs - vth) / leak_pa, which gives about 0.2 s at 27 C on the schematic. idle_current, a stretch row, is missed at ss_hot, ff_hot and sf, where the comparator's off transistors draw up to 1.12 nA from vdd and 0.16 nA from vbn. droop_long_window (0.01 pA, stretch) is missed at every corner.

The window depends on the time since the previous event. From the idle cell the node waits at its floor, and the middle node of M1's series chains falls to ssn. After the reset it recharges over about 50 us (from 0.304 V to 0.325 V at tt), and until then the upper units carry more than I1. At tt the node falls to vth 101.5 us after an event from the idle cell, but 109.3 us after an event that came 60 us after the previous one, when the series node has settled (runs of the window testbench's circuit outside CI). The specification's window is the one from the idle cell, and within a burst of events the window is up to 9% longer. The node's capacitance at 1 kHz is 188 fF to 206 fF between vth and vrs and the settled I1 is 1.045 nA to 1.063 nA, so C (vrs - vth) / I1 gives 109.5 us (tests/test_window_hand.py, a listed miss in tests/misses.md).

Cost of the testbenches
~~~~~~~~~~~~~~~~~~~~~~~

One run of each testbench at tt on the schematic, through ``signoff sim signoff/filter_cell.toml BENCH --schematic --corner tt --samples 0`` on an otherwise idle machine, takes the CPU time below. About 5.5 s of each is ngspice loading the kit's models, which is most of the cost of the shorter testbenches.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs in signoff run
     - CPU per run at tt (s)
   * - comparator
     - 128
     - 13.8
   * - window
     - 128
     - 9.1
   * - pattern
     - 128
     - 3.3
   * - droop
     - 8
     - 3.4

The whole ``signoff run signoff/filter_cell.toml`` took 74 CPU minutes, 9 min 49 s on 8 cores, of which the spec check took 558 s and the faults 30 s.

Logic cells
-----------

The gate cells are drawn at 0.5 um length, with every device in one row: the PMOS in an n-well inside an n-tap ring on top and the NMOS inside a p-tap ring below. All gate cells are 9.18 um tall with the rings at the same heights, so they can be placed side by side, and each signal pin is a metal 2 column of its own.

.. list-table::
   :header-rows: 1

   * - Cell
     - NMOS (um)
     - PMOS (um)
     - Function
   * - inverter
     - 1
     - 2
     - out = NOT in
   * - delay_inverter
     - 0.42 x 2
     - 0.42 x 2
     - slow stage of the comparator's 2 ns delay
   * - nand2
     - 2, in series
     - 2
     - out = NOT (a AND b)
   * - tristate
     - 2, in series
     - 4, in series
     - out = NOT in while en is high, floating otherwise
   * - latch
     - 1
     - 2
     - qb = NOT d while en is high, holding while en is low
   * - starved_inverter
     - 0.42, in series with 0.42 x 4 on bias
     - 1
     - out = NOT in, falling about 8 ns after in rises with bias at vbn and a NAND input as its load

The filter cell uses a NAND and an inverter for sel and sel_b, the starved inverter for sel_hold, an inverter on ack, two NAND gates latching the reset and an inverter driving the switch, an inverter for passen, the latch (transparent while passen is low) and the tri-state driver on pass. The unit tests run every gate in ngspice at tt on the built netlists and check each truth table, the tri-state driver's floating output, the latch's hold and the starved inverter's slow fall (8.3 ns against 0.2 ns for its rise). They also release the filter cell's schematic with ack falling 10 ns after xsel and together with it, at vth = 0.5 V and at vth = 0.9 V with vrs = 1.15 V, and check that the node holds vrs within 3 mV (it holds within 0.8 mV to 1.3 mV) and that the switch stays closed about 11 ns after sel falls.

Sign-off
--------

``signoff run signoff/filter_cell.toml`` passes lock, drc, lvs, pex, lef, rebuilt and faults for every drawn cell, and the spec rows reset_settling and mirror_division_n1 to mirror_division_n8. pattern_yield, pattern_corners, window_spread, window_mean, comparator_offset, comparator_delay, droop and the own row droop_target are met on the filter cell's schematic, and stay open in signoff/pending for its layout, as do cell_width and cell_height. The fault mirror_ratio_doubled is caught by window_mean (38.98 us to 54.03 us on the schematic).
