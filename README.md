# cacwin

cacwin generates analog cells for the SkyWater SKY130 process from one typed description. Each cell is written as a SPICE subcircuit, a GDS layout and a LEF abstract, and the same fields of the description drive all three, so a change of size reaches the netlist and the layout together.

The first block is the discharge-compare-reset cell of a spatiotemporal correlation filter for event cameras, after "Design of a Spatiotemporal Correlation Filter for Event-based Sensors" (section III). A timing node of about 165 fF is reset to Vrs on acknowledge, discharged by I1 through a mirror with a programmable ratio and a shifted source, and compared with Vth on the next event. An event passes when it arrives within dT = C (Vrs - Vth) / I1 of the previous one. doc/filter_cell.rst is the datasheet of the cell, written by `make datasheet` from the last sign-off run. doc/design.rst explains the design of each block, doc/crossings.rst and doc/mismatch.rst hold the studies beyond the specification's corners, and doc/design_review.rst holds the review of the design and what covers each finding.

## Cells

All transistors are nfet_g5v0d10v5 and pfet_g5v0d10v5. Every cell below has a SPICE view. The cells marked drawn also have a layout and a LEF abstract and pass DRC, LVS, extraction and the LEF check in sign-off. The filter cell is drawn too, at 39.99 um x 39.41 um, and its testbenches run on its extracted netlist. Through a fault of the extraction it misses its droop row at 85 C (signoff/pending gives the reason).

| cell | contents | ports | drawn |
|---|---|---|---|
| mim_array | 2 x 2 cap_mim_m3_1 units of 3.45 um x 3.45 um on one metal 3 bottom plate, top plates joined on metal 4 | top, bottom | yes |
| mirror | discharge transistor M1 (two chains of two series units), reference bank of eight units in groups of 1, 1, 2 and 4, drain switches on div0 and div1, dummy columns at both ends, p-tap ring | iref, out, ssn, div0, div1, vss | yes |
| diff_pair | comparator PMOS input pair, common-centroid fingers with dummies at both ends, n-tap ring | inp, inn, outp, outn, tail, vdd | yes |
| reset_switch | NMOS switch from level to node with a half-width dummy on node, p-tap ring | node, level, gate, gate_b, vss | yes |
| inverter, delay_inverter | inverter at 0.5 um, and the slow 2 um stage of the comparator's hold delay | in, out, vdd, vss | in gate_row |
| nand2 | two-input NAND | a, b, out, vdd, vss | | in gate_row |
| latch | transmission-gate latch, transparent while en is high, output inverted | d, qb, en, enb, vdd, vss | | in gate_row |
| tristate | tri-state inverter, driving while en is high | in, out, en, enb, vdd, vss | | in gate_row |
| starved_inverter | inverter whose output falls slowly through an NMOS on a bias line, which keeps the reset switch closed after select falls | in, out, bias, vdd, vss | | in gate_row |
| gate_row | one gate of each kind in two rows that share their n-well and vdd rail, tied by tap strips | vdd, vss and each gate's ports | yes |
| comparator | power-gated two-stage comparator with its replica node (a second mim_array sampled through a second reset_switch); its output buffer and sequencing gates are the filter cell's | vcap, vth, vbp, vbn, sel, sel_b, ready, ready_b, enable_b, second, vdd, vss | yes |
| filter_cell | mirror, capacitor, reset switch, comparator and handshake logic | vdd, vss, vrs, vth, ssn, iref, div0, div1, vbp, vbn, xsel, ysel, ack, passen, pass | yes |

The mirror divides iref by N = 1, 2, 4 or 8 for div = 0, 1, 2 or 3 (div1 is the upper bit). Every source of the mirror is on ssn. The gates carry no taps: they stand side by side in two mirrored rows that share an n-well, tied by a p-tap strip under each row and an n-tap strip between them. Every other cell's ring is the only tie of its well or substrate.

## Building

You build every view with

    make

which runs `python -m cacwin build designs/filter_cell.toml` and writes the views into build/. On a fresh clone, `make` first makes the virtual environment .venv with `python3 -m venv` and installs the package there with its test tools, so `make` and `make test` are all the set-up you need.

| folder | contents |
|---|---|
| build/spice | one subcircuit per cell, with kit devices in micrometres |
| build/gds | one layout per cell, with pins and labels on metal |
| build/lef | one abstract per cell, CLASS BLOCK |
| build/xschem | an xschem symbol of the filter cell only, with its pins in the subcircuit's port order |

