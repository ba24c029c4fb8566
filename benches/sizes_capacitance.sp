* Capacitance of the capacitor array of every size case
* Each array's top plate is driven by 1 V of AC at 1 MHz with its bottom plate grounded, and its
* capacitance, wiring included, is the imaginary part of the current over 2 pi f.

xcommitted top_committed 0 mim_array_committed
vcommitted top_committed 0 dc 0 ac 1
xgate_b_column top_gate_b_column 0 mim_array_gate_b_column
vgate_b_column top_gate_b_column 0 dc 0 ac 1
xhigh top_high 0 mim_array_high
vhigh top_high 0 dc 0 ac 1
xlow top_low 0 mim_array_low
vlow top_low 0 dc 0 ac 1
xmirror_end_contact top_mirror_end_contact 0 mim_array_mirror_end_contact
vmirror_end_contact top_mirror_end_contact 0 dc 0 ac 1
xmirror_wide_metal top_mirror_wide_metal 0 mim_array_mirror_wide_metal
vmirror_wide_metal top_mirror_wide_metal 0 dc 0 ac 1
xpair_contact top_pair_contact 0 mim_array_pair_contact
vpair_contact top_pair_contact 0 dc 0 ac 1
xplate_tie top_plate_tie 0 mim_array_plate_tie
vplate_tie top_plate_tie 0 dc 0 ac 1
xswitch_grid_a top_switch_grid_a 0 mim_array_switch_grid_a
vswitch_grid_a top_switch_grid_a 0 dc 0 ac 1
xswitch_grid_b top_switch_grid_b 0 mim_array_switch_grid_b
vswitch_grid_b top_switch_grid_b 0 dc 0 ac 1
xswitch_grid_c top_switch_grid_c 0 mim_array_switch_grid_c
vswitch_grid_c top_switch_grid_c 0 dc 0 ac 1
xswitch_grid_d top_switch_grid_d 0 mim_array_switch_grid_d
vswitch_grid_d top_switch_grid_d 0 dc 0 ac 1

xnode_riser top_node_riser 0 mim_array_node_riser
vnode_riser top_node_riser 0 dc 0 ac 1
xdiv_exit top_div_exit 0 mim_array_div_exit
vdiv_exit top_div_exit 0 dc 0 ac 1
xreplica_wide top_replica_wide 0 mim_array_replica_wide
vreplica_wide top_replica_wide 0 dc 0 ac 1
xswitch_riser top_switch_riser 0 mim_array_switch_riser
vswitch_riser top_switch_riser 0 dc 0 ac 1
.control
set num_threads=1
ac lin 1 1meg 1meg
let c_committed_ff = -1e15 * imag(i(vcommitted)) / (2 * pi * 1e6)
echo "c_committed_ff = $&c_committed_ff"
let c_gate_b_column_ff = -1e15 * imag(i(vgate_b_column)) / (2 * pi * 1e6)
echo "c_gate_b_column_ff = $&c_gate_b_column_ff"
let c_high_ff = -1e15 * imag(i(vhigh)) / (2 * pi * 1e6)
echo "c_high_ff = $&c_high_ff"
let c_low_ff = -1e15 * imag(i(vlow)) / (2 * pi * 1e6)
echo "c_low_ff = $&c_low_ff"
let c_mirror_end_contact_ff = -1e15 * imag(i(vmirror_end_contact)) / (2 * pi * 1e6)
echo "c_mirror_end_contact_ff = $&c_mirror_end_contact_ff"
let c_mirror_wide_metal_ff = -1e15 * imag(i(vmirror_wide_metal)) / (2 * pi * 1e6)
echo "c_mirror_wide_metal_ff = $&c_mirror_wide_metal_ff"
let c_pair_contact_ff = -1e15 * imag(i(vpair_contact)) / (2 * pi * 1e6)
echo "c_pair_contact_ff = $&c_pair_contact_ff"
let c_plate_tie_ff = -1e15 * imag(i(vplate_tie)) / (2 * pi * 1e6)
echo "c_plate_tie_ff = $&c_plate_tie_ff"
let c_switch_grid_a_ff = -1e15 * imag(i(vswitch_grid_a)) / (2 * pi * 1e6)
echo "c_switch_grid_a_ff = $&c_switch_grid_a_ff"
let c_switch_grid_b_ff = -1e15 * imag(i(vswitch_grid_b)) / (2 * pi * 1e6)
echo "c_switch_grid_b_ff = $&c_switch_grid_b_ff"
let c_switch_grid_c_ff = -1e15 * imag(i(vswitch_grid_c)) / (2 * pi * 1e6)
echo "c_switch_grid_c_ff = $&c_switch_grid_c_ff"
let c_switch_grid_d_ff = -1e15 * imag(i(vswitch_grid_d)) / (2 * pi * 1e6)
echo "c_switch_grid_d_ff = $&c_switch_grid_d_ff"
let c_node_riser_ff = -1e15 * imag(i(vnode_riser)) / (2 * pi * 1e6)
echo "c_node_riser_ff = $&c_node_riser_ff"
let c_div_exit_ff = -1e15 * imag(i(vdiv_exit)) / (2 * pi * 1e6)
echo "c_div_exit_ff = $&c_div_exit_ff"
let c_replica_wide_ff = -1e15 * imag(i(vreplica_wide)) / (2 * pi * 1e6)
echo "c_replica_wide_ff = $&c_replica_wide_ff"
let c_switch_riser_ff = -1e15 * imag(i(vswitch_riser)) / (2 * pi * 1e6)
echo "c_switch_riser_ff = $&c_switch_riser_ff"
.endc
.end
