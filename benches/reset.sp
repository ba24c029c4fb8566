* Reset settling of the capacitor node
* The node (the MIM array and 40 fF for the comparator input, the mirror drain and the wiring)
* starts at the floor near ssn and is reset to vrs by the switch. settle_ns is the time from the
* 50% point of the gate edge until the node stays within 1 mV of vrs.

.param vrs_level=1.11 start_level=0.3 t_edge=10n

xswitch node vrs gate gate_b vss reset_switch
xcap node vss mim_array
crest node vss 40f

vvss vss 0 0
vvrs vrs 0 {vrs_level}
vgate gate 0 pwl(0 0 {t_edge} 0 {t_edge + 0.2n} {vdd})
vgate_b gate_b 0 pwl(0 {vdd} {t_edge} {vdd} {t_edge + 0.2n} 0)
.ic v(node)={start_level}

.control
set num_threads=1

* Simulate on steps of up to 100 ps, and read the settling on a 10 ps grid
tran 10p 200n 0 100p
linearize v(gate) v(node) v(vrs)
let half = vecmax(v(gate)) / 2
meas tran t_gate when v(gate)=$&half rise=1
let error = abs(v(node) - v(vrs))
let index = vector(length(time))
let last = vecmax((error gt 1m) * index)
let settle_ns = 1e9 * (time[last] - t_gate)
echo "settle_ns = $&settle_ns"
.endc
.end
