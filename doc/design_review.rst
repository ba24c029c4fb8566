Design review of the filter cell
================================

The filter cell is drawn from its description (39.99 um x 39.41 um) and extracted by signoff with capacitance only ("c"), and its testbenches run on that extraction. Every binding row is met there except droop, which fails at 85 C through a fault of Magic's extraction that counts the node's diffusion twice, and the own row droop_untied stands in for it (L2). The fold into 40 um x 40 um is the plan's fallback floorplan (K1).

The plan was first reviewed from the requirements and the plan alone. Three readings each hunted one kind of failure through the whole design (normal operation, limits and mode changes, and the budgets), every case was worked out from the kit's model numbers, and nothing was simulated. These are R1 to R10, and R1 was found by all three readings. The later findings came from simulations, tests, helpers' fault hunts and size draws, as each row names. Two more readings of the plan found S1 to S4 on paper and S5 to S7 with schematic sketches on the kit's models, and a reading of the plan's fold against the kit's decks, the generator's ring offsets and the bounding boxes of the built blocks found F1 to F5, with nothing drawn or simulated. K1 to K6 came from drawing the fold and signing off its size cases and limit cases, and P1 to P7 from one fresh reader who hunted faults in the first drawing of the fold with the requirements, on a copy of the project, with builds, sign-off of scratch configurations and testbenches on the extracted cell, and 180 random descriptions inside the ranges. The plan was changed as each fix says, and no requirement was eased.

Each cover in the last column is named so that you can repeat it. A row named there is a row of ``signoff run signoff/filter_cell.toml`` on the extracted filter cell at the corners that the row lists, and a fault is an item of the faults check of the same run. A test is named by its file under tests/ and its function, and the size cases are signed off by ``make signoff-sizes``. G1 to G4 are the faults that signoff patches into a copy of the design, which must fail where the row says while the clean design passes. When a cover that is not built yet lands, replace its entry with the run that now covers the finding.

Findings
--------

