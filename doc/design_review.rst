Design review of the filter cell
================================

The plan of the filter cell was reviewed once, before any design work, from the requirements and the plan alone. Three readings each hunted one kind of failure through the whole design: normal operation, limits and mode changes, and the budgets. Every finding was worked out from the kit's model numbers, and nothing was simulated. The plan was then changed as each fix below says, and no requirement was eased. R1 was found by all three readings.

Today the cells mim_array, mirror, diff_pair, reset_switch, the gate cells and the comparator are drawn and pass DRC, LVS, extraction, the LEF check and the rebuilt check in the signoff run. The filter cell exists as a schematic, and the rows of the pattern, window, comparator and droop testbenches are met on it. The findings that need the cell's layout or the corner-crossing study are still open. When you land one of the parts named in the last column, replace its entry with the run that now covers the finding.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 32 23

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - High
     - When the comparator is powered, the channel of the Vcap-side input forms and moves Vcap by about 0.12 V at balance, and by up to 0.25 V with the node at its floor near ssn. With ssn = 0.4 V and vth = 0.5 V the floor then reads above vth, and the first event after a pause is passed.
     - The input pair is short and wide and works in moderate inversion (diff_pair is drawn at 20 um x 1 um per side). vth reaches the comparator through a replica node, which is a matched MIM array and a copy of the reset switch that samples vth while the cell is idle and opens at select, so both inputs take the same kick at balance. vth must stay at least 0.2 V above ssn, and the budget keeps a margin of 50 mV at the floor after the kick.
     - pattern_corners at all eight corners and pattern_yield at tt, ss_hot and ff_cold, on the filter cell's schematic, where e1 meets the node at its floor, 200 mV below vth. e1 is rejected in every run (``signoff run signoff/filter_cell.toml``, items pattern_corners/schematic and pattern_yield/schematic). After the kick of the comparator's power-up, e1's node lies 136 mV (tt), 145 mV (ss_hot) and 139 mV (ss_cold) below the sampled vth without mismatch (``signoff sim signoff/filter_cell.toml pattern --schematic``), against the 50 mV of the budget. The least margin of the three events falls on e3 instead (W4). The case ssn = vth - 0.2 V comes with the corner-crossing study (unbuilt:study:corner_crossings).
   * - R2
     - High
     - The first plan counted 165 fF on the node, of which 80 fF is gate capacitance that exists only while the comparator is powered. The window is set by the charge that the node gives up, so with the MIM of that plan dT came to about 77 us at ff_cold, below the 80 us minimum of window_mean.
     - The MIM array is sized until the window testbench reads 100.6 us at tt, which is expected near 130 fF of MIM, and the corner budget is worked on charge. The units are now 4.06 um x 4.06 um (141.8 fF), from the first 3.9 um.
     - window_mean at all eight corners on the filter cell's schematic: 100.34 us at tt, and 87.87 us (ff_hot) to 118.58 us (ss_cold) over the corners (``signoff run``, item window_mean/schematic). ss_cold keeps 1.4 us of margin, and the layout's wiring will lengthen every window, so the MIM is sized again on the extracted cell.
   * - R3
     - High
     - From the idle state the first stage must recharge the gate line of its load (70 fC to 90 fC from the 10 uA tail), and its output always starts from the same side. A decision at 10 mV then takes 25 ns to 55 ns, against the 20 ns of comparator_delay.
     - A switch holds the load gate line at vbn while the cell is idle and opens at select. The loads are about 2 um x 8 um. The target is 12 ns at ss_hot on the schematic, and a regenerative latch is added after the first stage if that is missed. The delay testbench takes every decision from an idle cell.
     - comparator_delay at all eight corners, on the filter cell's schematic, with every decision taken after 100 us of idle. The slowest decision takes 7.50 ns (sf) and 6.00 ns at ss_hot (``signoff run signoff/filter_cell.toml``, item comparator_delay/schematic), under the 12 ns target without a latch. C7 below gives the figures with the comparator's own layout extracted. The holds as first sized were too weak, which C4 below records. The rows on the extracted cell come with its layout.
   * - R4
     - High
     - A bisection cannot report a point outside its bracket. The first window testbench halved 8 times to a resolution of 0.1%, so its bracket was only 26% wide. The mirror_ratio_doubled copy (dT about 50 us) would have read the lower end, near 88 us, and passed window_mean. An offset outside its bracket would likewise give a sigma near zero.
     - The window testbench first checks 25 us (must pass) and 250 us (must reject), prints the failing end as dt_us if one fails, and then halves 12 times. The comparator testbench first checks that -30 mV and +30 mV decide opposite ways, and prints no figure if they do not, so the run fails.
     - Tests of the window testbench on stand-in cells whose window lies at 24.5 us and 252 us (the failing end is printed, 25 and 250), at 25.5 us and 249 us, and inside the bracket (within 0.06 us of the hand value). The comparator testbench checks its ends, and tests run it on stand-in cells whose trip points lie 0.5 mV outside either end (no figure is printed) and inside the bracket (the offset reads within 0.2 mV of the stand-in's). The fault mirror_ratio_doubled is caught by window_mean, which reads 38.98 us to 54.03 us on the schematic of the patched copy.
   * - R5
     - High
     - The first comparator testbench reset the node to vth plus or minus 10 mV with the comparator powered. The tail is cut about 1 ns before the reset switch opens, so the stored level moved by -7 mV to +19 mV, and the 10 mV cases flipped or gave no result.
     - The node is reset with vth 0.6 V lower, so the Vcap-side input is off when the switch opens, as in use, and vth is then restored. The overdrive is counted from the testbench's own trip point. A half-size dummy driven by the inverted reset sits on the reset switch.
     - The comparator testbench (benches/comparator.sp), which resets with vth 0.6 V lower, restores vth and decides after 100 us of idle. Two more disturbances of the stored level were found in its first runs and are C2 and C3 below. D1 below then found the stored level still moving with the release as used, and the reset is now held about 10 ns past sel. The testbench reports the offset against the level actually held on the node (D2).
   * - R6
     - Medium
     - The first spread budget took n UT as 27 mV at -40 C, but the model's nfactor and cit give n near 1.1 and n UT near 22 mV. window_spread then came to 6.4% to 7.0% at ff_cold against the 8% limit, and a sigma from 40 samples carries an error of about 11%. Doubling every unit would not fit in 40 um x 40 um.
     - M1 is a two-by-two series-parallel group of units, with the W/L of one unit and four times its area, which brings the budget to about 3.8% at the cold corner against a design target of 6.5%. The mirror is drawn this way, with M1 as two chains of two series units in the middle of the array and the reference units placed around it. A floorplan of the whole cell comes before its layout.
     - window_spread at tt, ss_hot and ff_cold on the filter cell's schematic: 1.86%, 1.71% and 2.26% from 40 samples (``signoff run``, item window_spread/schematic). The floorplan in the datasheet comes with the filter cell's layout.
   * - R7
     - Medium
     - At vrs = 1.21 V the NMOS reset switch keeps only 0.12 V of overdrive at ss_cold (Vt near 1.37 V with body effect), and at 1.3 V, still inside the first plan's range, it has none.
     - The testbenches use vth = 0.50 V and vrs = 1.11 V, and vrs must stay at or below 1.15 V at 2.7 V. The switch is sized so that the node settles within 1 mV in 50 ns at ss_cold, and the testbenches hold ack for 100 ns.
     - pattern_corners and window_mean at ss_cold on the filter cell's schematic (correct, and 118.58 us), with 100 ns of ack in both testbenches, and reset_settling at 15.7 ns at worst (ss_hot) on the extracted reset switch and capacitor. The case vrs = 1.15 V comes with the corner-crossing study.
   * - R8
     - Medium
     - The node droops, so its slope is negative. A leak_pa taken from the signed slope met its single maximum only because it was negative, whatever the leak. A fixed 165 fF also misreads the leak at the capacitor corners.
     - The droop testbench prints C times the magnitude of the slope, with C measured in the same run as the charge drawn from vrs over a 0.1 V reset step.
     - droop at all eight corners on the filter cell's schematic, 0.053 pA to 0.071 pA, with C read in the same run (164.8 fF to 213.0 fF). Tests of the droop testbench on stand-in cells leaking 20 pA, 1.1 pA, 0.9 pA, -1.1 pA (a rising node) and 0.05 pA read each leak within 3% as a positive figure, and a still node reads under the 1.1 fA that gmin leaks (S2 of the second reading). The schematic has no drain junctions, so W2 below applies.
   * - R9
     - Medium
     - At iref = 20 uA the gate line of the mirror needs 2.83 V, above the 2.7 V supply. At 85 C the reference drains leak about 4 pA, which is more than an iref of 800 fA.
     - The iref range is stated as 10 pA (100 fA below 40 C) to 0.3 uA, narrower than the 100 fA to 20 uA of the reference design ("Design of a Spatiotemporal Correlation Filter for Event-based Sensors", section III). The drain switches of the reference groups must drop less than 10 mV at 0.3 uA, and they are drawn at 2 um x 0.5 um.
     - The drop across the quad's two series switches at 0.3 uA and N = 8 is printed by the mirror bench, at most 3.6 mV (ss_cold) over the eight corners on the extracted netlist (``signoff sim signoff/filter_cell.toml mirror``). No row reads it, so it runs only on request. Both ends of the range come with the corner-crossing study. The sweep of dT against I1 for the datasheet is not assigned to any part yet.
   * - R10
     - Medium
     - The testbenches need about 5,000 handshakes and 400 ngspice starts. At 1 core-second per handshake CI would end near 60 to 65 minutes on 2 cores, at or over its 60-minute limit.
     - Each window trial ends at the second event's passen. The cost per handshake is measured on the first extracted netlist and recorded per testbench. If CI passes 45 minutes, the idle stretches get a larger maximum time step first, and rows, corners and samples stay as they are.
     - The datasheet records the CPU time of one run of each testbench at tt on the schematic (comparator 13.8 s, window 9.1 s, pattern 3.3 s, droop 3.4 s) and the whole signoff run (74 CPU minutes). About 5.5 s of each run is the loading of the kit's models, which no time step can shorten. The cost on the extracted netlist comes with the filter cell's layout.

Findings after the review
-------------------------

The first simulation of the drawn mirror found one more case, which the plan did not foresee.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 32 23

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R11
     - Medium
     - M1 is built as two chains of two units, so its W/L equals one unit's, but in the kit's models a chain does not carry the current of one unit of twice the length. At I1 = 1 nA the mirror bench reads I1 2.2% (ff_cold, ss_cold) to 6.6% (ss_hot, ff_hot) above iref / N, and 5.9% at tt, against the 2% that the window budget allows for the mirror. The error is the same at N = 1, 2, 4 and 8, so the switches do not cause it.
     - None in the mirror. A bank of chains would give the same structure on both sides but needs four times the reference area. The MIM is sized on the window at tt, which takes up the typical part. What remains over temperature makes I1 relatively smaller when cold, so it lengthens the cold windows, where window_mean has its smallest margin.
     - The mirror bench in every signoff run (rows mirror_division_n1 to mirror_division_n8), and a test that repeats its tt point with M1 built again from kit devices. window_mean at all eight corners comes with the issue "Pattern, window and droop benches on the cell's schematic".

Second reading of the plan
--------------------------

A second reading of the plan and the specification found four cases, each worked out on paper. Every one held for the plan as it then stood.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 32 23

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - High
     - Holding the load gate line at vbn while idle ties vbn to the drain of the load's diode device, so every idle cell sinks about half of the 5 uA vbn bias. In the 8x8 array one vbn source would feed 64 cells and collapse, and idle_na, which read vdd alone, would not show it.
     - Switches in the loads' sources open while the cell is idle, so vbn drives gates only, and idle_na sums the currents drawn from vdd, vbp, vbn, vrs and vth. The comparator is drawn this way.
     - An operating point of the idle filter cell schematic draws 2 pA from vbn at tt, 28 pA at ss_hot and 162 pA at ff_hot (a run of the comparator testbench's bias with the cell idle, outside CI). idle_na and the idle_current row come with the droop testbench.
   * - S2
     - High
     - A droop slope taken between 10 ms and 100 ms reads near zero for a node that leaks 20 pA, because that node reaches its floor in about 9 ms. Any constant leak above about 9 pA reads under 1 pA and passes both droop rows.
     - leak_pa is C times 0.1 V over the time of the first 0.1 V move after the switch opens, or C times the move over 100 ms if it moves less.
     - Not built yet. The droop testbench and its tests on stand-ins leaking 20 pA, 1.1 pA and 0.9 pA come with the issue "Pattern, window and droop benches on the cell's schematic". Its rows stand in signoff/pending.
   * - S3
     - Medium
     - The 1 pA droop row is meant to keep a 100 ms window within 10%, but that window needs I1 = 1.0 pA, so 1 pA of leak halves it.
     - The project's own row droop_target holds leak_pa at 0.1 pA or less at every corner of 27 C and below, and droop_target_hot prints it at 85 C, where the junctions alone leak about 0.5 pA.
     - Not built yet. Both rows are written in signoff/filter_cell.toml and read the droop testbench, which is not written yet, so they stand under the droop row of signoff/pending.
   * - S4
     - Medium
     - Every testbench runs at N = 8, where all reference groups are on, so switches stuck on or div bits swapped would pass every row and LVS, and a user at N = 1 would get a window eight times too long.
     - The project's own rows mirror_division_n1 to mirror_division_n8 hold the mirror testbench's error at each div code within plus or minus 10% at every corner, and the fault div_bits_swapped exchanges div0 and div1 at the mirror's drain switches.
     - The rows pass at every corner on the extracted mirror (2.2% to 6.6%), and the fault fails mirror_division_n2 (I1 reads iref / 4). The same check through the filter cell's own div pins needs the cell's layout.

Findings of the comparator's design
-----------------------------------

The comparator, the reset switch and the logic were designed on the kit's models with the comparator testbench, and these cases came up on the way. Each was found by a simulation or a test, and each fix was checked with the testbench again.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 32 23

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - High
     - diff_pair with 2, 6, 10 or 14 fingers per side drew an odd group of side-a fingers whose last finger had its drain on the tail, so it conducted nothing. With 6 fingers side a had 4 working fingers against 6 on side b, and with 2 it had none. LVS passed, because the schematic came from the same pattern.
     - At first the counts other than multiples of 4 were refused. Now the row alternates tail and drain, and an outer group of an odd number of fingers starts and ends on side a's drain next to the dummies, so every even count from 2 to 16 is drawn common-centroid. A finger width off the grid is refused with one line, where it was rounded before.
     - A test of every even count from 2 to 16 that checks each finger of each side lies between tail and its own drain and that the centroids meet, and the size cases switch_grid_a (6 fingers), switch_grid_b (10) and switch_grid_d (2) in ``signoff run signoff/sizes.toml``.
   * - C2
     - High
     - When a selected cell is released, the first-stage output on the vcap side swings from near 0 V to vbn as its hold engages, and couples through the pair's gate-drain overlap into the node. The reset switch opened first, so every reset level rose by about 24 mV at tt, and in the testbench the -30 mV end of the bracket passed.
     - The holds engage as soon as sel falls (ready = sel AND sel_delayed), and the reset switch was gated with sel_delayed, which falls about 2 ns after sel, so that the swing lands while the switch still holds the node at vrs. D1 below found 2 ns too short, and the switch is now held for about 10 ns.
     - The comparator testbench at every corner, and the release tests of the filter cell (see D1).
   * - C3
     - Medium
     - With the tail floating while idle, a step on the replica node couples through both halves of the pair into the node. Restoring vth by 0.6 V in the testbench moved the node by 7.6 mV at tt.
     - An NMOS clamps the tail to vbn while the cell is idle. Both drains sit at vbn too, so the clamp carries no current, and the tail also starts every power-up from the same level.
     - The comparator testbench at every corner, and the idle operating point of S1.
   * - C4
     - High
     - Holds of 0.42 um could not carry the loads' current during the hold, and with a 10 uA tail the holds opened before the tail had settled. Both outputs then fell together and the second stage flipped to pass for about 10 ns before a reject settled.
     - Holds of 2 um, and a tail of two source units (20 uA) that settles within the 2 ns of the delay stages. A longer delay (3 um and 4 um stages) was tried first and removed the glitch, but it made the pass decision slower by more than it saved.
     - comparator_delay at every corner. The glitch came back shorter with D1's stronger tail clamp, and a reject decision now settles within 5.4 ns to 7.5 ns at the eight corners (the pass sign within 3.2 ns to 4.9 ns). On the earlier sizing a longer hold delay took the glitch out but slowed the pass sign by more than it saved, so the delay was kept.
   * - C5
     - Medium
     - Forty mismatch samples of single devices give 14.2 mV um for the pfet_g5v0d10v5 and 9.6 mV um for the nfet_g5v0d10v5, against the 12 and 8.2 mV um of the budget. With the planned 30 um2 pair and 1 um x 2 um loads the offset sigma read 5.2 mV at tt, over the 5 mV of comparator_offset.
     - A pair of 48 um x 1 um per side in 12 fingers, and loads of 4 um x 4 um. The kick at the floor grows with the pair's area. With the node at ssn = 0.3 V the kick on the node exceeds that on the replica by 81 mV to 92 mV at tt, ss_hot, ff_cold and ss_cold, which leaves 112 mV to 125 mV of the 200 mV from ssn to vth, against the 50 mV of the budget (the testbench's trial at x = -0.2 V, run alone outside CI).
     - comparator_offset at tt, ss_hot and ff_cold, 3.40 mV to 3.45 mV on the schematic. The pattern testbench meets e1 at the floor at every corner, where the node lies 200 mV below vth before the kick, and rejects it in all 120 sampled runs.
   * - C6
     - Low
     - The delay was read between the simulator's time steps, which grow to several ns where nothing moves fast. A stand-in whose output switched 7 ns after select read 8.1 ns.
     - The timed trials switch on a grid of 0.125 ns breakpoints after the select edge.
     - The stand-in tests of the comparator testbench, which read the stand-in's delay within 0.2 ns. On the filter cell at tt, with a 1 um reset switch, the grid moved the delay from 8.75 ns to 8.84 ns, and a grid of 12.5 ps gave 9.00 ns.
   * - C7
     - Medium
     - With the comparator's own layout extracted ("rc") in place of its schematic, the slowest decision grew from 10.2 ns to 16.6 ns at ss_hot, 83% of comparator_delay before the rest of the cell's wiring. The wiring adds 30 fF to the tail and 24 fF and 21 fF to the load gate line and the first-stage output. Shorting every extracted resistor changed the figure by less than 0.3 ns, so the capacitance causes it.
     - The second stage's NMOS went from 2 um x 2 um to 1 um x 1 um, the same W/L, which takes about 9 fF of gate off the first-stage output. Its mismatch reaches the input divided by the first stage's gain.
     - comparator_delay on the schematic (7.50 ns at worst after D1's fix below). With the comparator extracted the slowest decision now takes 12.7 ns (ss_hot), 8.2 ns at tt (the comparator testbench with ``signoff extract``'s netlist, run outside CI, after D1's fix; before it, 15.0 ns at ff_hot). The rows on the extracted filter cell come with its layout, and shorter routes for the tail and the first stage are the next step if they are short of margin there.

Fault hunt on the revised comparator
------------------------------------

The comparator's sequencing and sizes above changed the plan, so the revised design was given, with the requirements and the plan, to one more reading that hunted faults and worked each case out with simulations of the filter cell's schematic. It found the five cases below. D1 was fixed and D2 with it. D3, D4 and D5 lie at the ends of the bias and supply ranges, outside the conditions of the specification's rows, and stay open for the corner-crossing study. Their figures were taken before the fix of D1, which changes neither the idle state nor the release of the holds.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 32 23

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - High
     - The level stored on the node depended on how the cell was released. At release the first-stage output swings up by about 1.3 V and lifts the node by about 50 mV through the pair's overlap, and the tail, held by a 0.42 um clamp, was still 0.3 V to 0.9 V above vbn when the switch opened 2 ns after sel. With ack falling 10 ns after xsel the node held 11 mV below vrs at tt, and with ack falling together with xsel, which the handshake allows, 29 mV above it, because the switch then opened on ack's edge before the swing had landed. At vth = 0.9 V and vrs = 1.15 V the error reached -44 mV, 18% of that window.
     - The reset switch closes on ack while the cell is selected and a NAND latch keeps it closed, whatever ack does, until sel_hold falls about 10 ns after sel. sel_hold comes from a starved inverter biased from vbn. The tail clamp is 2 um wide.
     - The release tests of the filter cell at tt (node within 0.8 mV to 1.3 mV of vrs for ack 10 ns after xsel and with it, and at vth = 0.9 V). Scratch runs at tt, ff_cold, ss_hot, ss_cold and ff_hot, at vth = 0.9 V, at 3.6 V and, at ff_cold, at both ends of the bias range kept it within 0.6 mV to 1.7 mV, with the switch opening 5 ns (top of the bias range) to 43 ns (bottom) after sel.
   * - D2
     - Medium
     - The comparator testbench reported the trip point against vrs, so the reset's own error entered offset_mv, and its reset with vth 0.6 V lower kept the tail lower than in use, which hid D1.
     - offset_mv is now the level held on the node 1 ns before the select edge, at the trip point, minus vth.
     - A stand-in test whose reset leaves the node 5 mV below vrs, where the testbench still reads the stand-in's own offset within 0.2 mV.
   * - D3
     - Medium
     - While idle the tail and both drains of the pair sit at vbn. With vbn raised by 20 uA into its diode against 10 uA into vbp, the vcap-side input inverts as the node approaches vth, and its 48 um2 gate adds to the node. The idle crossing of vth at I1 = 1 nA came 17% later at tt and 27% later at ss_hot. With both biases doubled together it came 3% to 4% later.
     - Still open. vbp and vbn should come from one reference at a fixed ratio, as the array's periphery is planned, and the window should be checked at both ends of the bias range.
     - The corner-crossing study (unbuilt:study:corner_crossings) and the window testbench.
   * - D4
     - Medium
     - At the bottom of the bias range (2 uA into vbp, 1 uA into vbn) the holds still open after a fixed 2 ns, before the 4 uA tail has settled, and a reject shows as pass for up to 25.7 ns at ss_hot, over the 20 ns of comparator_delay. The verdict at passen (30 ns) was still right.
     - Still open. The hold release should follow the bias, with a starved delay fed from vbp, or the second stage's hold should stay on until the tail has settled.
     - The corner-crossing study at the low end of the bias.
   * - D5
     - Low
     - At nominal bias, a first event after a pause at ff_cold with vth = 0.9 V, or at 3.6 V, gives a pass pulse of about 1 ns on cmp_out and so on the pass line, although the verdict at passen is reject.
     - Still open, with D4's fix.
     - The corner-crossing study.

The same reading found these cases sound: the kick at the floor (the replica stays 124 mV to 188 mV above the node, for ssn from 0 V to 0.7 V and five biases), the headroom of the tail at vth = 0.9 V, the comparator at 3.6 V and ff_cold, the idle current at ff_hot (162 pA to 216 pA from vbn and 1.1 nA to 1.4 nA from vdd per cell), the 35 ns reading of the verdict (within 0.7 mV of a 400 ns one), the testbench's reject delay of 0 (cmp_out never leaves the low side), the order of the replica's switch and dummy at select, and early, late, stuck or row-wide passen and ack, the last by reasoning from the netlist without a simulation.

Sizes inside the stated ranges
------------------------------

Eight descriptions drawn at random inside the README's ranges were built and signed off for DRC, LVS and the LEF check, and six failed. Each of those six, a description with every key at the low end and one with every key at the high end are now kept in tests/cases/sizes and signed off on every run of ``make test`` through ``signoff run signoff/sizes.toml``. Building and signing off the high end found Z4 to Z7.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - ID
     - Failing case
     - Fix
     - Covered by
   * - Z1
     - A mirror.switch_l that is an odd multiple of 5 nm centred the switch row half a grid step off, and the build stopped with a traceback (switch_grid_a to switch_grid_d).
     - The row's left edge is snapped to the grid after centring.
     - The four switch_grid cases.
   * - Z2
     - diff_pair with 2, 6 or 10 fingers per side was refused since C1.
     - The odd outer groups are drawn as C1 says.
     - switch_grid_a, switch_grid_b, switch_grid_d and mirror_wide_metal.
   * - Z3
     - A mirror unit wider than about 3.2 um joined its source columns to the source row with a block of metal 1 over 3 um wide, which needs 0.28 um to its neighbours (m1.3ab, met1.3a and met1.3b) and had less (mirror_wide_metal, switch_grid_b and switch_grid_c).
     - The joining bar is at most 3 um wide.
     - mirror_wide_metal, switch_grid_b, switch_grid_c and high.
   * - Z4
     - Where the replica capacitor reaches right of the sampling switch, the metal 2 from the switch's node to the capacitor's top plate crossed the tail's channel track and shorted the replica node to the tail (mirror_wide_metal, switch_grid_d).
     - The node now rises to metal 4 at the switch and runs to the plate on metal 4, as wide as its via pad.
     - mirror_wide_metal, switch_grid_d and the committed comparator, which changed by this route alone.
   * - Z5
     - Where the gate row ends left of the NMOS islands, as under a large replica capacitor, the joints from the vss rail missed the NMOS ring, and the ring reached vss only through the substrate (high).
     - The vss rail runs on over the NMOS ring.
     - high.
   * - Z6
     - A mirror with long units and its switches over M1 left the tops of its columns more than 15 um from the ring (LU.2), and so did a tall switch row. The committed description has its switches beside the array and passes.
     - The mirror draws a p-tap strip across its ring just above the array when the ring alone would leave either out of reach, and mirror.switch_w is at most 20 um.
     - high, with units of 100 um x 20 um and 20 um switches.
   * - Z7
     - Comparator transistors of 20 um under a 120 um replica capacitor lay up to 22 um from their ring (LU.2 and LU.3), because the capacitor lifts the ring's top side far above the islands. A finger of the pair over about 27 um is out of reach in the same way.
     - The comparator's widths are at most 10 um and a finger of the pair at most 26 um, each refused above that with one line.
     - high, with 10 um transistors under the largest capacitor, and switch_grid_d with 25.61 um fingers.
   * - Z8
     - Where the sampling switch is wide, its gate_b rose on metal 3 within 0.16 um of a column that drops from the gate row (m3.2 and met3.2 in two uniform draws).
     - gate_b jogs left on metal 2 until its metal 3 clears every drop column and the sel_b landing.
     - gate_b_column (the uniform draw with a 18.88 um x 5.555 um switch).
   * - Z9
     - The tie of the replica's bottom plate runs on metal 2 along the bottom of the NMOS ring, and with the risers of small transistors lowest the ring came within 0.115 um of the lowest channel track (m2.2 and met2.2 in two draws at the ends of the ranges).
     - The rings' bottom is lowered until the tie keeps 0.14 um from the lowest track. The committed comparator grew by 25 nm.
     - plate_tie (a draw with 0.42 um comparator transistors and the narrowest pair).
   * - Z10
     - With Z3's narrow bars, the bottom row of cuts of a wide source column at the array's ends had only the source row's metal 1 round it, short of the 0.06 um end enclosure of mcon (m1.5 and met1.5).
     - Each row of cuts on the source row gets its own metal 1 with the ends enclosed.
     - mirror_end_contact (a uniform draw with 74.41 um units, kept with 9.41 um units once the range stopped at 10 um).

After these fixes, eight more descriptions drawn with the seed 20261222 (uniform on the grid inside every range) passed DRC, LVS and the LEF check in a run of ``signoff run --only drc,lvs,lef`` outside CI. A further draw of sixteen, ten with every key at one end of its range chosen at random (seed 7311) and six uniform (seed 5527), failed in five cells and found Z8 to Z10. The three cases named in the table are kept in the size list, and the other descriptions of these draws are not. The pair_contact case (ct.4 in diff_pair) already passed on main before these fixes. The narrowing of gate_contact's row of mcons on long gates, added with the comparator, is the likely cure. Each case's capacitor array is also held to its hand-calculated capacitance at tt, so that the size list has a testbench row (sizes_capacitance, within 5% under and 10% over).

Findings of the window, pattern and droop testbenches
----------------------------------------------------

The testbenches were written as the plan's table defines them and run on the filter cell's schematic, and these cases came up. Each was found by a simulation, which is named.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 32 23

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W1
     - Medium
     - The window depends on the time since the previous event. From the idle cell the node waits at its floor and the middle node of M1's series chains falls to ssn. After the reset that node recharges over about 50 us, and the upper units carry more than I1 until it has. At tt the node falls to vth 101.5 us after an event from the idle cell, and 109.3 us after an event that came 60 us after the previous one (runs of the window testbench's circuit outside CI). The settled C (vrs - vth) / I1 gives 109.5 us.
     - Reduced, not removed. With the mirror's units shortened to 8 um for the cell's floorplan, the series node recharges faster, and the window testbench reads 82.05 us on the schematic against 86.36 us for C (vrs - vth) / I1, 5.0% short against 8.4% before. A mirror whose output transistor has no series node would remove the effect and lose the matching that the two-by-two group gives (R6). The datasheet states the effect.
     - test_window_matches_charge_over_current, which allows 5% and now passes (it was a listed miss with the 16 um units), and test_window_matches_the_fall_to_vth, which holds the testbench within 2% of the node's fall to vth. The dependence on the previous interval belongs with the sweeps of the datasheet.
   * - W2
     - Medium
     - The schematic gives its transistors no drain areas, so the droop testbench on the schematic leaves out the junction leakage of the node. It reads 0.053 pA to 0.071 pA at every corner, 85 C included, where the plan expects about 0.5 pA to 0.95 pA from the junctions.
     - The droop rows are now judged on the extracted cell, whose netlist carries the drain areas. It reads 1.78 pA (ss_hot) and 1.95 pA (ff_hot), of which about 1.05 pA is an extraction fault (L2).
     - droop, droop_untied, droop_target and droop_target_hot on the extracted filter cell.
   * - W4
     - Low
     - At ss_hot the window is 13% longer than the testbench's dT, so e3 comes at 1.33 times the cell's own window, with the node near 0.38 V. The power-up kick lifts the node by about 140 mV there and the replica by about 70 mV, so e3 is rejected with 52 mV to spare, and 34 mV in the worst of 40 samples. No row fails.
     - None. The margin is printed as margin_mv.
     - pattern_yield at ss_hot, and margin_mv in the datasheet.
   * - W3
     - Low
     - ``let`` in an ngspice control block takes ``>`` as output redirection, so the first versions of the window and pattern testbenches wrote the level to a file named half and compared nothing. The window testbench then treated a rejected 25 us end as passed.
     - Every comparison in a ``let`` uses ``gt``, and ``vector(3)``, which counts from 0, is multiplied by 0 before use.
     - The stand-in tests of both testbenches, which read both ends of the bracket and each verdict of the pattern.

A reading of the three testbenches by a helper that had not written them hunted faults with worked cases on stand-ins and on the schematic at tt. It found the cases below, and the fixes were checked with the stand-in tests.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 32 23

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - H1
     - Medium
     - A cell whose reset never closes, or whose reset charge does not pass through vrs, gave C = 0 and so leak_pa = 0, which meets both droop rows. A stand-in leaking 20 pA read 0.
     - No leak_pa is printed unless the step drew charge (C of at least 10 fF) and the node started the hold within 20 mV of vrs.
     - test_droop_of_a_node_never_reset_leaves_no_leak.
   * - H2
     - Medium
     - margin_mv compared vcap with the vth pin 1 ns before select, before the power-up kick moves both vcap and the sampled vth, so it read 162 mV at tt where the decisions kept 103 mV. With e2 moved to 1060 us, e2 was rejected and margin_mv still read +1.6 mV.
     - margin_mv compares vcap with the comparator's replica node 29 ns after select, just before passen.
     - test_pattern_reads_the_kicked_sample, on a stand-in whose sampled vth is kicked by 30 mV at select.
   * - H3
     - Medium
     - The idle current test loaded only vdd and vth, so a testbench that left out vbp, vbn and vrs passed it.
     - A test loads each of the five pins in turn with 1 nA.
     - test_idle_current_counts_each_pin.
   * - H4
     - Low
     - idle_na added the magnitude of each pin's mean current, so 0.72 nA from vdd into vbn counted twice.
     - A pin into which the cell gives current back counts as drawing none.
     - test_idle_current_counts_a_current_between_pins_once.
   * - H5
     - Low
     - A node that settles toward a level less than 0.1 V from its start (10 Gohm to 1.05 V, 6 pA at release) reads its average move over 100 ms, 0.098 pA, which meets droop_target. Such a node would never reach vth at I1 = 1 pA.
     - None. This is leak_pa as the plan defines it, and changing the figure is a change of the specification's testbench.
     - The listed miss test_droop_of_a_settling_node in tests/misses.md.
   * - H6
     - Low
     - The read times of the pattern and droop testbenches were written a second time in their control blocks, so moving an event would have moved the reads away from it.
     - Both read their events from the measured edges of xsel. The window testbench still places its first event at 1 us in both places.
     - The stand-in tests of both testbenches.

Findings of the filter cell's layout
------------------------------------

The filter cell was drawn from the signed-off cells and its rows were run on its extraction. These cases came up, each found by the run that is named.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 32 23

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - High
     - On the first extracted cell the droop testbench read C = 54 fF from the reset step, against 192 fF on the schematic and 141.8 fF of MIM alone. ``meas tran charge integ i(vmrs) from=1.9u to=2.9u`` returned 5.4 fC, while the running integral of the same current (``integ()``) gave 23.4 fC, and sub-intervals of the measure did not add up. On the schematic both agreed within 0.5%.
     - The testbench reads the charge off the running integral at the two times.
     - droop and droop_untied at every corner (C from 168.9 fF to 208.6 fF).
   * - L2
     - High
     - droop reads 1.78 pA at ss_hot and 1.95 pA at ff_hot against its 1 pA. Magic gives the reset switch's dummy, whose drain and source are both vcap, the whole node's diffusion on its source (as = 1.452 um2, ps = 12.08 um, which are M1's two drains and the switch's node diffusions together), while M1 and the switch fingers keep their own, so 2.65 um2 of junction is simulated where 1.45 um2 is drawn. The fault is the one of tied terminals in "Unexpected extraction" (RTimothyEdwards/magic, issue 237). Runs at ff_hot on edited copies of the netlist split the 1.95 pA into 1.05 pA of duplicate, 0.65 pA from M1's drains, 0.10 pA from M1's channel and 0.15 pA from the rest.
     - droop stays open with a reason that starts with "tool:". The own testbench droop_untied gives each tied transistor the smaller of its two sides on both and runs droop.sp again, and the own row droop_untied holds it to 1 pA. It reads 0.78 pA and 0.86 pA at the hot corners, under 0.01 pA elsewhere. Sharing one drain between M1's two chains would take about 0.3 pA more off and is not drawn yet.
     - droop_untied at every corner, and tests/test_droop_untied.py for the mending of the netlist.
   * - L3
     - High
     - With the 4.06 um MIM units that met the window at tt on the schematic, the extracted cell read 120.5 us at tt, over the row's 120 us, because the layout adds 27.5 fF of wiring to the node.
     - The MIM units are 3.45 um, sized on the extracted cell (97.8 us at tt, 87.4 us to 113.5 us over the corners).
     - window_mean at every corner.
   * - L4
     - Medium
     - The comparator's trip point lies 6.3 mV to 17.9 mV above vth on the extracted cell, against 0.4 mV to 6.9 mV on the schematic. The power-up kick divides over each input's node, and the layout adds wiring to vcap but little to the replica node, so the two kicks differ.
     - None yet. It shifts the window by 1% to 3%, inside the window rows. A replica node with vcap's capacitance (a larger replica MIM) would remove it.
     - window_mean and pattern_corners, which include it, and the trip points in the datasheet.
   * - L5
     - High
     - The cell is 65.38 um tall against the 40 um of cell_height. The comparator (26.84 um) and the mirror (15.97 um, after its units were shortened to 8 um) take 42.8 um one above the other, and the two gate rows with their channel 22.4 um.
     - None yet. The gate cells of the comparator and of the cell must share rows with one ring per row, and the comparator's band must fold beside its pair.
     - cell_height, open in signoff/pending with its figure.
   * - L6
     - High
     - The first generalised floorplan broke in 9 of the 12 size descriptions: the vrs wire was empty where the mirror is wider than the comparator, metal 3 came within 0.3 um of the MIM's plate (which, wider than 3 um, needs 0.4 um), a gate stack of reset_b sat 0.13 um from the reset buffer's other column, vbn rose into the comparator's own metal 3 in the low case and met the reset riser there, the upper row's vdd rail stopped short of its bridge, and sel_b's stack came within 0.3 um of a small replica plate. Found by ``signoff run`` of signoff/sizes.toml with the filter cells added.
     - The switch stands at the cell's right side and the cell widens to it. The MIM keeps 0.4 um and 1.34 um from the stacks. The upper row moves left until its columns clear the switch's risers and vbn's. vbn rises where its metal 3 finds room along its pin. The rails reach the supply bridges. sel_b lands on the comparator's own sel_b column on metal 3, which the comparator now marks as a pin.
     - signoff/sizes.toml, which now signs off every size case's filter cell (SIGNOFF PASS in a run outside CI).
   * - L7
     - Medium
     - With the filter cells added, the size list's DRC took 18 min (Magic) on the largest case, whose 100 um mirror units made a cell 2.7 mm wide, more than a CI run on two cores could add.
     - mirror.unit_w is limited to 10 um. M1's drains on the node leak about 0.3 pA per um of unit width at 85 C, so wider units only add leakage and width. high.toml takes 10 um, and gate_b_column and mirror_end_contact were brought to 9.985 um and 9.41 um, which keeps Z10's wide source column.
     - tests/test_bad_descriptions.py, which refuses 10.005 um with one line, test_limits at 10 um, and the size list.
   * - L8
     - Low
     - With "rc" parasitics each testbench run took 10 to 13 times as long as with "c" (window 225 s against 17 s at tt). The figures moved by about 1% (window 119.4 us against 120.5 us, pattern margin 49.0 mV against 46.0 mV, on the first extracted cell).
     - The filter cell's rows run on its "c" extraction, against the plan's "rc", so that CI holds its 60 minutes.
     - The comparison of one run of each testbench at tt in the datasheet.
   * - L9
     - Low
     - The comparator testbench re-read the netlist for each of its 13 trials (``alterparam`` and ``reset``), and its 0.125 ns timing grid cost more than all other trials together (21.4 s per run at tt).
     - Each trial moves vrs with ``alter``, and the grid's corners are evenly spaced 0.125 ns apart (9.1 s per run, figures equal within 0.002 ns at tt). A study of time steps also lengthened the idle steps of the window, pattern, droop and reset testbenches, each checked at three corners and two samples.
     - The comparator rows.

Fault guard_ring_removed
------------------------

The n-well of diff_pair has no tie but its n-tap ring. The fault guard_ring_removed drops that ring from the layout generator and keeps the well, so the PMOS bodies float. In the signoff run the patched copy fails LVS in diff_pair, whose report puts the PMOS bodies on an unmatched well net of the layout, and in the comparator and the filter cell that place the pair. The clean design passes. The comparator takes the pair's place from its n-well rather than from its ring, so that the patched copy still builds and reaches LVS.

Fault mirror_ratio_doubled
--------------------------

The fault mirror_ratio_doubled sets output_parallel to 4 in the description, which doubles M1's W/L, so I1 reads about 2 iref / N. The patched copy rebuilds the views, so the cell's layout has M1 doubled too. In the signoff run of the drawn cell the patched copy fails window_mean on the extracted netlist at every corner, 42.94 us (ff_hot) to 56.06 us, and the clean design passes it. On the schematic it had read 38.98 us to 54.03 us.

Fault div_bits_swapped
----------------------

The fault div_bits_swapped exchanges div0 and div1 at the gates of the mirror's drain switches, so that codes 01 and 10 trade their groups. In the signoff run the patched copy fails mirror_division_n2 at every corner, with I1 near iref / 4 (-46.8% to -48.6% with the 8 um units), and the clean design passes all four division rows. The rows still read the mirror bench on the extracted mirror. A bench that drives the filter cell's own div pins, which the plan asks for once the cell exists, is not written yet, so a wrong wiring of the cell's div pins to the mirror would pass.
