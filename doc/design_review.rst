Design review of the filter cell
================================

The plan of the filter cell was reviewed once, before any design work, from the requirements and the plan alone. Three readings each hunted one kind of failure through the whole design: normal operation, limits and mode changes, and the budgets. Every finding was worked out from the kit's model numbers, and nothing was simulated. The plan was then changed as each fix below says, and no requirement was eased. R1 was found by all three readings.

Today the cells mim_array, mirror and diff_pair are drawn and pass DRC, LVS, extraction, the LEF check and the rebuilt check in the signoff run. No testbench of the specification exists yet, only the mirror bench that characterises the drawn mirror, and no row of the specification is met, so most findings are not covered yet. When you land one of the parts named in the last column, replace its entry with the run that now covers the finding.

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
     - Not yet. The pattern testbench at every corner, where e1 meets the node at its floor, comes with the issue "Pattern, window and droop benches on the cell's schematic". The case ssn = vth - 0.2 V comes with the corner-crossing study (unbuilt:study:corner_crossings).
   * - R2
     - High
     - The first plan counted 165 fF on the node, of which 80 fF is gate capacitance that exists only while the comparator is powered. The window is set by the charge that the node gives up, so with the MIM of that plan dT came to about 77 us at ff_cold, below the 80 us minimum of window_mean.
     - The MIM array is sized until the window testbench reads 100.6 us at tt, which is expected near 130 fF of MIM, and the corner budget is worked on charge. The drawn mim_array (four units of 3.9 um x 3.9 um) is the starting size.
     - Not yet. window_mean at all eight corners and the sizing of the MIM come with the issue "Pattern, window and droop benches on the cell's schematic".
   * - R3
     - High
     - From the idle state the first stage must recharge the gate line of its load (70 fC to 90 fC from the 10 uA tail), and its output always starts from the same side. A decision at 10 mV then takes 25 ns to 55 ns, against the 20 ns of comparator_delay.
     - A switch holds the load gate line at vbn while the cell is idle and opens at select. The loads are about 2 um x 8 um. The target is 12 ns at ss_hot on the schematic, and a regenerative latch is added after the first stage if that is missed. The delay testbench takes every decision from an idle cell.
     - Not yet. comparator_delay at all eight corners comes with the issue "Reset switch, logic and comparator, with the cell's schematic and the comparator rows".
   * - R4
     - High
     - A bisection cannot report a point outside its bracket. The first window testbench halved 8 times to a resolution of 0.1%, so its bracket was only 26% wide. The mirror_ratio_doubled copy (dT about 50 us) would have read the lower end, near 88 us, and passed window_mean. An offset outside its bracket would likewise give a sigma near zero.
     - The window testbench first checks 25 us (must pass) and 250 us (must reject), prints the failing end as dt_us if one fails, and then halves 12 times. The comparator testbench first checks that -30 mV and +30 mV decide opposite ways, and prints no figure if they do not, so the run fails.
     - Not yet. The tests of the window bisection on stand-in cells just under 25 us and just over 250 us come with the issue "Pattern, window and droop benches on the cell's schematic". The matching tests of the offset bisection come with the issue "Reset switch, logic and comparator, with the cell's schematic and the comparator rows". The fault mirror_ratio_doubled is still unbuilt, because it needs the window testbench.
   * - R5
     - High
     - The first comparator testbench reset the node to vth plus or minus 10 mV with the comparator powered. The tail is cut about 1 ns before the reset switch opens, so the stored level moved by -7 mV to +19 mV, and the 10 mV cases flipped or gave no result.
     - The node is reset with vth 0.6 V lower, so the Vcap-side input is off when the switch opens, as in use, and vth is then restored. The overdrive is counted from the testbench's own trip point. A half-size dummy driven by the inverted reset sits on the reset switch.
     - Not yet. The comparator testbench, with comparator_offset and comparator_delay, comes with the issue "Reset switch, logic and comparator, with the cell's schematic and the comparator rows".
   * - R6
     - Medium
     - The first spread budget took n UT as 27 mV at -40 C, but the model's nfactor and cit give n near 1.1 and n UT near 22 mV. window_spread then came to 6.4% to 7.0% at ff_cold against the 8% limit, and a sigma from 40 samples carries an error of about 11%. Doubling every unit would not fit in 40 um x 40 um.
     - M1 is a two-by-two series-parallel group of units, with the W/L of one unit and four times its area, which brings the budget to about 3.8% at the cold corner against a design target of 6.5%. The mirror is drawn this way, with M1 as two chains of two series units in the middle of the array and the reference units placed around it. A floorplan of the whole cell comes before its layout.
     - Not yet. window_spread at tt, ss_hot and ff_cold comes with the issue "Pattern, window and droop benches on the cell's schematic". The floorplan in the datasheet comes with the filter cell's layout.
   * - R7
     - Medium
     - At vrs = 1.21 V the NMOS reset switch keeps only 0.12 V of overdrive at ss_cold (Vt near 1.37 V with body effect), and at 1.3 V, still inside the first plan's range, it has none.
     - The testbenches use vth = 0.50 V and vrs = 1.11 V, and vrs must stay at or below 1.15 V at 2.7 V. The switch is sized so that the node settles within 1 mV in 50 ns at ss_cold, and the testbenches hold ack for 100 ns.
     - Not yet. The pattern and window testbenches at ss_cold come with the issue "Pattern, window and droop benches on the cell's schematic". The case vrs = 1.15 V comes with the corner-crossing study.
   * - R8
     - Medium
     - The node droops, so its slope is negative. A leak_pa taken from the signed slope met its single maximum only because it was negative, whatever the leak. A fixed 165 fF also misreads the leak at the capacitor corners.
     - The droop testbench prints C times the magnitude of the slope, with C measured in the same run as the charge drawn from vrs over a 0.1 V reset step.
     - Not yet. The droop row and the tests of the droop arithmetic on a falling, a rising and a still node come with the issue "Pattern, window and droop benches on the cell's schematic".
   * - R9
     - Medium
     - At iref = 20 uA the gate line of the mirror needs 2.83 V, above the 2.7 V supply. At 85 C the reference drains leak about 4 pA, which is more than an iref of 800 fA.
     - The iref range is stated as 10 pA (100 fA below 40 C) to 0.3 uA, narrower than the 100 fA to 20 uA of the reference design ("Design of a Spatiotemporal Correlation Filter for Event-based Sensors", section III). The drain switches of the reference groups must drop less than 10 mV at 0.3 uA, and they are drawn at 2 um x 0.5 um.
     - The drop across the quad's two series switches at 0.3 uA and N = 8 is printed by the mirror bench, at most 3.6 mV (ss_cold) over the eight corners on the extracted netlist (``signoff sim signoff/filter_cell.toml mirror``). No row reads it, so it runs only on request. Both ends of the range come with the corner-crossing study. The sweep of dT against I1 for the datasheet is not assigned to any part yet.
   * - R10
     - Medium
     - The testbenches need about 5,000 handshakes and 400 ngspice starts. At 1 core-second per handshake CI would end near 60 to 65 minutes on 2 cores, at or over its 60-minute limit.
     - Each window trial ends at the second event's passen. The cost per handshake is measured on the first extracted netlist and recorded per testbench. If CI passes 45 minutes, the idle stretches get a larger maximum time step first, and rows, corners and samples stay as they are.
     - Not yet. The issue "Pattern, window and droop benches on the cell's schematic" records the CPU time of one run of each testbench at tt and of the whole signoff run. Those testbenches run on the schematic, so the cost on the first extracted netlist can be measured only once the filter cell's layout exists.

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

Fault guard_ring_removed
------------------------

The n-well of diff_pair has no tie but its n-tap ring. The fault guard_ring_removed drops that ring from the layout generator and keeps the well, so the PMOS bodies float. In the signoff run the patched copy fails LVS, which reports the PMOS bodies on an unmatched well net of the layout, and the clean design passes.
