* Stand-in filter cell with a known division error
* While xsel, ysel and ack are high the reset holds vcap at vrs less {offset_n1} at code 00 and
* {offset_n8} at code 11. The node's discharge carries 1.03 x iref / N, with N decoded from div as the
* drawn mirror decodes it, into {node_c}.
.subckt filter_cell vdd vss vrs vth ssn iref div0 div1 vbp vbn xsel ysel ack passen pass
vref iref ssn 1.0
breset reset vss v = 0.125 * (1 + tanh((v(xsel, vss) - 1.35) / 0.02)) * (1 + tanh((v(ysel, vss) - 1.35) / 0.02))
+ * (1 + tanh((v(ack, vss) - 1.35) / 0.02))
bdrop vrs held v = {offset_n1} * (1 - u(v(div0, vss) - 1.35)) * (1 - u(v(div1, vss) - 1.35))
+ + {offset_n8} * u(v(div0, vss) - 1.35) * u(v(div1, vss) - 1.35)
bswitch held vcap i = v(reset) * 1e-3 * (v(held) - v(vcap))
cnode vcap vss {node_c}
bout vcap ssn i = 1.03 * i(vref) / ((1 + u(v(div0, vss) - 1.35)) * (1 + 3 * u(v(div1, vss) - 1.35)))
rpass pass vss 1meg
.ends filter_cell
