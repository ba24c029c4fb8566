* Stand-in filter cell whose reset switch never closes
* The test deck sets standin_cap (the node), standin_offset_mv (trip point above the sampled vth),
* standin_kick (added to the sampled vth while sel is high), standin_leak (a constant current out
* of the node), and standin_idd, standin_ibp, standin_ibn, standin_irs and standin_ith (currents
* drawn from vdd, vbp, vbn, vrs and vth into vss). While sel and ack are high the node is reset to vrs. The
* node discharges into ssn with iref / 8, which stops within 20 mV of ssn. The verdict (vdd when
* vcap is above the sampled vth by the offset) is held while passen is high and driven on pass
* while sel is high. The sampled vth is the node replica of the instance xcomparator.

.subckt filter_cell vdd vss vrs vth ssn iref div0 div1 vbp vbn xsel ysel ack passen pass
bsel sel vss v = 0.25 * (1 + tanh((v(xsel) - v(vdd) / 2) / 0.02)) * (1 + tanh((v(ysel) - v(vdd) / 2) / 0.02))
breset reset vss v = 0
breset_path vcap vrs i = v(reset) * 1e-3 * (v(vcap) - v(vrs))
cnode vcap vss {standin_cap}
viref iref vss 0
bdischarge vcap ssn i = i(viref) / 8 * 0.5 * (1 + tanh((v(vcap) - v(ssn) - 0.02) / 0.0005))
ileak vcap vss {standin_leak}
xcomparator vth sel vss sampled standin_comparator
bverdict verdict vss v = v(vdd) * (v(vcap) - v(sampled) > standin_offset_mv / 1000)
slatch verdict held passen vss open_high
cheld held vss 1p
bdrive drive vss v = v(held)
sdrive drive pass sel vss closed
idd vdd vss {standin_idd}
ibp vbp vss {standin_ibp}
ibn vbn vss {standin_ibn}
irs vrs vss {standin_irs}
ith vth vss {standin_ith}
.model closed sw vt=0.5 vh=0.1 ron=100 roff=1e16
.model open_high sw vt=1.35 vh=0.1 ron=1e16 roff=100
.ends filter_cell

.subckt standin_comparator vth sel vss sampled
breplica replica vss v = v(vth) + standin_kick * v(sel)
vsampled sampled replica 0
.ends standin_comparator
