* Stand-in filter cell with an ideal comparator
* The test deck sets standin_offset_mv (trip point above vth), standin_delay (delay of the
* verdict after the select edge), standin_drop (how far below vrs the reset leaves the node)
* and standin_idle (cmp_out of an idle cell, 0 or 1). The node is reset to vrs - standin_drop
* while sel and ack are high. While sel is high the verdict is vdd when vcap - vth is above
* the offset and 0 otherwise, and a matched ideal line delays it onto cmp_out. sel follows
* xsel and ysel smoothly around vdd/2, so that the verdict changes at the select edge itself.

.subckt filter_cell vdd vss vrs vth ssn iref div0 div1 vbp vbn xsel ysel ack passen pass
bsel sel vss v = 0.25 * (1 + tanh((v(xsel) - v(vdd) / 2) / 0.02)) * (1 + tanh((v(ysel) - v(vdd) / 2) / 0.02))
breset reset vss v = (v(sel) > 0.5) * (v(ack) > v(vdd) / 2)
vdrop vrs level {standin_drop}
sreset vcap level reset vss closed
cnode vcap vss 100f
bverdict verdict vss v = v(vdd) * (v(sel) * (v(vcap) - v(vth) > standin_offset_mv / 1000) + (1 - v(sel)) * standin_idle)
tline verdict vss cmp_out vss z0=1k td={standin_delay}
rend cmp_out vss 1k
rpass pass vss 1meg
.model closed sw vt=0.5 vh=0.1 ron=100 roff=1e16
.ends filter_cell
