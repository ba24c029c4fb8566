Design of the filter cell
=========================

The filter cell holds a timing capacitor that is reset to vrs on acknowledge, discharged by I1 through a mirror with a programmable ratio and a shifted source, and compared with vth on the next event, as in "Design of a Spatiotemporal Correlation Filter for Event-based Sensors" (section III). An event passes when it arrives within dT = C (vrs - vth) / I1 of the previous one. Every circuit of the cell is drawn and signed off as its own cell, and the filter cell is drawn from the same description and signed off on its extracted netlist. It is 39.99 um wide and 39.41 um tall, inside the specification's 40 um x 40 um (see Layout of the filter cell). Every binding row is met after extraction, except droop at 85 C, which an extraction fault of Magic inflates (see Window, pattern and droop).

The datasheet (doc/filter_cell.rst) gives the ports, the operation, the operating point and the measured figures of the cell. This document explains how each block is designed, and each figure in it names the run that made it, so some sections still give the figures of the cell before it was folded into 40 um x 40 um.

Every transistor is an nfet_g5v0d10v5 or a pfet_g5v0d10v5. Each block sits in its own tap rings, and a ring is the only tie of its well or substrate. The logic gates have no taps of their own: they stand in a gate row, whose tap strips tie them (see Logic cells).

Cells
-----

The sizes are the boundaries of the LEF views, and the areas and wiring capacitances come from ``signoff run signoff/filter_cell.toml`` of 2026-12-22 on this design (figures CELL.area_um2 and CELL.wiring_fF, extracted by Magic with "rc" parasitics, and "c" for mim_array and filter_cell).

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Wiring (fF)
   * - mim_array
     - 9.30 x 8.30
     - 77.2
     - 6.4
   * - mirror
     - 39.23 x 10.29
     - 403.7
     - 50.1
   * - diff_pair
     - 36.25 x 8.22
     - 298.0
     - 82.1
   * - reset_switch
     - 4.39 x 3.38
     - 14.8
     - 2.0
   * - gate_row
     - 15.38 x 10.90
     - 167.6
     - 27.2
   * - comparator
     - 39.19 x 19.10
     - 748.3
     - 186.0
   * - filter_cell
     - 39.99 x 39.41
     - 1575.8
     - 328.6

The comparator is signed off with each switching track across its whole width. In the filter cell it is drawn again with every switching track ending where its net drops from the gate rows, which changes only its metal 2 and makes it 18.10 um tall.

Timing capacitor (mim_array)
----------------------------

Four cap_mim_m3_1 units of 3.45 um x 3.45 um share one metal 3 bottom plate. Each top plate is contacted by a single column of via3 under a metal 4 strip, and the strips are joined by 0.4 um metal 4 bridges. The model gives 2 fF/um2 x (w + 0.15 um) x (l + 0.15 um) per unit, 103.7 fF for the array. The bottom plate carries a 1 um landing strip on its left for its pin, and the top pin is the first strip.

The units are sized on the window testbench of the extracted filter cell. With the 4.06 um units that met the window at tt on the schematic (100.34 us), the extracted cell read 120.5 us at tt, because the layout adds 27.5 fF of wiring to the node (its pair input, the metal 4 that joins the mirror, the MIM and the switch, and the rise to the comparator). On that first drawn cell, units of 3.40 um read 96.1 us and units of 3.50 um 99.5 us (``signoff sim signoff/filter_cell.toml window --corner tt --samples 0``). The 3.45 um units read 97.8 us at tt, from 87.4 us at ff_hot to 113.5 us at ss_cold, which leaves 7.4 us and 6.5 us to the rows' bounds at the two ends. Aiming at 100.6 us at tt would leave only 4 us at ss_cold.

Magic's extraction gives 6.4 fF of wiring for the array alone (mim_array.wiring_fF). A first version covered the whole array with metal 4 and gave more, which is why the top plates are joined by narrow metal only.

Discharge mirror (mirror)
-------------------------

Each unit of the mirror is one column of diffusion, 2 um wide and 8 um long, under a poly sheet that all units share. The units were 16 um long until the filter cell was drawn, and were shortened to 8 um, as the plan's area budget foresees, which saves 8 um of the cell's height. The sheet is the gate line iref and is contacted down both sides. Every source is on ssn, and the p-tap ring is on vss.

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

Every group's centroid, and that of M1, falls on the middle of the array. The drain switches (2 um x 0.5 um) sit in one row right of the array's gate contact, at the bottom of the same p-tap ring. The tracks of d4, d2, d1 and iref run on metal 2 over the units, low in the gate and clear of the switches' gate pins, and reach the switches' straps. The track of out runs alone at the top of the gate, over M1 only, so it keeps away from the div gate lines and never lies between two switching lines. The switches' gates decode div without logic. Mirror.draw can place a block in the same ring above the switches, which makes the mirror's tier (the bare reset switch of the capacitor, 39.23 um x 10.29 um with the committed sizes).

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