.. csv-table::
   :header: "ID", "Severity", "Failing case", "Fix (or the reason for none)", "Covered by"
   :widths: 5, 7, 33, 31, 24

   "R1", "High", "Powering the comparator forms the channel of the Vcap-side input and kicks Vcap by about 0.12 V at balance and by up to 0.25 V at the floor near ssn. With ssn = 0.4 V and vth = 0.5 V the floor then reads above vth, and the first event after a pause is passed.", "The input pair is short and wide and works in moderate inversion, and vth reaches the comparator through a replica node (a matched MIM array and a copy of the reset switch that samples vth while idle and opens at select), so both inputs take the same kick. vth must stay at least 0.2 V above ssn, and the budget keeps 50 mV at the floor after the kick.", "Rows pattern_corners and pattern_yield, in which e1 meets the node at its floor 200 mV below vth. The case ssn = vth - 0.2 V waits for the corner-crossing study (unbuilt:study:corner_crossings in signoff/pending)."
   "R2", "High", "The first plan counted 165 fF on the node, 80 fF of it gate capacitance that exists only while the comparator is powered. The window is set by the charge that the node gives up, so dT came to about 77 us at ff_cold, below the 80 us of window_mean.", "The MIM array is sized on the window testbench and the corner budget is worked on charge. The units are now 3.45 um, sized on the extracted cell (L3).", "Row window_mean."
   "R3", "High", "From the idle state the first stage must recharge its load gate line (70 fC to 90 fC from the 10 uA tail) and always starts from the same side, so a decision at 10 mV takes 25 ns to 55 ns against the 20 ns of comparator_delay.", "The load gate line is held at vbn while the cell is idle and released after select (S5, C4), and the delay testbench takes every decision from an idle cell. The regenerative latch held in reserve was not needed.", "Row comparator_delay, with every decision taken after 100 us of idle."
   "R4", "High", "A bisection never reports a point outside its bracket, and the first window testbench halved 8 times to 0.1%, so its bracket was only 26% wide. The mirror_ratio_doubled copy (dT about 50 us) would have read the lower end near 88 us and passed window_mean, and an offset outside its bracket would give a sigma near zero.", "The window testbench first checks that 25 us passes and 250 us rejects, prints the failing end as dt_us if one fails, and then halves 12 times. The comparator testbench first checks that -30 mV and +30 mV decide opposite ways and prints no figure if they do not.", "``test_timing_benches.py::test_window_inside_bracket``, ``test_window_outside_bracket_prints_the_end`` and ``test_window_just_inside_both_ends``, ``test_comparator_bench.py::test_trip_inside_bracket`` and ``test_trip_outside_bracket_leaves_no_figure``, and the fault mirror_ratio_doubled (G2)."
   "R5", "High", "The first comparator testbench reset the node to vth plus or minus 10 mV with the comparator powered, and the tail is cut about 1 ns before the reset switch opens. The stored level moved by -7 mV to +19 mV, so the 10 mV cases flipped or gave no result.", "The node is reset with vth 0.6 V lower, so that the Vcap-side input is off when the switch opens as in use, and vth is then restored. The overdrive is counted from the testbench's own trip point, and a half-size dummy driven by the inverted reset sits on the reset switch.", "Rows comparator_offset and comparator_delay (benches/comparator.sp), with the later fixes of C2, C3, D1 and D2."
   "R6", "Medium", "The first spread budget took n UT as 27 mV at -40 C where the model gives about 22 mV, so window_spread came to 6.4% to 7.0% at ff_cold against 8%, and a sigma from 40 samples carries about 11% of error. Doubling every unit would not fit in 40 um x 40 um.", "M1 is a two-by-two series-parallel group of units (one unit's W/L and four times its area), which brings the budget to about 3.8% at the cold corner against a design target of 6.5%. It is drawn as two chains of two units in the middle of the array with the reference units around it.", "Row window_spread at tt, ss_hot and ff_cold, 40 samples each."
   "R7", "Medium", "At vrs = 1.21 V the NMOS reset switch keeps only 0.12 V of overdrive at ss_cold (Vt near 1.37 V with body effect), and at 1.3 V, still inside the first plan's range, it has none.", "The testbenches use vth = 0.50 V and vrs = 1.11 V, vrs must stay at or below 1.15 V at 2.7 V, and ack is held for 100 ns. The switch is sized to settle within 1 mV in 50 ns at ss_cold.", "Row reset_settling on the extracted reset switch and MIM, and rows pattern_corners and window_mean at ss_cold. The case vrs = 1.15 V waits for the corner-crossing study."
   "R8", "Medium", "The node droops, so its slope is negative, and a leak_pa taken from the signed slope met its single maximum whatever the leak. A fixed 165 fF also misreads the leak at the capacitor corners.", "The droop testbench prints C times the magnitude of the slope, with C measured in the same run from the charge drawn over a 0.1 V reset step.", "``test_timing_benches.py::test_droop_reads_the_leak`` (stand-ins leaking 20 pA to 0.05 pA and a rising node, each read within 3%) and ``test_droop_of_a_still_node``, and rows droop and droop_untied."
   "R9", "Medium", "At iref = 20 uA the mirror's gate line needs 2.83 V, above the 2.7 V supply, and at 85 C the reference drains leak about 4 pA, more than an iref of 800 fA.", "The iref range is stated as 10 pA (100 fA below 40 C) to 0.3 uA, narrower than that of ""Design of a Spatiotemporal Correlation Filter for Event-based Sensors"" (section III). The drain switches of the reference groups (2 um x 0.5 um) must drop less than 10 mV at 0.3 uA.", "The drop drop_mv that ``signoff sim signoff/filter_cell.toml mirror`` prints, which no row reads. Both ends of the range wait for the corner-crossing study, and the sweep of dT against I1 is not assigned yet."
   "R10", "Medium", "The testbenches need about 5,000 handshakes and 400 ngspice starts, and at 1 core-second per handshake CI would end near 60 to 65 minutes on 2 cores, at or over its 60-minute limit.", "Each window trial ends at the second event's passen, the idle stretches take longer steps, and the cell's rows run on the ""c"" extraction (L8, L9). Rows, corners and samples stay as they are.", "The CPU time of one run of each testbench at tt on the extracted cell and of the whole ``signoff run signoff/filter_cell.toml -j 4``, recorded in the Filter cell datasheet, section Cost of the testbenches."
   "R11", "Medium", "M1's chains of two units have one unit's W/L, but in the kit's models a chain does not carry the current of one unit of twice the length. The mirror bench on the first drawn mirror read I1 2.2% to 6.6% above iref / N at 1 nA (5.9% at tt), alike at N = 1, 2, 4 and 8, against the 2% that the window budget allows for the mirror.", "None in the mirror, because a bank of chains on both sides would need four times the reference area. The MIM is sized on the window at tt, which takes up the typical part, and what remains lengthens the cold windows.", "``test_mirror_bench.py::test_matches_second_simulation``, which repeats the tt point with M1 built from kit devices, and row window_mean."
   "S1", "High", "Holding the load gate line at vbn while idle ties vbn to the drain of the load's diode device, so every idle cell sinks about half of the 5 uA vbn bias. One vbn source for the 64 cells of the array would collapse, and an idle_na that read vdd alone would not show it.", "Switches in the loads' sources open while the cell is idle, so vbn drives gates only, and idle_na sums the currents drawn from vdd, vbp, vbn, vrs and vth.", "The stretch row idle_current and ``test_timing_benches.py::test_idle_current_counts_each_pin``. idle_current is missed at ss_hot, ff_hot and sf, where the comparator's off transistors draw the current."
   "S2", "High", "A node that leaks 20 pA reaches its floor in about 9 ms, so a slope taken between 10 ms and 100 ms reads near zero. Any constant leak above about 9 pA read under 1 pA and passed both droop rows.", "leak_pa is C times 0.1 V over the time of the first 0.1 V move after the switch opens, or C times the move over 100 ms if the node moves less.", "``test_timing_benches.py::test_droop_reads_the_leak`` on stand-ins leaking 20 pA, 1.1 pA and 0.9 pA, and rows droop and droop_untied."
   "S3", "Medium", "The 1 pA droop row is meant to keep a 100 ms window within 10%, but that window needs I1 = 1.0 pA, so 1 pA of leak halves it.", "The own row droop_target holds leak_pa at 0.1 pA or less at every corner of 27 C and below, and the stretch row droop_target_hot prints it at 85 C, where the junctions alone leak about 0.5 pA.", "Rows droop_target and droop_target_hot."
   "S4", "Medium", "Every testbench runs at N = 8, where all reference groups are on, so switches stuck on or div bits swapped would pass every row and LVS, and a user at N = 1 would get a window eight times too long.", "The own rows mirror_division_n1 to mirror_division_n8 hold the error of I1 at each div code within plus or minus 10% at every corner. The fault div_bits_swapped must fail mirror_division_n2.", "Rows mirror_division_n1 to mirror_division_n8, which read benches/division.sp on the extracted filter_cell through its own div0 and div1 pins (S7), 2.87% to 7.87% over the corners in ``signoff run signoff/filter_cell.toml`` of 2026-12-22, and the faults div_bits_swapped and div_pins_swapped (G3, G4)."
   "S5", "High", "With the load sources open, the load channels empty during a long idle and at select take 40 fC to 46 fC from the released gate line, which falls by about 0.5 V, and the floating first-stage output can start on the wrong side. In the reading's schematic sketches a 10 mV reject settled in 19.5 ns at tt and 16 ns at ss_hot and ff_hot, against an aim of 12 ns before extraction.", "While idle the gate line and the first-stage output are both held at vbn through transmission gates, which carry no current because the sources are open. At select the source switches close first and the holds open about 2 ns later, and the testbenches load vbn with 5 pF.", "Row comparator_delay, with every decision taken from an idle cell."
   "S6", "High", "At 85 C the junctions on the node leak about 0.95 pA by the reading's estimate (two 2 um M1 drains, a 1 um switch and a 0.5 um dummy), so droop_target cannot hold at the hot corners and the 1 pA droop row keeps about 5% of margin before extraction.", "droop_target binds at 27 C and below, and droop_target_hot prints the hot corners as a stretch row. The node's junctions are kept small with a least-width reset switch and dummy, and a drain shared by M1's two chains is not drawn yet.", "Rows droop_untied, droop_target and droop_target_hot."
   "S7", "Medium", "The division rows read the mirror cell alone, so a filter cell that wired its div0 pin to the mirror's div1 would pass them, and LVS, pattern, window and comparator (all at code 11) and droop (iref = 0) would pass too.", "The division rows read benches/division.sp on the extracted filter_cell, which drives the cell's own div0 and div1 pins at the four codes with iref = N x 1 nA. The plan took I1 from the time of a 0.1 V fall with C from a reset step, which L10 and L11 showed to read high, so I1 is the current that the selected cell draws from vrs while ack holds the node there, at its operating point, and the node must then fall at least 50 mV in 20 us after the cell is deselected. A fault hunt on the first version of this bench found that a cell with M1 wired to vrs passed it, which the fall check now refuses. benches/mirror.sp stays for the mirror cell itself and agrees within 0.62 points at N = 8 (6.93% against 6.41% at tt).", "Rows mirror_division_n1 to mirror_division_n8, the fault div_pins_swapped (G4), and ``test_division_bench.py`` (stand-ins with a known error, with swapped pins, with the node 19 mV and 21 mV off vrs at the first and at the last code, never reset, with the discharge wired to vrs so that the node never falls, and no cell, and ``test_matches_mirror_bench`` on the built schematic at tt)."
   "C1", "High", "diff_pair with 2, 6, 10 or 14 fingers per side drew an odd group of side-a fingers whose last finger had its drain on the tail and conducted nothing (4 working fingers against 6 at 6 fingers, none at 2). LVS passed, because the schematic came from the same pattern.", "The row alternates tail and drain, and an outer group of an odd count starts and ends on side a's drain next to the dummies, so every even count from 2 to 16 is drawn common-centroid. A finger width off the grid is refused with one line.", "``test_diff_pair.py::test_every_finger_conducts_and_centroids_meet``, and the size cases switch_grid_a (6 fingers), switch_grid_b (10) and switch_grid_d (2)."
   "C2", "High", "At release the first-stage output on the vcap side swings from near 0 V to vbn as its hold engages and couples through the pair's overlap into the node, after the reset switch had opened. Every reset level rose by about 24 mV at tt in the comparator testbench, and the -30 mV end of its bracket passed.", "The holds engage as soon as sel falls, and the reset switch stays closed past sel (about 10 ns since D1), so the swing lands while the node is still held at vrs.", "Rows comparator_offset and comparator_delay, and the release tests of D1."
   "C3", "Medium", "With the tail floating while idle, a step on the replica node couples through both halves of the pair into the node, and restoring vth by 0.6 V in the comparator testbench moved the node by 7.6 mV at tt.", "An NMOS clamps the tail to vbn while the cell is idle, where both drains also sit, so the clamp carries no current and every power-up starts from the same tail level.", "Rows comparator_offset and comparator_delay."
   "C4", "High", "Holds of 0.42 um could not carry the loads' current, and with a 10 uA tail they opened before the tail had settled. Both outputs then fell together, and the second stage showed pass for about 10 ns before a reject settled.", "The holds are 2 um and the tail is two source units (20 uA), which settles within the 2 ns of the delay stages. A longer hold delay removed the glitch but slowed the pass decision by more than it saved, so a shorter glitch remains and the verdict latched at passen is right.", "Row comparator_delay, which times the slower sign with its glitch."
   "C5", "Medium", "Forty mismatch samples of single devices give 14.2 mV um for the pfet_g5v0d10v5 and 9.6 mV um for the nfet_g5v0d10v5, against 12 and 8.2 mV um in the budget. With the planned 30 um2 pair the comparator testbench read an offset sigma of 5.2 mV at tt, over the 5 mV of comparator_offset.", "The pair is 48 um x 1 um per side in 12 fingers and the loads are 4 um x 4 um. The larger kick at the floor still leaves 112 mV to 125 mV of the 200 mV from ssn to vth against the 50 mV of the budget (the comparator testbench's trial at x = -0.2 V, run alone outside CI).", "Row comparator_offset at tt, ss_hot and ff_cold, and rows pattern_corners and pattern_yield with e1 at the floor."
   "C6", "Low", "The delay was read between the simulator's time steps, which grow to several ns where nothing moves fast, and a stand-in whose output switched 7 ns after select read 8.1 ns.", "The timed trials switch on a grid of 0.125 ns breakpoints after the select edge, now evenly spaced (L9).", "``test_comparator_bench.py::test_trip_inside_bracket`` and ``test_slower_reject_is_taken``, which read the stand-in's delay within 0.2 ns."
   "C7", "Medium", "With the comparator's own layout extracted (""rc"") in the comparator testbench, the slowest decision grew from 10.2 ns to 16.6 ns at ss_hot. Shorting every extracted resistor moved it by less than 0.3 ns, so the wiring's capacitance causes it (30 fF on the tail, 24 fF and 21 fF on the load gate line and the first-stage output).", "The second stage's NMOS went from 2 um x 2 um to 1 um x 1 um at the same W/L, which takes about 9 fF of gate off the first-stage output.", "Row comparator_delay."
   "D1", "High", "The level stored on the node depended on the release, because the first-stage swing lifts the node by about 50 mV while the tail, held by a 0.42 um clamp, was still 0.3 V to 0.9 V above vbn when the switch opened 2 ns after sel. In the hunt's schematic runs the node held 11 mV below vrs at tt with ack falling 10 ns after xsel and 29 mV above it with ack falling together with xsel, and the error reached -44 mV at vth = 0.9 V and vrs = 1.15 V.", "The reset switch closes on ack while the cell is selected, and a NAND latch keeps it closed until sel_hold, from a starved inverter biased from vbn, falls about 10 ns after sel. The tail clamp is 2 um wide.", "``test_filter_cell.py::test_node_holds_vrs_after_release`` and ``test_switch_outlasts_the_select``, on the filter cell's schematic at tt."
   "D2", "Medium", "The comparator testbench reported the trip point against vrs, so the reset's own error entered offset_mv, and its reset with vth 0.6 V lower kept the tail lower than in use, which hid D1.", "offset_mv is the level held on the node 1 ns before the select edge, at the trip point, minus vth.", "``test_comparator_bench.py::test_offset_is_taken_from_the_held_level``, on a stand-in whose reset leaves the node 5 mV below vrs."
   "D3", "Medium", "While idle the tail and both drains of the pair sit at vbn, and with 20 uA into vbn's diode against 10 uA into vbp the vcap-side input inverts as the node nears vth. In the hunt's schematic runs before D1's fix the idle crossing of vth at I1 = 1 nA came 17% later at tt and 27% later at ss_hot, and 3% to 4% later with both biases doubled.", "None yet. vbp and vbn should come from one reference at a fixed ratio, as the array's periphery is planned, and the window should be checked at both ends of the bias range.", "The corner-crossing study (unbuilt:study:corner_crossings) with the window testbench, not built yet."
   "D4", "Medium", "At 2 uA (vbp) and 1 uA (vbn) the extracted cell decides after 20 ns at tt; a reject latched 30 ns after select reads pass.", "Bias range starts at 10 uA and 5 uA.", "None below it."
   "D5", "Low", "At nominal bias a first event after a pause at ff_cold with vth = 0.9 V, or at 3.6 V, gives a pass pulse of about 1 ns on cmp_out and so on pass, although the verdict at passen is reject.", "None yet.", "The corner-crossing study, not built yet."
   "W1", "Medium", "The window depends on the time since the previous event, because the middle node of M1's series chains falls to ssn while the cell idles and recharges over about 50 us after a reset. In runs of the window testbench's circuit outside CI the node fell to vth 101.5 us after an event from the idle cell and 109.3 us after one 60 us after the previous, against 109.5 us for the settled C (vrs - vth) / I1 at tt.", "Reduced, not removed. With the 8 um units the window testbench reads 82.05 us on the schematic against 86.36 us for C (vrs - vth) / I1 in test_window_hand.py, 5.0% short against 8.4% before, and a mirror without the series node would lose the matching of R6.", "``test_window_hand.py::test_window_matches_charge_over_current`` (within 5%) and ``test_window_matches_the_fall_to_vth`` (within 2%). The dependence on the previous interval belongs with the datasheet's sweeps."
   "W2", "Medium", "The schematic gives its transistors no drain areas, so the droop testbench on it read 0.053 pA to 0.071 pA at every corner, 85 C included, where the plan expects about 0.5 pA to 0.95 pA from the junctions.", "The droop rows are judged on the extracted cell, whose netlist carries the drain areas. There droop reads 1.78 pA (ss_hot) and 1.95 pA (ff_hot) in ``signoff run signoff/filter_cell.toml -j 4``, part of it Magic's duplicate (L2).", "Rows droop, droop_untied, droop_target and droop_target_hot."
   "W3", "Low", "``let`` in an ngspice control block takes ``>`` as output redirection, so the first window and pattern testbenches wrote the level to a file named half and compared nothing. The window testbench then treated a rejected 25 us end as passed.", "Every comparison in a ``let`` uses ``gt``, and ``vector(3)``, which counts from 0, is multiplied by 0 before use.", "The stand-in tests in test_timing_benches.py, which read both ends of the bracket (``test_window_outside_bracket_prints_the_end``) and each verdict of the pattern (``test_pattern_right_window``, ``test_pattern_wrong_window``)."
   "W4", "Low", "At ss_hot the window is 13% longer than the testbench's dT, so e3 comes at 1.33 times the cell's own window with the node near 0.38 V. The power-up kick lifts the node by about 140 mV there and the replica by about 70 mV, so in pattern_yield at ss_hot on the schematic e3 was rejected with 52 mV to spare, and 34 mV in the worst of 40 samples.", "None, because no row fails. The margin is printed as margin_mv.", "Row pattern_yield at ss_hot, and margin_mv in the Filter cell datasheet."
   "H1", "Medium", "A cell whose reset never closes, or whose reset charge does not pass through vrs, gave C = 0 and so leak_pa = 0, which meets both droop rows (a stand-in leaking 20 pA read 0).", "No leak_pa is printed unless the step drew charge (C of at least 10 fF) and the node started the hold within 20 mV of vrs.", "``test_timing_benches.py::test_droop_of_a_node_never_reset_leaves_no_leak``."
   "H2", "Medium", "margin_mv compared vcap with the vth pin 1 ns before select, before the power-up kick moves both vcap and the sampled vth, so on the schematic at tt it read 162 mV where the decisions kept 103 mV. With e2 moved to 1060 us, e2 was rejected and margin_mv still read +1.6 mV.", "margin_mv compares vcap with the comparator's replica node 29 ns after select, just before passen.", "``test_timing_benches.py::test_pattern_reads_the_kicked_sample``, on a stand-in whose sampled vth is kicked by 30 mV at select. margin_mv is still not a margin that can be held against the trip point, so the testbench also prints e1_above_vth_mv to e3_above_vth_mv, each event's node less vth 1 ns before select, with ``test_pattern_levels_before_select_leave_out_the_kick``."
   "H3", "Medium", "The idle current test loaded only vdd and vth, so a testbench that left out vbp, vbn and vrs passed it.", "A test loads each of the five pins in turn with 1 nA.", "``test_timing_benches.py::test_idle_current_counts_each_pin``."
   "H4", "Low", "idle_na added the magnitude of each pin's mean current, so in the helper's worked case 0.72 nA from vdd into vbn counted twice.", "A pin into which the cell gives current back counts as drawing none.", "``test_timing_benches.py::test_idle_current_counts_a_current_between_pins_once``."
   "H5", "Low", "A node that settles toward a level less than 0.1 V from its start (10 Gohm to 1.05 V, 6 pA at release) reads its average move over 100 ms, 0.098 pA, which meets droop_target, although such a node would never reach vth at I1 = 1 pA.", "None, because this is leak_pa as the plan defines it, and changing the figure would change the specification's testbench.", "The strict expected failure ``test_timing_benches.py::test_droop_of_a_settling_node``, listed in Test misses."
   "H6", "Low", "The read times of the pattern and droop testbenches were written a second time in their control blocks, so moving an event would have moved the reads away from it.", "Both read their events from the measured edges of xsel. The window testbench still places its first event at 1 us in both places.", "The stand-in tests of both testbenches in test_timing_benches.py."
   "Z1", "Not rated", "In the first eight random draws a mirror.switch_l that is an odd multiple of 5 nm centred the switch row half a grid step off, and the build stopped with a traceback.", "The row's left edge is snapped to the grid after centring.", "Size cases switch_grid_a to switch_grid_d."
   "Z2", "Not rated", "In the same draws diff_pair with 2, 6 or 10 fingers per side was refused, because C1's first fix took only multiples of 4.", "The odd outer groups are drawn as C1 says.", "Size cases switch_grid_a, switch_grid_b, switch_grid_d and mirror_wide_metal."
   "Z3", "Not rated", "In the same draws a mirror unit wider than about 3.2 um joined its source columns to the source row with metal 1 over 3 um wide, which needs 0.28 um to its neighbours and had less (m1.3ab, met1.3a and met1.3b).", "The joining bar is at most 3 um wide.", "Size cases mirror_wide_metal, switch_grid_b, switch_grid_c and high."
   "Z4", "Not rated", "Where the replica capacitor reaches right of the sampling switch, the metal 2 from the switch's node to its top plate crossed the tail's channel track and shorted the replica node to the tail (mirror_wide_metal, switch_grid_d).", "The node rises to metal 4 at the switch and runs to the plate on metal 4, as wide as its via pad.", "Size cases mirror_wide_metal and switch_grid_d, and the committed comparator, which changed by this route alone."
   "Z5", "Not rated", "In the description with every key at the high end the gate row ended left of the NMOS islands under the large replica capacitor, and the joints from the vss rail missed the NMOS ring, which reached vss only through the substrate.", "The vss rail runs on over the NMOS ring.", "Size case high."
   "Z6", "Not rated", "A mirror with long units and its switches over M1, or a tall switch row, left the tops of its columns more than 15 um from the ring (LU.2) in the high-end description.", "The mirror draws a p-tap strip across its ring just above the array when the ring alone would leave either out of reach, and mirror.switch_w is at most 20 um.", "Size case high, with units 20 um long and 20 um switches."
   "Z7", "Not rated", "Comparator transistors of 20 um under a 120 um replica capacitor lay up to 22 um from their ring (LU.2 and LU.3) in the high-end description, and a finger of the pair over about 27 um is out of reach in the same way.", "The comparator's widths are at most 10 um and a finger of the pair at most 26 um, each refused above that with one line.", "Size cases high and switch_grid_d (25.61 um fingers), and ``test_bad_descriptions.py::test_changed_key_refused``."
   "Z8", "Not rated", "In the draw of sixteen (seeds 7311 and 5527) a wide sampling switch raised its gate_b on metal 3 within 0.16 um of a column that drops from the gate row (m3.2 and met3.2).", "gate_b jogs left on metal 2 until its metal 3 clears every drop column and the sel_b landing.", "Size case gate_b_column (a switch of 18.88 um x 5.555 um)."
   "Z9", "Not rated", "In the same draw the replica's bottom-plate tie, which runs on metal 2 along the bottom of the NMOS ring, came within 0.115 um of the lowest channel track where the risers of small transistors lay lowest (m2.2 and met2.2).", "The rings' bottom is lowered until the tie keeps 0.14 um from the lowest track, which grew the committed comparator by 25 nm.", "Size case plate_tie (0.42 um comparator transistors and the narrowest pair)."
   "Z10", "Not rated", "In the same draw, with Z3's narrow bars, the bottom row of cuts of a wide source column at the array's ends had only the source row's metal 1 round it, short of the 0.06 um end enclosure of mcon (m1.5 and met1.5).", "Each row of cuts on the source row gets its own metal 1 with the ends enclosed.", "Size case mirror_end_contact (drawn with 74.41 um units and kept with 9.41 um units)."
   "L1", "High", "On the first extracted cell the droop testbench read C = 54 fF from the reset step against 192 fF on the schematic, because ``meas tran charge integ i(vmrs) from=1.9u to=2.9u`` returned 5.4 fC where the running integral of the same current gave 23.4 fC. On the schematic both agreed within 0.5%.", "The testbench reads the charge off the running integral at the two times.", "Rows droop and droop_untied, whose runs print C."
   "L2", "High", "droop reads 1.78 pA at ss_hot and 1.95 pA at ff_hot against its 1 pA in ``signoff run signoff/filter_cell.toml`` of 2026-12-22, because Magic writes a net's whole drawn diffusion on one side of the first transistor whose drain and source are both that net and 0 on one side of every further one, while every other device keeps its own. This is the fault of tied terminals in ""Unexpected extraction"" (RTimothyEdwards/magic, issue 237). vcap carries 2.841 um2 where 1.452 um2 is drawn, and ssn and the comparator's tail are counted twice as well.", "droop stays open with a reason that starts with ""tool:"", and the own row droop_untied holds the figure of benches/droop_untied.py to 1 pA. The script makes the junction sum of every net with a tied transistor equal the net's node record, taken from the tied transistor that carries it, and shares what the net's other devices leave of it among the tied transistors by width. The earlier rule (the smaller side on both) lost X69's own junction on ssn (7.2 um2 against 8.4 um2 drawn) and X91's on the tail (17.4 um2 against 19.2 um2).", "Row droop_untied, 0.775 pA (ss_hot) and 0.856 pA (ff_hot) in ``signoff sim signoff/filter_cell.toml droop_untied`` of 2026-12-22, and ``test_droop_untied.py`` on the netlists in tests/cases/droop_untied/ (a tied transistor carrying the whole net, a second carrying 0, an untied one beside them, a net with two tied and one untied, a record with Magic's trailing digit, a record short of the other junctions, continued and lower-case lines, a line cut short, and missing, garbled or nan areas), and runs of the script whose ngspice prints no leak figure as a number or an error on stderr, which must fail. A fault hunt on the script found that it skipped continued and lower-case transistor lines and read ngspice's errors on stdout alone, both mended. ``python benches/drawn_diffusion.py build/gds/filter_cell.gds filter_cell vcap ssn comparator/diff_pair/tail`` measures 1.452 um2, 8.4 um2 and 19.2 um2 from the GDS, equal to the mended sums, and ``test_drawn_diffusion.py`` tests that script."
   "L3", "High", "With the 4.06 um MIM units that met the window at tt on the schematic, the extracted cell read 120.5 us at tt (``signoff sim signoff/filter_cell.toml window --corner tt --samples 0``), over the row's 120 us, because the layout adds 27.5 fF of wiring to the node.", "The MIM units are 3.45 um, sized on the extracted cell.", "Row window_mean."
   "L4", "Medium", "The comparator testbench in ``signoff run signoff/filter_cell.toml -j 4`` puts the trip point 6.3 mV to 17.9 mV above vth on the extracted cell, against 0.4 mV to 6.9 mV on the schematic. The power-up kick divides over each input's node, and the layout adds wiring to vcap but little to the replica node.", "None yet. The window moves by 1% to 3%, inside the window rows, and a replica node with vcap's capacitance (a larger replica MIM) would remove the shift.", "Rows window_mean and pattern_corners, which include it, and offset_mv of the comparator testbench."
   "L5", "High", "The cell is 65.38 um tall against the 40 um of cell_height, because the comparator (26.84 um) and the mirror (15.97 um) take 42.8 um one above the other and the two gate rows with their channel 22.4 um.", "The fold of the issue ""Filter cell layout within 40 um x 40 um, signed off after extraction"" shares gate rows with one ring per row and folds the comparator's band beside its pair (F1 to F5). It is not drawn yet.", "Row cell_height, open in signoff/pending with its figure."
   "L6", "High", "The first generalised floorplan broke in 9 of the 12 size descriptions when ``signoff run signoff/sizes.toml`` signed off their filter cells, for example with an empty vrs wire, metal 3 within 0.3 um of a MIM plate that needs 0.4 um, and vbn meeting the reset riser in the low case.", "The switch stands at the cell's right side and the floorplan keeps the rule gaps from the MIM, the stacks and the risers. The rails reach the supply bridges, and sel_b lands on the comparator's own sel_b column, now a pin.", "``make signoff-sizes``, which signs off every size case's filter cell."
   "L7", "Medium", "With the filter cells added, the DRC of the size list took 18 min (Magic) on the largest case, whose 100 um mirror units made a cell 2.7 mm wide.", "mirror.unit_w is limited to 10 um, because M1's drains on the node leak about 0.3 pA per um of unit width at 85 C, so wider units only add leakage and width. The cases high, gate_b_column and mirror_end_contact were brought to 10 um, 9.985 um and 9.41 um.", "``test_bad_descriptions.py::test_changed_key_refused`` (10.005 um refused with one line), ``test_limits.py::test_limit_builds`` at 10 um, and ``make signoff-sizes``."
   "L8", "Low", "With ""rc"" parasitics each testbench run took 10 to 13 times as long as with ""c"" (window 225 s against 17 s at tt), and the figures moved by about 1% (window 119.4 us against 120.5 us), in one run of each testbench at tt on the first extracted cell.", "The filter cell's rows run on its ""c"" extraction, against the plan's ""rc"", so that CI holds its 60 minutes.", "One run of each testbench at tt on both extractions (``signoff sim signoff/filter_cell.toml BENCH --corner tt --samples 0``, and the same with ""rc"" for the cell), in the Filter cell datasheet, section Cost of the testbenches."
   "L9", "Low", "The comparator testbench re-read the netlist for each of its 13 trials (``alterparam`` and ``reset``), and its 0.125 ns timing grid cost more than all other trials together (21.4 s per run at tt on the extracted cell).", "Each trial moves vrs with ``alter``, and the grid's corners are evenly spaced 0.125 ns apart (9.1 s per run, figures equal within 0.002 ns at tt).", "Rows comparator_offset and comparator_delay."
   "L10", "Medium", "C can only be read from a reset step while the cell is selected and the comparator powered, where the node is larger than in the idle state in which it discharges. A scratch run of the extracted cell at tt (outside CI, not committed) read 175 fF to 177 fF between 1.1 V and 1.0 V with a 1 nA test current drawn from vcap, against 192.1 fF from the reset step, so a first division testbench that took I1 as C times 0.1 V over a 0.1 V fall read +14.5% at tt where M1 carried about +5%.", "The division testbench reads I1 as a current at the cell's pins (L11). leak_pa of the droop testbench keeps the specification's reset-step C and reads about 9% high, which errs on the safe side.", "Rows mirror_division_n1 to mirror_division_n8, and the Filter cell datasheet, section Window, pattern and droop."
   "L11", "Medium", "After a reset I1 runs high while the mirror's gate line settles, because the node's jump to vrs kicks the line through M1's gate-drain capacitance and 1.84 fF of wiring between the vcap and iref tracks. The line settles with its capacitance over the reference's transconductance, tens of microseconds at N = 1 and iref = 1 nA. Over the node's first 0.1 V fall after a 100 ns reset a first division testbench read 10.4% at N = 1 against 6.9% at N = 8 at tt, and 10.6% at N = 1 (sf), in ``signoff sim signoff/filter_cell.toml division`` outside CI.", "The division testbench reads the settled division at the operating point of the selected cell with ack high. By estimate the kick takes under 2% of a window's charge at N = 1. Keeping the iref track away from vcap in the fold would reduce it.", "The dT sweep at the four div codes of the issue ""Datasheet, corner crossings and characterisation of the filter cell"" (not built yet), and the Filter cell datasheet, section Discharge mirror."
   "F1", "Minor", "In the plan's fold the PMOS block's n-tap sat 0.285 um above the mirror's p-tap, where Magic needs 0.76 um (diff/tap.20), and its n-well covered that p-tap. The NMOS block's p-tap sat 0.715 um from the pair's n-tap.", "The plan gives block sizes as outer boundaries and takes the gaps from the rules (0.76 um tap to tap across a well edge, 2.0 um between separate 5 V wells), with the PMOS block and the gate rows raised.", "drc of filter_cell in ``signoff run signoff/filter_cell.toml``."
   "F2", "Minor", "A ring whose tap sits on the cell's edge puts its implant and thick-oxide marker 0.185 um outside, so a 40.0 um floorplan measures 40.185 um and fails cell_width. Gaps of 0.015 um to 0.1 um between the blocks' thick-oxide markers break hvi.2a (0.7 um), and a gate row at the planned place sat 1.985 um from the pair's well where nwell.8 needs 2.0 um.", "No tap sits on the cell's edge, one marker covers the whole cell or the markers keep 0.7 um apart, and the gate rows' well joins the pair's or keeps 2.0 um from it.", "Row cell_width and drc of filter_cell."
   "F3", "Minor", "The stretch of 32 um x 32 um could not close, because the mirror's fourteen 2 um columns are 34.1 um wide with their ring, and 2 um x 4 um units in single-height columns cannot share M1's drains, so droop_untied would read about 0.96 pA to 1.0 pA at ff_hot.", "The plan claims 36 um x 36 um (about 1280 um2) at the present sizes and shrinks no matched device until the fold has closed and the rows are measured again.", "Rows cell_height and droop_untied."
   "F4", "Minor", "A floorplan written as fixed coordinates would break builds that CI must run, because the fault mirror_ratio_doubled draws M1 with eight units (18 columns, 41.1 um before the ring) and the size case high puts 30 um MIM units over the mirror. A fault whose build fails catches nothing.", "Places are computed from the drawn blocks and the rule gaps, and only the committed description must fit.", "The fault mirror_ratio_doubled (G2) and ``make signoff-sizes``."
   "F5", "Risk", "In the fold the replica node crosses about 13.5 um past the PMOS devices and the gate rows, whose enable and ready lines switch while it floats, and each 0.1 fF of coupling from a 2.7 V edge moves it by about 2.3 mV.", "The replica node runs shielded on its whole length.", "The fallback of K1 keeps the replica node over the pair, away from the gate rows. Row comparator_offset, and the replica node's coupling (0.11 fF to sel_b and 0.10 fF to sel, its own sampling switch's gates, and 0.005 fF to ready_b) read from build/extracted/filter_cell.spice."
   "K1", "Departure", "The plan's main fold puts the pair in two rows beside the comparator's devices, which needs the comparator redrawn. Its fallback stacks the mirror tier (10.29 um), the comparator as drawn without its gate row and two gate rows, and was estimated to leave 1.8 um.", "The fallback is drawn: the comparator keeps its pair and device band (18.10 um with its switching tracks cut at the drops), and all 17 gates stand in one two-row block of 10.90 um routed over the gates on metal 3 and metal 4, so no channel is needed between the rows. The cell is 39.99 um x 39.41 um. The replica node stays over the pair's left end, so it does not cross the PMOS devices or the gate rows (F5 does not arise).", "Rows cell_width and cell_height; the coupling of vcap and the replica node to the switching nets, read from build/extracted/filter_cell.spice, is under Layout of the filter cell in the datasheet."
   "K2", "Medium", "Rows of fingers at most 1 um wide fit the height only with the NAND at 1/1 um (from 2/2 um), the tri-state driver at 1/2 um (from 2/4 um) and the latch's PMOS at 1 um (from 2 um). The lighter load on the starved inverter shortens the hold of the reset switch after sel falls from 11 ns to 6.1 ns, and the node at release then holds vrs within 2.73 mV at vth = 0.9 V, against 1.3 mV before and the test's 3 mV.", "Not mended. comparator_delay moved from 14.70 ns to 15.17 ns at sf, reset_settling is unchanged (12.46 ns). On the extracted cell the hold is 10.3 ns to 15.7 ns against 21.0 ns to 30.3 ns before, and the node's error after release at vth = 0.9 V grows to -5.15 mV at fs (-2.60 mV before), P6. A longer bias device in the starved inverter would restore the hold, and the tri-state driver's drive into the array's pass line must be checked when the array exists.", "``test_filter_cell.py`` (release within 3 mV), row comparator_delay."
   "K3", "High", "In size cases the reset switch's node, joined to the output track along its height, ran across the switch's gate pin (vcap shorted to reset in low, gate_b_column and switch_grid_a) or its level pin (vcap shorted to vrs in pair_contact), and div1's exit ran across the node's riser (high, plate_tie).", "The node's riser rises from the end of the output track to the first height whose way is clear of every other metal 2 and of the via2 pads of the drops to come, and each pin of the tier (div0, div1, vrs) leaves on metal 2 or metal 3 at the first height along its pin where its vias and wire keep their spacings.", "LVS and DRC of every size case in ``make signoff-sizes``."
   "K4", "High", "A MIM taller than the tier (gate_b_column, switch_grid_b) reaches up beside the comparator, and a drop to the comparator's vbn track landed its stack on the replica MIM's plate (vbn shorted to vss) or within 1.34 um of a MIM. In low, second's drop landed on the comparator's sel_b column (sel_b shorted to second).", "The comparator's place is found before the drops, and every drop keeps clear of the MIMs, metal 4 and metal 3 drawn under it from its landing up, and of the comparator's metal 3 at the heights of its channel by the MIM's 1.34 um.", "LVS and DRC of every size case in ``make signoff-sizes``."
   "K5", "Medium", "A MIM wider than the room over the array between the output's stack and the reset switch (plate_tie, switch_grid_d) could not be placed, and a gate-row block wider than the comparator (low) overlapped the left margin.", "Such a MIM stands left of the tier, which moves right, and the gate rows keep 0.4 um from the margin, the comparator moving right where their vdd strap must still reach its PMOS ring. Only the committed description must fit 40 um x 40 um.", "``test_sizes.py::test_every_case_is_accepted`` and ``make signoff-sizes``."
   "K6", "Medium", "With the pair's length at 20 um (the top of its range, the rest committed) the comparator is several hundred um wide, and the metal 4 from the replica's top plate to the pair's inn input crosses the place where reset comes down from the gate rows to the reset switch. The first drawing shorted the replica node to reset and reset_b, which only LVS showed.", "The drops now keep clear of the comparator's metal 4 too, and where a drop to the reset switch has no place the build refuses the description in one line (exit status 2). Not mended: a jog in the drop would let this description build.", "``test_limits.py::test_limit_builds[diff_pair.l=20.0]``, a listed miss; DRC and LVS of the other 39 limit cases were run outside CI and pass."
   "P1", "Blocker", "vcap shorted to reset, vrs or div1 in six size cases and in two one-key changes of the committed description (mirror unit_l 4 um, switch_w 8 um), where the metal 2 from the output track to the switch's node crossed the tier's other pins.", "Mended as K3. The two one-key changes are size cases node_riser and div_exit.", "LVS of every size case in ``make signoff-sizes``."
   "P2", "Blocker", "The metal 4 drops ignored what lay under them: vbn landed in the timing MIM (gate_b_column, vbn shorted to vss and vcap), next to the replica MIM (switch_grid_b), and second's drop on the comparator's sel_b column (low). Where no place was free, 5 of 180 random descriptions inside the ranges stopped with a traceback.", "Mended as K4. The comparator stands over a MIM that is taller than the tier, and vbn may drop onto its port wire past the comparator where a large replica covers its track. The failing random description is size case replica_wide, and a refused description gets one line and exit status 2.", "LVS and DRC of every size case in ``make signoff-sizes``; the five random descriptions build and pass DRC and LVS in a run outside CI."
   "P3", "High", "The mirror failed to draw for switch_w of 0.590, 0.595, 1.590 and 1.595 um: a switch strap at its track's height gave a riser of zero length.", "A riser of zero length draws only its via. The case is size case switch_riser.", "``make signoff-sizes``."
   "P4", "Medium", "In size case low the via1 on the div1 pin came within 0.125 um of a metal 1 strap.", "Mended by the exit search of K3, which places the via along the pin where it keeps its spacings.", "DRC of size case low."
   "P5", "High", "Two cells side by side merge A's div0 with B's ssn and A's vbn with B's vth, and a 2 x 2 array at the cell's pitch breaks nwell.8, psdm.1 and m2.1 at the joints. Every port has one pin on one side.", "Not mended. The abutment pin plan (each shared net at one height on opposite edges, wells and implants kept off the joints) belongs to the array's release, which signoff/pending holds as filter_array.", "None yet."
   "P6", "Medium", "On the extracted cell the reset switch now stays closed 10.3 ns to 15.7 ns after sel falls (21.0 ns to 30.3 ns before), and the node's error after release at vth = 0.9 V and vrs = 1.15 V reads -3.47 mV at tt, -4.15 mV at ff_cold, -5.15 mV at fs and -4.12 mV at tt_3v3 (-2.85, -3.59, -2.60 and -3.27 mV before).", "Not mended (K2). A longer bias device in the starved inverter would bring the hold back to 20 ns to 25 ns. No row of the specification reads this error, and the unit test reads the schematic only.", "``test_filter_cell.py`` on the schematic (2.73 mV against 3 mV)."
   "P7", "Minor", "The README and the datasheet described the cell before the fold.", "Both describe the folded cell.", "None needed."
   "G1", "Fault", "guard_ring_removed drops the n-tap ring of diff_pair, the only tie of its n-well, and keeps the well, so the PMOS bodies float. LVS fails the copy in diff_pair, whose report puts the bodies on an unmatched well net, and in the comparator and the filter cell that place the pair.", "The comparator places the pair by its n-well rather than by its ring, so that the copy still builds and reaches LVS.", "The fault guard_ring_removed, which must fail lvs."
   "G2", "Fault", "mirror_ratio_doubled sets output_parallel to 4, which doubles M1's W/L in every view, so I1 reads about 2 iref / N. In ``signoff run signoff/filter_cell.toml`` the copy reads 42.88 us (ff_hot) to 56.06 us on the extracted folded netlist and fails window_mean at every corner.", "The bracket checks of R4 keep the short window from reading as the bracket's lower end.", "The fault mirror_ratio_doubled, which must fail window_mean."
   "G3", "Fault", "div_bits_swapped exchanges div0 and div1 at the gates of the mirror's drain switches, so codes 01 and 10 trade their groups and I1 at N = 2 reads near iref / 4.", "The division rows read every div code (S4), and the clean design must pass all four.", "The fault div_bits_swapped, which must fail mirror_division_n2 on benches/division.sp. In ``signoff run signoff/filter_cell.toml`` of 2026-12-22 the copy reads -46.6% to -48.4% at every corner."
   "G4", "Fault", "div_pins_swapped exchanges the filter cell's wiring of div0 and div1 to the mirror, in both its netlist and its layout, which a bench on the mirror cell alone cannot see (S7).", "The division rows drive the cell's own div pins. The fault swaps the cell's wiring alone, because a patch that also swapped the mirror's bits would cancel.", "The fault div_pins_swapped, which must fail mirror_division_n2 on benches/division.sp. In ``signoff run signoff/filter_cell.toml`` of 2026-12-22 the copy reads -46.6% to -48.4% at every corner, and the patched copy passes LVS (``signoff run signoff/filter_cell.toml --only lvs`` on a copy outside CI)."
