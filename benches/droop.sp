* Droop and idle current of the filter cell
* iref = 0. One handshake resets the node to vrs = 1.01 V, and vrs steps to 1.11 V while the switch
* is still closed, so the node's capacitance C is the charge that vrs gives over the step divided by
* 0.1 V, taken from a first transient up to the release. A second transient repeats the handshake and
* then deselects the cell for 100 ms. From 1.1 us after select falls, leak_pa is C times
* 0.1 V over the time that vcap takes to move its first 0.1 V either way, or C times its whole move
* over the hold if it moves less, and no leak is printed unless the node started the hold at vrs.
* idle_na is the sum of the mean currents that the cell draws over the hold from vdd, vbp, vbn, vrs
* and vth, each through its own ammeter.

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

* Capacitance from the charge over the reset step, on fine time steps up to the release. The charge
* is read off the running integral, because meas integ on the extracted cell returned a quarter of it.
let capacitance = 0
tran 1n 2.9u 0 10n
let drawn_charge = integ(i(vmrs))
meas tran charge_before find drawn_charge at=1.9u
meas tran charge_after find drawn_charge at=2.9u
let capacitance = (charge_after - charge_before) / 0.1
destroy all

* Hold for 100 ms, timed from the fall of select
tran 1n 100.0041m 0 1m
let half = v(vdd)[0] / 2
meas tran t_fall when v(xsel)=$&half fall=1
let t_start = t_fall + 1.1u
let t_stop = t_fall + 100m

* First 0.1 V move of the node after release, or its whole move over the hold
meas tran start_level find v(xdut.vcap) at=$&t_start
meas tran reset_level find v(vrs) at=$&t_start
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

* Mean currents drawn over the hold; a pin that takes current back draws none
meas tran vdd_mean avg i(vmdd) from=$&t_start to=$&t_stop
meas tran vbp_mean avg i(vmbp) from=$&t_start to=$&t_stop
meas tran vbn_mean avg i(vmbn) from=$&t_start to=$&t_stop
meas tran vrs_mean avg i(vmrs) from=$&t_start to=$&t_stop
meas tran vth_mean avg i(vmth) from=$&t_start to=$&t_stop
let drawn = vdd_mean * (vdd_mean gt 0) + vbp_mean * (vbp_mean gt 0) + vbn_mean * (vbn_mean gt 0)
let idle_na = 1e9 * (drawn + vrs_mean * (vrs_mean gt 0) + vth_mean * (vth_mean gt 0))
let capacitance_ff = 1e15 * capacitance
echo "capacitance_ff = $&capacitance_ff"
echo "idle_na = $&idle_na"

* Print the leak only for a node that the reset brought to vrs and whose capacitance was measured
let reset_error = abs(start_level - reset_level)
if capacitance_ff lt 10
  echo "the reset step drew no charge from vrs, so the node's capacitance is unknown"
else
  if reset_error gt 0.02
    echo "the node was not reset to vrs"
  else
    echo "leak_pa = $&leak_pa"
  end
end
.endc
.end