The project's own rows mirror_division_n1 to mirror_division_n8 hold the error of I1 against iref / N within plus or minus 10% at every corner, because the specification's benches only ever run at N = 8. They read benches/division.sp on the extracted filter cell, which drives the cell's own div0 and div1 pins, so a cell that wires its pins to the wrong bits of the mirror fails them as well as a mirror that decodes its bits wrongly. At each code it sinks iref = N x 1 nA, selects the cell with ack high so that the reset switch holds the node at vrs = 1.11 V, and takes I1 as the current that the cell draws from vrs at that operating point. A transient from that point then deselects the cell, and the node must fall at least 50 mV in 20 us, so that a cell which draws the current from vrs elsewhere than through the node gives no figure. No figure is printed unless the node stands within 20 mV of vrs and then falls at every code. In runs outside CI with an ammeter in M1's drains, the current at vrs equals M1's drain current within 0.12 points at 1 nA and 85 C (ss_hot), while at iref = N x 10 pA and ff_hot the node's leakage makes them differ by 6 to 12 points, so the bench holds iref at N x 1 nA. The bench benches/mirror.sp runs on the mirror cell alone (out at 0.8 V, ssn at 0.3 V) and prints the same errors, and the drop across the quad's two series switches at iref = 0.3 uA and N = 8, the longest path at the top of the iref range, which the own row mirror_switch_drop holds under 10 mV. The table gives ``signoff run signoff/filter_cell.toml`` of 2026-12-22 on the views of commit 3b69cbc, which this datasheet's commit leaves unchanged (spec/values.csv and each corner's run.log).

.. list-table::
   :header-rows: 1

   * - Corner
     - Filter cell, N = 1 (%)
     - Filter cell, N = 8 (%)
     - Mirror cell, N = 8 (%)
     - Switch drop (mV)
   * - tt
     - 6.93
     - 6.93
     - 6.41
     - 1.27
   * - ss_hot
     - 7.81
     - 7.85
     - 7.23
     - 1.53
   * - ff_cold
     - 2.97
     - 2.97
     - 2.42
     - 1.04
   * - ss_cold
     - 2.87
     - 2.87
     - 2.33
     - 2.67
   * - ff_hot
     - 7.77
     - 7.87
     - 7.25
     - 1.02
   * - sf
     - 7.07
     - 7.08
     - 6.56
     - 0.91
   * - fs
     - 6.79
     - 6.80
     - 6.28
     - 2.24
   * - tt_3v3
     - 6.93
     - 6.93
     - 6.41
     - 0.60

The two benches agree within 0.62 points at every corner. The filter cell reads about 0.5 points more because its M1 stands at 1.11 V where the mirror bench holds 0.8 V. The unit test test_division_bench.py::test_matches_mirror_bench runs both on the built schematic at tt (6.94% and 6.42%) and allows 1 point. The faults div_bits_swapped (the mirror's switch gates exchanged) and div_pins_swapped (the cell's wiring of div0 and div1 to the mirror exchanged, in its netlist and its layout alike) each read -46.6% to -48.4% in mirror_division_n2, with I1 near iref / 4.

The division error does not depend on N, so it does not come from the switches. It comes from M1 being built as series chains, which in the kit's models do not carry the current of one unit of twice the length. The test suite repeats the tt point with M1 built again from kit devices alone (tests/cases/mirror/stack.sp), and both read 6.4% on the schematic. The error is a systematic 2% to 8% shift of I1, larger when hot, against the 2% that the plan's window budget assumed for the mirror. The MIM is sized on the window, which takes up the typical part, and the window rows at every corner show what remains.

The division is read at an operating point because I1 does not settle at once after a reset. The node's jump to vrs kicks the mirror's gate line through M1's gate-drain capacitance and 1.84 fF of wiring between the vcap and iref tracks, and the line settles with its capacitance over the transconductance of the diode-connected reference, which at N = 1 and iref = 1 nA takes tens of microseconds. A first version of the division bench that took I1 from the current out of ssn over the node's first 0.1 V fall after a 100 ns reset read 10.4% at N = 1 and 6.9% at N = 8 at tt, and up to 10.6% at N = 1 (sf), in ``signoff sim signoff/filter_cell.toml division`` outside CI on 2026-12-22. By estimate, the kick's extra charge over a whole window is the coupled charge over N, under 2% of the window's charge at N = 1, so the window at N = 1 is slightly shorter than the division alone gives. The dT sweeps at the four codes will show it. Keeping the iref track away from vcap in the fold of the cell would reduce it.

Input pair (diff_pair)
----------------------

Each side is 48 um x 1 um, drawn as twelve fingers of 4 um. The fingers run d, six of side a, twelve of side b, six of side a and d from left to right (d a dummy with its gate on vdd, a the side with gate inp and drain outp, b the side with gate inn and drain outn). Neighbouring fingers of one side share a drain, and both centroids fall on the middle of the row. Other even counts from 2 to 16 are drawn too, with side a's drain at both ends of the row where each outer group holds an odd number of fingers. The gates of side a are contacted above the row and those of side b below it. The drains run up to metal 2 tracks above the row and the sources down to the tail track below it. The n-tap ring is on vdd and is the only tie of the well, which the fault guard_ring_removed tests.

Reset switch (reset_switch)
---------------------------

The switch is 0.84 um x 0.5 um, the least width that leaves its half-width dummy at the kit's 0.42 um, and it is drawn as two fingers of 0.42 um on either side of the dummy. Each of the two diffusions on the node is shared by a switch finger and the dummy, so the node touches as little diffusion as one undivided switch's drain. The dummy's drain and source are both on the node and its gate takes the inverted reset, so it takes up the channel charge that the switch leaves on the node when it opens.

The own row reset_settling runs benches/reset.sp on the extracted reset_switch and mim_array with 40 fF more on the node. It resets the node from 0.3 V to 1.11 V and reads the time until the node stays within 1 mV of vrs. The worst corner takes 12.46 ns (ss_hot), against the 50 ns that the row allows and the 100 ns of ack in the testbenches (``signoff run signoff/filter_cell.toml`` of 2026-12-22, figure spec.reset_settling). A second copy of the switch samples vth onto the comparator's replica node.

Comparator (comparator)
-----------------------

The comparator is a PMOS pair with an NMOS current-mirror load and a common-source second stage, followed by two inverters in the cell's gate rows. Both current sources mirror vbp, and the whole comparator is powered only while sel is high. The first stage's output is on the vcap side, so cmp_out is high when vcap is above the replica node (an event that passes) and low when it is below. An idle comparator holds cmp_out low. The inverters and the sequencing gates below (enable, the two delay stages, the ready NAND and its inverter) belong to the filter cell's netlist and are drawn in its gate rows, and the comparator's ports ready, ready_b, enable_b and second join them.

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

The comparator testbench (benches/comparator.sp) runs on the extracted filter cell. It resets the node to vrs = vth + x with vth held 0.6 V lower, so the vcap side of the pair is off when the switch opens, restores vth, idles for 100 us and selects the cell once more without ack. It first checks that x = -30 mV rejects and x = +30 mV passes, and prints no figure otherwise. It then halves the bracket nine times, to 0.12 mV, and offset_mv is the trip point. Last, it times a decision at 10 mV above and below the trip point from the select edge until cmp_out stays on the correct side of vdd/2, on a 0.125 ns time grid, and delay_ns is the slower of the two. The grid is a pulse whose corners are evenly spaced 0.125 ns apart, because ngspice restarts with a short step at every corner. Each trial moves vrs with ``alter`` instead of re-reading the netlist. The table gives ``signoff run signoff/filter_cell.toml -j 4`` on this design (spec/values.csv, and each corner's run.log).

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip point above vth (mV)
     - Pass delay (ns)
     - Reject delay (ns)
     - Offset sigma, 40 samples (mV)
   * - tt
     - 12.11
     - 7.69
     - 12.53
     - 2.83
   * - ss_hot
     - 9.05
     - 10.20
     - 0.00
     - 2.79
   * - ff_cold
     - 15.56
     - 6.39
     - 12.26
     - 2.84
   * - ss_cold
     - 6.26
     - 7.23
     - 13.74
     - not sampled
   * - ff_hot
     - 17.85
     - 8.69
     - 0.00
     - not sampled
   * - sf
     - 16.19
     - 7.57
     - 14.67
     - not sampled
   * - fs
     - 7.81
     - 9.10
     - 0.00
     - not sampled
   * - tt_3v3
     - 13.50
     - 7.00
     - 13.65
     - not sampled

comparator_offset reads 2.84 mV at worst (ff_cold) against its 5 mV, and comparator_delay 14.67 ns (sf) against its 20 ns. A reject delay of 0 ns means that cmp_out never left the low level that the idle comparator holds. The reject sign is the slower one where it is not 0: when the holds open, both first-stage nodes dip before the tail has settled, and cmp_out rises for a few ns before it settles low. The latch passes that pulse to pass before passen rises, and the verdict latched at passen is right. The reference design shows such glitches when the cell is turned on as well ("Design of a Spatiotemporal Correlation Filter for Event-based Sensors", section V, Fig. 8).

The trip point lies 6.3 mV to 17.9 mV above vth, against 0.4 mV to 6.9 mV on the schematic. The kick of the pair's channel charge at power-up divides over each input's node, and the layout adds 27.5 fF of wiring to vcap but little to the replica node, so the vcap side now takes a smaller kick than the replica and needs a higher level to trip. This shifts the window by 1% to 3% and is covered by the window rows, but it is a systematic offset that a replica node with the vcap node's capacitance would remove (finding L4 of the design review).

The kit's mismatch for these devices (14.2 mV um for the pfet and 9.6 mV um for the nfet, from 40 samples of single devices) is larger than the budget first assumed, which is why the pair is 48 um2 per side (finding C5 of the design review).

Layout
~~~~~~

The pair lies along the bottom, with the replica MIM over its left end. Above it a band holds the replica's sampling switch, the NMOS devices in one p-tap ring and the PMOS devices in an n-tap ring whose well joins the pair's. The NMOS are placed symmetrically about the holds, MLA on one side and MLB on the other. A channel below the device band carries only the quiet nets (the first-stage output, the load gate line, the tail, vbn, vbp and the tail source) toward the pair, and a channel above it carries the switching nets (sel, sel_b, ready, ready_b, enable_b and second), so no switching net runs beside vcap, the replica, the first-stage output or the load gate line. Only the MIM's own bottom-plate tie uses metal 3 under the MIM.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Side
   * - vcap, vth, sel_b
     - metal 2
     - left
   * - vbp, vbn
     - metal 2 tracks of the lower channel, out to the right side
     - right
   * - sel, sel_b, ready, ready_b, enable_b, second
     - metal 2 tracks of the upper channel
     - inside, entered from above
   * - vss
     - metal 1, the left side of the sampling switch's ring, which is tied to the NMOS ring
     - left
   * - vdd
     - metal 1, the top side of the PMOS ring, which is joined to the pair's ring
     - top

Window, pattern and droop
-------------------------

Three testbenches in benches/ run on the extracted filter cell at the operating point of the specification (vdd = 2.7 V, vrs = 1.11 V, vth = 0.5 V, ssn = 0.3 V, N = 8, the comparator bias of the comparator testbench, and 100 fF with 10 Mohm on pass). Every event is a four-phase handshake: select, passen 30 ns later, ack for 100 ns from 40 ns, and select falling at 130 ns. pass is read while passen is high.

- window.sp (I1 = 1 nA) gives two events from the idle cell at its DC operating point and reads the second verdict. It first checks that 25 us passes and 250 us rejects, and prints the failing end as dt_us otherwise. It then halves the bracket 12 times, to 0.055 us. Each trial moves the second event by altering its pulse sources, so the netlist is parsed once per run.
- pattern.sp (I1 = 100 pA, dT = 1.0065 ms) starts from the DC operating point with iref on, so e1 meets the node at its floor. e2 follows at 0.5 dT and e3 at 1.5 dT after e2. correct is 1 when e1 and e3 are rejected and e2 passed. margin_mv is the least distance of vcap from the comparator's sampled vth (its replica node) 29 ns after the three select edges, after the kick of the comparator's power-up, positive on the side of the right verdict. Both inputs have moved by then, so margin_mv is not a margin that you can hold against the comparator's trip point, which the comparator testbench gives as a level held on the node before select (offset_mv, 6 mV to 18 mV above vth). e1_above_vth_mv to e3_above_vth_mv give each event's vcap less vth 1 ns before its select edge, in those terms: an event passes when its level lies above the trip point.
- droop.sp (iref = 0) resets the node to 1.01 V, steps vrs to 1.11 V while the switch is still closed and takes C as the charge that vrs gives over the step over 0.1 V, from a first transient on fine steps. A second transient then holds the deselected cell for 100 ms. leak_pa is C times 0.1 V over the time of the node's first 0.1 V move either way, from 1.1 us after select falls, or C times its whole move if it moves less. No leak_pa is printed, so the run fails, if the step drew no charge or the node did not start the hold within 20 mV of vrs. idle_na sums the mean currents drawn from vdd, vbp, vbn, vrs and vth over the hold, each through its own ammeter, and a pin into which the cell gives current back counts as drawing none. gmin is 1e-15 S and abstol 1e-16 A. The charge is read off the running integral of the current (integ), because ``meas tran ... integ`` returned 5.4 fC where the running integral gives 23.4 fC on the first extracted cell, while on the schematic both agreed within 0.5%.

The tables give ``signoff run signoff/filter_cell.toml`` of 2026-12-22 on the views of commit 3b69cbc, with spec/values.csv for the rows and each run's run.log for the margins and capacitances, and droop_untied from ``signoff sim signoff/filter_cell.toml droop_untied`` of the same day on the same views.

.. list-table::
   :header-rows: 1

   * - Corner
     - dt_us (us)
     - Window sigma/mean, 40 samples
     - correct
     - margin_mv (mV)
     - Least margin, 40 samples (mV)
   * - tt
     - 97.76
     - 2.71%
     - 1
     - 109.6
     - 97.6
   * - ss_hot
     - 107.97
     - 2.45%
     - 1
     - 83.9
     - 61.8
   * - ff_cold
     - 91.38
     - 3.36%
     - 1
     - 110.6
     - 102.8
   * - ss_cold
     - 113.47
     - not sampled
     - 1
     - 83.8
     - not sampled
   * - ff_hot
     - 87.37
     - not sampled
     - 1
     - 118.2
     - not sampled
   * - sf
     - 96.44
     - not sampled
     - 1
     - 103.1
     - not sampled
   * - fs
     - 99.08
     - not sampled
     - 1
     - 116.2
     - not sampled
   * - tt_3v3
     - 95.94
     - not sampled
     - 1
     - 104.0
     - not sampled

window_mean holds from 87.37 us (ff_hot) to 113.47 us (ss_cold) against 80 us to 120 us, and window_spread reads 3.36% at worst against 8%. Every one of the 120 sampled pattern runs is correct, so pattern_yield reads 1, and the least margin of any sample is 61.8 mV (ss_hot).

The pattern's events against the comparator's trip point, without mismatch, are below (e1_above_vth_mv to e3_above_vth_mv and margin_mv of the pattern testbench, and offset_mv of the comparator testbench, from the same run).

.. list-table::
   :header-rows: 1

   * - Corner
     - e1 above vth (mV)
     - e2 above vth (mV)
     - e3 above vth (mV)
     - Trip point above vth (mV)
     - margin_mv (mV)
   * - tt
     - -200.0
     - 305.3
     - -185.9
     - 12.1
     - 109.6
   * - ss_hot
     - -200.8
     - 337.4
     - -141.6
     - 9.1
     - 83.9
   * - ff_cold
     - -200.0
     - 272.1
     - -197.6
     - 15.6
     - 110.6
   * - ss_cold
     - -200.0
     - 331.7
     - -150.4
     - 6.3
     - 83.8
   * - ff_hot
     - -200.7
     - 281.2
     - -195.3
     - 17.9
     - 118.2
   * - sf
     - -200.0
     - 303.5
     - -187.8
     - 16.2
     - 103.1
   * - fs
     - -200.0
     - 305.9
     - -182.6
     - 7.8
     - 116.2
   * - tt_3v3
     - -200.0
     - 300.5
     - -189.3
     - 13.5
     - 104.0

Read against the trip point, e2 passes with at least 256 mV (ff_cold) and e3 is rejected with at least 151 mV (ss_hot). The trip point is taken near balance, where both inputs take about the same kick. A node far below vth takes a larger kick than the replica node, so for e1 and e3 the levels before select overstate what the decision keeps, and margin_mv (83.8 mV at worst, 61.8 mV in the worst sample) is the figure that holds there.

.. list-table::
   :header-rows: 1

   * - Corner
     - C from the reset step (fF)
     - leak_pa (pA)
     - droop_untied leak_pa (pA)
     - idle_na (nA)
   * - tt
     - 182.6
     - 0.0086
     - 0.0080
     - 0.023
   * - ss_hot
     - 208.6
     - 1.781
     - 0.775
     - 0.208
   * - ff_cold
     - 168.9
     - 0.0067
     - 0.0066
     - 0.001
   * - ss_cold
     - 207.9
     - 0.0068
     - 0.0064
     - 0.000
   * - ff_hot
     - 183.2
     - 1.946
     - 0.856
     - 1.293
   * - sf
     - 197.2
     - 0.0095
     - 0.0087
     - 0.191
   * - fs
     - 186.4
     - 0.0085
     - 0.0079
     - 0.003
   * - tt_3v3
     - 185.7
     - 0.0080
     - 0.0072
     - 0.027

At 27 C and below the node leaks under 0.01 pA, so droop and the own row droop_target hold with a wide margin there. At 85 C the drain junctions on the node set the leak, and droop reads 1.78 pA (ss_hot) and 1.95 pA (ff_hot) against its 1 pA. Those two figures count the node's junction twice. Magic writes the whole drawn diffusion of a net from its node record on one side of the first transistor whose drain and source are both that net, and 0 on one side of every further such transistor, while every other device keeps its own share. This is the fault of tied terminals that Magic's maintainer describes in the issue "Unexpected extraction" (RTimothyEdwards/magic, issue 237). On vcap the reset switch's dummy takes the node's 1.452 um2 and 12.08 um on its source, so the netlist carries 2.841 um2 and 23.44 um where 1.452 um2 and 12.08 um are drawn. On ssn the dummy unit X12 takes the whole 8.4 um2 and X69 takes 0, and on the comparator's tail X79 takes the whole 19.2 um2 and X91 takes 0.

The own testbench droop_untied (benches/droop_untied.py) mends signoff's extracted netlist so that the junctions of every net with a tied transistor add up to the net's node record, and runs droop.sp on it. It takes the node record from the tied transistor that carries it, subtracts what the net's other devices and the tied transistors' own sides carry, and shares the rest among the tied transistors by width. It fails with one line when no tied transistor of a net shows the record, or when the net's other devices carry more than it. After mending, vcap carries 1.452 um2 and 12.08 um, ssn 8.4 um2 and 64.4 um, and the tail 19.2 um2 and 137.6 um of p+ diffusion, and the earlier rule (the smaller side on both) left ssn at 7.2 um2 and the tail at 17.4 um2. A separate measurement of the drawn source and drain diffusion from the GDS with KLayout (``python benches/drawn_diffusion.py build/gds/filter_cell.gds filter_cell vcap ssn comparator/diff_pair/tail``, on the views of commit 3b69cbc) gives exactly these figures: vcap 1.452 um2 and 12.08 um of n+, ssn 8.4 um2 and 64.4 um of n+, and the tail 19.2 um2 and 137.6 um of p+ with 0.6 um2 and 4.6 um of n+ (the source of the tail clamp, which no tied transistor touches). The own row droop_untied holds the mended run to the same 1 pA, and it reads 0.775 pA (ss_hot) and 0.856 pA (ff_hot) in ``signoff sim signoff/filter_cell.toml droop_untied`` on 2026-12-22. droop stays in signoff/pending with a reason that starts with "tool:".

C in the droop and division testbenches is read from a reset step, which can only be taken while the cell is selected and the comparator powered. The node's capacitance is then larger than in the idle state, in which the node discharges: a scratch run of the extracted cell at tt with a 1 nA test current drawn from vcap (outside CI, not committed) read 175 fF to 177 fF between 1.1 V and 1.0 V, against 192.1 fF from the reset step in the same conditions. leak_pa therefore reads about 9% high, which errs on the safe side, and a fall time over that C would read I1 about 9% high, so the division testbench reads I1 from the current at vrs instead.

Runs of the droop testbench at ff_hot on edited copies of the extracted netlist split the 1.95 pA as follows: the duplicate on the dummy 1.05 pA, M1's two drains (1.2 um2) 0.65 pA, M1's channel 0.10 pA and the rest 0.15 pA. M1's drains are the largest real part, and sharing one drain between M1's two chains, as the plan suggests, would take about 0.3 pA off.

The longest window within 10% is about 0.1 C (vrs - vth) / leak_pa, which gives about 1 s at 27 C and about 14 ms at 85 C. idle_current, a stretch row, is missed at ss_hot, ff_hot and sf, where the comparator's off transistors draw up to 1.29 nA. droop_long_window (0.01 pA, stretch) is met at 27 C and below on the extracted cell and missed at 85 C.

The window still depends on the time since the previous event. From the idle cell the middle node of M1's series chains sits at ssn, and after a reset it recharges while the node discharges, so the upper units first carry more than I1. On the schematic with the 8 um units the window testbench reads 82.05 us at tt against 86.36 us for C (vrs - vth) / I1 from the node's capacitance at 1 kHz and its settled current, 5.0% short (tests/test_window_hand.py, which allows 5%). With the 16 um units it was 8.4% short.

Layout of the filter cell
-------------------------

The cell is drawn from the description by FilterCell.draw in three tiers, which is the fallback floorplan of the plan's Area paragraph: the mirror tier at the bottom with the MIM over it, the comparator above it, and the gate rows at the top right. Every place is computed from the drawn blocks and the rule gaps (0.76 um from the tier's p-tap ring to the pair's n-tap ring and from the comparator's rings to the gate rows' p-tap strip, 1.34 um from a MIM to other metal 3), and no tap sits on the cell's edge. One thick-oxide marker covers the whole cell. The blocks and their places in the committed cell (39.99 um x 39.41 um) are below, read off build/gds/filter_cell.gds.

.. list-table::
   :header-rows: 1

   * - Block
     - x (um)
     - y (um)
     - Size (um)
   * - mirror tier: the array, its drain switches and the capacitor's reset switch in one p-tap ring, the switches right of the array and the drain tracks on metal 2 over the units
     - 0 to 39.23
     - 0 to 10.29
     - 39.23 x 10.29
   * - mim_array, over the array
     - 14.29 to 23.59
     - 1.99 to 10.29
     - 9.30 x 8.30
   * - comparator, with its switching tracks ending at the drops
     - 0.80 to 39.99
     - 10.35 to 28.45
     - 39.19 x 18.10
   * - gate rows: BUF0, BUF1, SELECT, SEL, ENABLE, DELAY0, DELAY1, READY and READYBUF in the lower row, PASSEN, LATCH, DRIVER, HOLD, ACK, KEEP, ACKBUF and RESETBUF in the upper row
     - 12.67 to 39.99
     - 28.51 to 39.41
     - 27.33 x 10.90

The plan's main floorplan folds the pair into two rows beside the comparator's devices. The fallback keeps the comparator as drawn and needs only the mirror tier and the gate rows. It closes with 0.6 um to spare in height, and 12.7 um x 10.9 um to the left of the gate rows stays empty. A description whose MIM does not fit over the array between the output's stack and the reset switch gets the MIM left of the tier, and the cell grows wider.

The gate rows are routed over the gates: each row has eight metal 3 tracks at a 0.63 um pitch over its height, each pin rises to its net's track on its own metal 2 column, and metal 4 jumpers join the nets that have pins in both rows. Metal 4 drops take sel, sel_b, ready, ready_b, enable_b and second to the comparator's upper channel, vbn to its lower channel, and reset and reset_b down the right side to the reset switch's gates. Every drop keeps a metal 4 pitch from the others and clear of the comparator's metal 3, the MIM and vcap's metal 4.

vcap joins the output track and the MIM's top plate on metal 4, and a metal 4 bus takes it to the left margin, where it drops to metal 2 and rises to the comparator's input over the vss riser on metal 1. The reset switch's node joins the output track on metal 2 beside the switch, so the metal 4 over the switch stays free for the drops to its gates. No signal crosses a MIM on metal 3. The extraction gives vcap 26.7 fF of wiring, 9.9 fF of it to vss, 0.12 fF to reset, 0.14 fF to reset_b and 0.40 fF and 0.38 fF to div0 and div1, which are static. The replica node has 16.9 fF of wiring, of which 0.11 fF to sel_b and 0.10 fF to sel (the gates of its own sampling switch) and 0.005 fF to ready_b. vcap has 1.84 fF to iref, as before the fold (finding L11). These figures come from build/extracted/filter_cell.spice of the run of 2026-12-22.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Side
     - y (um)
   * - vss
     - metal 1
     - left
     - 0.22 to 0.72
   * - ssn
     - metal 2
     - left
     - 0.87 to 1.13
   * - iref
     - metal 2
     - left
     - 2.75 to 3.07
   * - vth
     - metal 2
     - left
     - 20.74 to 21.06
   * - xsel, ysel
     - metal 3
     - left
     - 28.89 to 29.22, 29.52 to 29.85
   * - vdd
     - metal 1
     - left
     - 33.84 to 34.07
   * - ack, pass, passen
     - metal 3
     - left
     - 34.16 to 34.49, 34.79 to 35.12, 35.42 to 35.75
   * - div0, div1
     - metal 2
     - right
     - 0.67 to 0.93, 3.31 to 3.57
   * - vrs
     - metal 3
     - right
     - 4.70 to 5.03
   * - vbp, vbn
     - metal 2
     - right
     - 19.24 to 19.56, 20.74 to 21.06

Each port has one pin on one side. The pattern in which cells abut in the 8x8 array, with the row-shared nets passing through the cell to both sides and the column select through its top and bottom, is not drawn yet. It belongs to the array's release, which signoff/pending holds as filter_array.

Cost of the testbenches
-----------------------

One run of each testbench at tt on the extracted folded cell takes the CPU time below (``signoff sim signoff/filter_cell.toml BENCH --corner tt --samples 0`` of 2026-12-22, timed with /usr/bin/time, which counts the 1 to 2 s of setting up the netlist too).

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs in signoff run
     - CPU per run at tt (s)
   * - comparator
     - 128
     - 8.9
   * - window
     - 128
     - 6.4
   * - pattern
     - 128
     - 3.2
   * - droop and droop_untied
     - 8 each
     - 3.2 each
   * - division
     - 8
     - 3.0
   * - reset
     - 8
     - 2.6

The comparator testbench took 21.4 s per run before its trials moved vrs with ``alter`` instead of ``alterparam`` and ``reset`` (13.1 s), and before its timing grid's corners were spaced evenly (9.1 s). Both changes left the figures equal within 0.002 ns and 0.0001 mV at tt. The window testbench takes steps of up to 5 us in its idle discharge (1 us before), the pattern testbench 20 us (5 us) and the droop testbench's hold 1 ms (200 us), and the reset testbench reads its 10 ps grid with ``linearize`` from steps of up to 100 ps. On the schematic at tt, ss_hot and ff_cold, with two mismatch samples each, these moved dt_us by at most one final bracket (0.056%), margin_mv by 0.016 mV, leak_pa by 0.02% and settle_ns by 0.015 ns. The tables of this datasheet come from the run of commit 9f45ddc, before these time steps and the comparator's grid changed.

With "rc" parasitics each run takes 10 to 13 times as long (window 225 s, pattern 44 s and droop 60 s at tt on the first extracted cell), which no CI run on two cores could hold. The cell's rows therefore run on the "c" extraction (capacitance only). Wire resistance hardly matters here: the node currents are nA, and the comparator's fastest nodes move in ns through wires of a few kohm at most and tens of fF.
One run of each testbench at tt on both extractions of the committed cell (``signoff sim signoff/filter_cell.toml BENCH --corner tt --samples 0``, and the same on a copy of the configuration with "rc" for the cell) reads as follows.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - "c"
     - "rc"
   * - window dt_us (us)
     - 97.76
     - 96.60
   * - pattern margin_mv (mV)
     - 109.6
     - 109.1
   * - comparator offset_mv (mV)
     - 12.11
     - 12.10
   * - comparator delay_pass_ns, delay_reject_ns (ns)
     - 7.69, 12.53
     - 8.58, 0
   * - droop capacitance_ff (fF)
     - 182.6
     - 186.0
   * - droop_untied leak_pa (pA)
     - 0.008
     - 0.029

The window moves by 1.2% and the offset and margin by less than 0.5 mV. The decision delays differ most: with wire resistance the reject sign shows no glitch and the pass sign takes 0.9 ns longer, so delay_ns reads 8.58 ns against 12.53 ns, and the "c" extraction is the more pessimistic of the two for this row.

The whole ``signoff run signoff/filter_cell.toml`` of 2026-12-22 on the folded cell took 4 min 7 s on 8 cores and 28.4 CPU minutes, of which the spec check took 223 s and the faults 23 s.

Logic cells
-----------

The gates are drawn at 0.5 um length without taps, each with its PMOS over its NMOS and every finger at most 1 um wide. They stand side by side in two rows that share one n-well and the vdd rail between them: the lower row stands on a p-tap strip under its vss rail, the upper row is flipped under a second one, and one n-tap strip runs under the vdd rail. The strips reach every diffusion within 1.5 um and are the rows' only ties. The contacted diffusion beside a gate is 0.34 um wide, so that neighbouring pins sit at a 0.42 um pitch and each can take a via2 at any height. Each signal pin is a metal 2 column of its own.

The gate row (gate_row, 15.38 um x 10.90 um) is the signed-off cell: one gate of each kind, the inverter, the delay stage and the NAND in the lower row and the latch, the tri-state driver and the starved inverter in the upper row, with every port on a pin. Its netlist holds the gates' subcircuits, which the filter cell's netlist uses too. The gates alone have netlists only.

.. list-table::
   :header-rows: 1

   * - Gate
     - NMOS (um)
     - PMOS (um)
     - Function
   * - inverter
     - 1
     - 2, as two fingers
     - out = NOT in
   * - delay_inverter
     - 0.42 x 2
     - 0.42 x 2
     - slow stage of the comparator's 2 ns delay
   * - nand2
     - 1, in series
     - 1
     - out = NOT (a AND b)
   * - tristate
     - 1, in series
     - 2, in series, each as two fingers
     - out = NOT in while en is high, floating otherwise
   * - latch
     - 1
     - 1
     - qb = NOT d while en is high, holding while en is low
   * - starved_inverter
     - 0.42, in series with 0.42 x 4 on bias
     - 1
     - out = NOT in, falling about 4.6 ns after in rises with bias at vbn and a NAND input as its load

The NAND, the tri-state driver and the latch were halved from 2 um devices (4 um for the driver's PMOS) so that the rows fit the cell's height. The rows are routed on the metal above the gates, not in a channel between them (see Layout of the filter cell).

The filter cell uses a NAND and an inverter for sel and sel_b, the starved inverter for sel_hold, an inverter on ack, two NAND gates latching the reset and an inverter driving the switch, an inverter for passen, the latch (transparent while passen is low) and the tri-state driver on pass. The unit tests run every gate inside the signed-off gate row in ngspice at tt on the built netlists and check each truth table, the tri-state driver's floating output, the latch's hold and the starved inverter's slow fall (4.6 ns against 0.17 ns for its rise, in the run of the unit tests of 2026-12-22; it was 8.3 ns while its load was a 2 um NAND input). They also release the filter cell's schematic with ack falling 10 ns after xsel and together with it, at vth = 0.5 V and at vth = 0.9 V with vrs = 1.15 V, and check that the node holds vrs within 3 mV (it holds within 0.75 mV to 2.73 mV, the largest at vth = 0.9 V, where it held within 1.3 mV before the gates were halved) and that the switch stays closed about 6.1 ns after sel falls (11 ns before).
