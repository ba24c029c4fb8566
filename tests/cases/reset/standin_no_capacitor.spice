* Stand-in reset switch without the capacitor cell that the bench instantiates

.subckt reset_switch node level gate gate_b vss
sclose node level gate vss closed
.model closed sw vt={vdd / 2} vh=0.01 ron={standin_ron} roff=1e16
.ends reset_switch
