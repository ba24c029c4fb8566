* Droop and idle current of the filter cell
* iref = 0. One handshake resets the node to vrs = 1.01 V, and vrs steps to 1.11 V while the switch
* is still closed, so the node's capacitance C is the charge that vrs gives over the step divided by
* 0.1 V, taken from a first transient up to the release. A second transient repeats the handshake and
* then deselects the cell for 100 ms. From 1.1 us after select falls, leak_pa is C times
* 0.1 V over the time that vcap takes to move its first 0.1 V either way, or C times its whole move
* over the hold if it moves less. idle_na is the sum of the mean currents that the cell draws over
* the hold from vdd, vbp, vbn, vrs and vth, each through its own ammeter.

.param t_select=1u t_step=2u t_release=3u

xdut vdd_cell vss vrs_cell vth_cell ssn iref div0 div1 vbp_cell vbn_cell xsel ysel ack passen pass filter_cell

* Supplies, levels and the mirror, off with iref = 0
vvdd vdd 0 {vdd}
vvss vss 0 0
vssn ssn 0 0.3
vvrs vrs 0 pwl(0 1.01 {t_step} 1.01 {t_step + 10n} 1.11)
vvth vth 0 0.5
iiref 0 iref 0
vdiv0 div0 0 {vdd}
vdiv1 div1 0 {vdd}

* Ammeters in the pins whose current is counted
vmdd vdd vdd_cell 0
vmrs vrs vrs_cell 0
vmth vth vth_cell 0
vmbp vbp vbp_cell 0
vmbn vbn vbn_cell 0

* Comparator bias, as the array periphery will give it, with its shared lines loaded
ibp vbp 0 10u
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
cbp vbp vdd 5p
ibn vdd vbn 5u
xbn vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
cbn vbn vss 5p

* One handshake with a long ack, then a hold
vxsel xsel 0 pwl(0 0 {t_select} 0 {t_select + 1n} {vdd} {t_release} {vdd} {t_release + 1n} 0)
vysel ysel 0 pwl(0 0 {t_select} 0 {t_select + 1n} {vdd} {t_release} {vdd} {t_release + 1n} 0)
vack ack 0 pwl(0 0 {t_select + 40n} 0 {t_select + 41n} {vdd} {t_release + 10n} {vdd} {t_release + 11n} 0)
vpassen passen 0 0

* Pass line load
cpass pass vss 100f
rpass pass vss 10meg

* The default gmin alone would leak about 2 pA from the node
.option gmin=1e-15 abstol=1e-16

.control
set num_threads=1

* Capacitance from the charge over the reset step, on fine time steps up to the release
let capacitance = 0
tran 1n 2.9u 0 10n
meas tran charge integ i(vmrs) from=1.9u to=2.9u
let capacitance = charge / 0.1
destroy all

* Hold for 100 ms
tran 1n 100.0041m 0 200u

* First 0.1 V move of the node after release, or its whole move over the hold
let t_start = 4.1u
let t_stop = 100.0041m
meas tran start_level find v(xdut.vcap) at=$&t_start
let index = vector(length(time))
let moved = (abs(v(xdut.vcap) - start_level) ge 0.1) * (time gt t_start)
let first = vecmin(index + length(time) * (1 - moved))
if first < length(time)
  let previous = first - 1
  let step_move = abs(v(xdut.vcap)[first] - v(xdut.vcap)[previous])
  let share = (0.1 - abs(v(xdut.vcap)[previous] - start_level)) / step_move
  let t_moved = time[previous] + share * (time[first] - time[previous])
  let leak_pa = 1e12 * capacitance * 0.1 / (t_moved - t_start)
else
  meas tran end_level find v(xdut.vcap) at=$&t_stop
  let leak_pa = 1e12 * capacitance * abs(end_level - start_level) / (t_stop - t_start)
end

* Mean currents drawn over the hold
meas tran vdd_mean avg i(vmdd) from=$&t_start to=$&t_stop
meas tran vbp_mean avg i(vmbp) from=$&t_start to=$&t_stop
meas tran vbn_mean avg i(vmbn) from=$&t_start to=$&t_stop
meas tran vrs_mean avg i(vmrs) from=$&t_start to=$&t_stop
meas tran vth_mean avg i(vmth) from=$&t_start to=$&t_stop
let idle_na = 1e9 * (abs(vdd_mean) + abs(vbp_mean) + abs(vbn_mean) + abs(vrs_mean) + abs(vth_mean))
let capacitance_ff = 1e15 * capacitance
echo "capacitance_ff = $&capacitance_ff"
echo "leak_pa = $&leak_pa"
echo "idle_na = $&idle_na"
.endc
.end
