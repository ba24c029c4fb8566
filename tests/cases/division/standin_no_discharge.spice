* Stand-in filter cell whose discharge is wired to vrs instead of the node, so that vrs gives the
* right current while the node never falls
.subckt filter_cell vdd vss vrs vth ssn iref div0 div1 vbp vbn xsel ysel ack passen pass
vref iref ssn 1.0
breset reset vss v = 0.125 * (1 + tanh((v(xsel, vss) - 1.35) / 0.02)) * (1 + tanh((v(ysel, vss) - 1.35) / 0.02))
+ * (1 + tanh((v(ack, vss) - 1.35) / 0.02))
bswitch vrs vcap i = v(reset) * 1e-3 * (v(vrs) - v(vcap))
cnode vcap vss 150f
bout vrs ssn i = 1.03 * i(vref) / ((1 + u(v(div0, vss) - 1.35)) * (1 + 3 * u(v(div1, vss) - 1.35)))
rpass pass vss 1meg
.ends filter_cell