The SPICE, LEF and xschem views are also committed under views/, and sign-off checks that they equal the ones just built. After you change the description or the generator, run `make` and copy build/spice/*.spice, build/lef/*.lef and build/xschem/*.sym into views/.

The symbol is written from the same subcircuit as the SPICE view, with the supplies at the top and bottom, pass on the right and the other pins on the left (the analog pins above the logic inputs). It is a primitive, so xschem netlists an instance as one line, such as `Xcell vdd vss vrs vth ssn iref div0 div1 vbp vbn xsel ysel ack passen pass filter_cell`, and looks for no schematic of the cell. Your netlist must include views/spice/filter_cell.spice and the subcircuits that it uses (mim_array, mirror, reset_switch, diff_pair, comparator and gate_row, which holds the gates). tests/cases/xschem holds a testbench that uses the symbol and an xschemrc that finds it in views/xschem, so you can load the testbench with

    xschem --rcfile tests/cases/xschem/xschemrc tests/cases/xschem/filter_cell_tb.sch

A description that cannot be built stops the build before anything is written. You get one line that names the file and the key (or the line of a TOML syntax error), and exit status 2. The build writes into a staging folder and only then moves the views into place, so a failed build leaves the previous views intact. A description inside the ranges whose cell the generator cannot draw clean is refused the same way, with a line that names the cell and the net or block that finds no place. One such case is known (the pair's length at 20 um, listed in tests/misses.md).

## Testing and sign-off

    make test

runs the unit tests (pytest), `mypy --strict` on cacwin/, the build, `signoff run signoff/filter_cell.toml` and the sign-off of the size cases (below), and fails when any of them fails. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, the one list of what is not met yet.

The benches are plain ngspice decks in benches/, run by signoff at every corner of their rows:

| bench | cell | figures | rows |
|---|---|---|---|
| pattern.sp | filter_cell | correct, margin_mv (and e1_passed to e3_passed, e1_above_vth_mv to e3_above_vth_mv) | pattern_yield, pattern_corners |
| window.sp | filter_cell | dt_us | window_spread, window_mean |
| droop.sp | filter_cell | leak_pa, idle_na (and capacitance_ff) | droop, droop_long_window, idle_current, droop_target (own), droop_target_hot (own) |
| droop_untied.py (runs droop.sp) | filter_cell, its extracted netlist with every net's junctions summing to the net's drawn diffusion | leak_pa, idle_na, capacitance_ff | droop_untied (own) |
| comparator.sp | filter_cell | offset_mv, delay_ns (and delay_pass_ns, delay_reject_ns) | comparator_offset, comparator_delay |
| reset.sp | reset_switch and mim_array | settle_ns | reset_settling (own) |
| division.sp | filter_cell | error_n1_pct to error_n8_pct | mirror_division_n1 to mirror_division_n8 (own) |
| mirror.sp | mirror | error_n1_pct to error_n8_pct, drop_mv | mirror_switch_drop (own) |
| sizes_capacitance.sp | mim_array of each size case | c_CASE_ff | capacitance_CASE in signoff/sizes.toml |

The specification's benches all run at N = 8, so the project's own rows mirror_division_n1 to mirror_division_n8 in signoff/filter_cell.toml hold the error of I1 against iref / N within plus or minus 10% at each div code and every corner. division.sp drives the filter cell's own div pins and takes I1 as the current that the selected cell draws from vrs while ack holds the node there, so a cell that wires its div pins to the wrong bits of the mirror fails too. The own row mirror_switch_drop holds the drop of the mirror's drain switches at iref = 0.3 uA under 10 mV. The own row reset_settling holds the reset of the node within 1 mV in 50 ns. The filter cell's benches run on its extraction with capacitance only ("c"), because with wire resistance ("rc") each run takes 10 to 13 times as long. droop_untied runs the droop bench once more on the extracted netlist, mended so that the junctions of every net with a transistor whose drain and source are both that net add up to the net's drawn diffusion. Magic writes the whole net's diffusion, from its node record, on one side of the first such transistor and 0 on one side of every further one, on top of what the net's other devices carry. benches/drawn_diffusion.py measures the drawn source and drain diffusion of named nets from a GDS with KLayout (`python benches/drawn_diffusion.py build/gds/filter_cell.gds filter_cell vcap ssn comparator/diff_pair/tail`), a second measurement of those sums. You can run one bench alone, for example at one corner, or on the schematic, with

    signoff sim signoff/filter_cell.toml comparator --schematic --corner tt
    signoff sim signoff/filter_cell.toml mirror

## Studies and the datasheet

The studies run the extracted cell beyond the specification's corners with `signoff sim` and write their results
into doc/. Each records the command, commit and date of its run in build/runs, and the documents name that run. A plus after the commit marks a run made while a tracked file differed from that commit.
JOBS sets the cores of each `signoff sim` (2 unless given).

| command | runs | writes |
|---|---|---|
| `make mc SAMPLES=300` | the sampled rows (pattern, window and comparator benches) with 300 fixed seeds at their corners | doc/mismatch.rst and its histograms in doc/mismatch |
| `make crossings` | the pattern bench, and the window or reset bench where they apply, at the crossings of the operating ranges: vdd 3.6 V at the extreme corners, the capacitor corners against the process, ssn = vth - 0.2 V at both ends, vrs at both ends and iref at both ends at every div code | doc/crossings.rst |
| `make sweeps` | the window against iref at the four div codes, the mirror's division error against I1, the comparator's delay against overdrive and one pattern waveform | doc/sweeps (CSV, PNG and summary.rst) |
| `make datasheet` | nothing: it reads the last `make signoff` (build/signoff/filter_cell and build/runs/signoff.json), the layout and LEF that run read, and doc/sweeps | doc/filter_cell.rst |

The plots need matplotlib, which `pip install -e ".[plot]"` adds to the environment. The studies take long: the
mismatch study is about 900 runs of 2 to 9 s each, and the crossings at iref = 100 fA simulate windows of up to 8 s.
The documents in doc/ are generated from the templates in doc/templates, so you edit a template and run the
command again. `make datasheet` run twice on the same sign-off run writes the same file.

## Tools

| tool | used for |
|---|---|
| Python 3.11 with klayout (installed by pip from pyproject.toml) | the generator |
| pytest and mypy | the unit tests and type checks |
| matplotlib | the plots of the studies (optional, `.[plot]`) |
| ngspice | the capacitance test of mim_array, the function tests of the logic cells, the tests of the mirror, comparator and reset benches and the run of the xschem testbench |
| xschem | the test of the filter cell's symbol, which netlists the testbench in tests/cases/xschem |
| signoff | sign-off: DRC, LVS, extraction, LEF checks, the specification's rows, the rebuilt views and the faults |
| Magic, Netgen and KLayout | called by signoff |
| the sky130A kit under $PDK_ROOT | models, DRC decks and extraction rules |

signoff is required. .ci/run removes the virtual environment, runs `make test` with an empty home folder (which makes the environment afresh) and prints signoff/pending.

## Description

designs/filter_cell.toml is the one description of the cell. Every key must be present, and an unknown key is refused. Lengths are in micrometres and must lie on the 0.005 um grid.

| key | meaning | range |
|---|---|---|
| kit | process kit | "sky130" |
| mim_array.unit_w, unit_l | side of one MIM unit | 1 to 30 um |
| mim_array.columns, rows | units across and up | 1 to 4 |
| mirror.unit_w, unit_l | width and length of one mirror unit | 0.42 to 10 um, 0.5 to 20 um |
| mirror.output_parallel | parallel chains of two series units in M1 | 2 to 8, even |
| mirror.switch_w, switch_l | size of a drain switch | 0.42 to 20 um, 0.5 to 20 um |
| diff_pair.w | total width of one side of the pair | 0.84 to 100 um, with w / fingers from 0.42 to 26 um and on the grid |
| diff_pair.l | gate length of the pair | 0.5 to 20 um |
| diff_pair.fingers | fingers of each side | 2 to 16, even |
| reset_switch.w, l | size of the reset switch, whose dummy has half the width | 0.84 to 20 um with w / 2 on the grid, 0.5 to 20 um |
| comparator.load_w, load_l | size of each NMOS mirror load of the first stage | 0.42 to 10 um, 0.5 to 20 um |
| comparator.second_w, second_l | size of the second stage's NMOS | 0.42 to 10 um, 0.5 to 20 um |
| comparator.source_w, source_l | size of one PMOS current-source unit that mirrors vbp (two in the tail, one in the second stage) | 0.42 to 10 um, 0.5 to 20 um |

Side a of the pair takes the outer fingers and side b the inner ones, so both sit common-centroid about the middle of the row. Where each outer group has an odd number of fingers (2, 6, 10 or 14 fingers a side), the row starts and ends on side a's drain next to the dummies. A finger width off the 0.005 um grid is refused rather than rounded, so the drawn pair always equals the description.

Each cell's tap ring is its only tie, and the latch-up rules (LU.2 and LU.3) need every diffusion within 15 um of a tap. That sets the upper ends of three ranges. A finger of the pair wider than 26 um, a mirror switch wider than 20 um and a comparator transistor wider than 10 um would reach beyond 15 um (the comparator's ring grows tall under a large replica capacitor), so they are refused. A mirror unit wider than 10 um is refused too: M1's drains on the capacitor node leak about 0.3 pA per um of unit width at 85 C, and the mirror, at least fourteen units across, would be several times the cell's 40 um. The mirror's drain switches sit in its ring beside the array, so the ring alone keeps the standalone mirror within reach at every size. When a block such as the bare reset switch is placed in the ring above the switches (the mirror's tier) and the ring alone would leave a diffusion out of reach, the mirror draws a p-tap strip across the ring above the array and the switches, and places the block over it. A drawing that would still leave a diffusion out of reach stops the build.

### Size cases

tests/cases/sizes holds descriptions that sign-off builds on every run of `make test`: every key at the low end of its range (low.toml), every key at the high end (high.toml), nine descriptions drawn at random inside the ranges, which once failed, and four descriptions of the folded cell that a fault hunt found failing (node_riser, div_exit, replica_wide and switch_riser). `make sizes` builds each of them, and the committed description, with the names of its sized cells ending in the case's name (mirror_low, comparator_switch_grid_a), and gathers the SPICE, GDS and LEF views in build/sizes/views. The symbol that each case's build writes for its filter cell (filter_cell_low.sym) is not gathered, and sign-off does not check it. `make signoff-sizes` then runs `signoff run signoff/sizes.toml`, which checks DRC, LVS, extraction and the LEF of every such cell. You add a case by adding its description to tests/cases/sizes and its six cells (mim_array, mirror, diff_pair, reset_switch, comparator and filter_cell, each with the case's name) to signoff/sizes.toml.
