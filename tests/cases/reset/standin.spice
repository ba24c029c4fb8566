* Stand-in reset switch and capacitor
* The switch is an ideal resistance of standin_ron between level and node once its gate is
* above vdd/2, and the capacitor is standin_cap. The bench adds its own 40 fF to the node.

.subckt reset_switch node level gate gate_b vss
sclose node level gate vss closed
.model closed sw vt={vdd / 2} vh=0.01 ron={standin_ron} roff=1e16
.ends reset_switch

.subckt mim_array top bottom
cunit top bottom {standin_cap}
.ends mim_array
