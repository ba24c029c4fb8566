* Stand-in filter cell whose reset never reaches the node
.subckt filter_cell vdd vss vrs vth ssn iref div0 div1 vbp vbn xsel ysel ack passen pass
vref iref ssn 1.0
rreset vrs vss 1g
bout vcap ssn i = 1.03 * i(vref)
rfloor vcap ssn 1g
rpass pass vss 1meg
.ends filter_cell
