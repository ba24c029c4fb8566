* Comparator offset and decision delay
* Each trial resets the capacitor to vrs = vth0 + x with vth held 0.6 V lower, so the vcap side of
* the pair is off when the reset switch opens, restores vth, idles for 100 us and then selects the
* cell once more without ack. The trial reads the level held on the node 1 ns before that select
* edge and cmp_out 35 ns after it, and every transient ends 40 ns after t_decide. The offset is the
* held level at the trip point minus vth, so the reset's own error is not counted in it. Each delay is
* timed at the overdrive beyond the trip point (10 mV unless set), and a sign whose cmp_out has not
* settled by the end of its transient leaves every delay unprinted.

.param x=0 vth0=0.5 vth_reset=-0.1 grid=0 overdrive=10m
.param t_reset=1u t_release=1.15u t_restore=1.2u t_decide=101.3u
.csparam vth_nominal={vth0} t_grid={t_decide} overdrive_level={overdrive}

xdut vdd vss vrs vth ssn iref div0 div1 vbp vbn xsel ysel ack passen pass filter_cell

* Supplies and the mirror, off with iref = 0 so the capacitor holds
vvdd vdd 0 {vdd}
vvss vss 0 0
vssn ssn 0 0.3
iiref 0 iref 0
vdiv0 div0 0 {vdd}
vdiv1 div1 0 {vdd}

* Comparator bias, as the array periphery will give it, with its shared lines loaded
ibp vbp 0 10u
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
cbp vbp vdd 5p
ibn vdd vbn 5u
xbn vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
cbn vbn vss 5p

* Levels: vrs at the test level, vth lowered for the reset and then restored
vvrs vrs 0 {vth0 + x}
vvth vth 0 pwl(0 {vth_reset} {t_restore} {vth_reset} {t_restore + 100n} {vth0})

* Handshake: select and ack to reset, release, then select alone to decide
vxsel xsel 0 pwl(0 0 {t_reset} 0 {t_reset + 1n} {vdd} {t_release} {vdd} {t_release + 1n} 0
+ {t_decide} 0 {t_decide + 1n} {vdd})
vysel ysel 0 pwl(0 0 {t_reset} 0 {t_reset + 1n} {vdd} {t_release} {vdd} {t_release + 1n} 0
+ {t_decide} 0 {t_decide + 1n} {vdd})
vack ack 0 pwl(0 0 {t_reset + 50n} 0 {t_reset + 51n} {vdd} {t_release + 10n} {vdd} {t_release + 11n} 0)
vpassen passen 0 0

* Pass line load
cpass pass vss 100f
rpass pass vss 10meg

* Time grid of 0.125 ns after the select edge, switched on for the timed trials. Its corners are
* evenly spaced, because ngspice restarts with a short step at every corner.
vgrid grid 0 pulse(0 1 {t_decide + (1 - grid)} 125p 125p 125p 500p)
rgrid grid 0 1meg

.option gmin=1e-15

.control
set num_threads=1

* Keep every figure in the constant plot, so that it outlives each trial's plot
let half = 0
let low = -0.03
let high = 0.03
let level_low = 0
let level_high = 0
let held_low = 0
let held_high = 0
let threshold = 0
let middle = 0
let step = 0
let trip = 0
let vrs_level = 0
let offset_mv = 0
let sign = 1
let settled = 0
let unsettled = 0
let this_ns = 0
let delay_ns = 0
let delay_pass_ns = 0
let delay_reject_ns = 0

* Check that the ends of the bracket decide opposite ways
let vrs_level = vth_nominal + low
alter vvrs = $&vrs_level
tran 0.1n 101.34u 0 1u
let half = v(vdd)[0] / 2
meas tran t_select when v(xsel)=$&half rise=2
let t_end = t_select + 35n
let t_held = t_select - 1n
meas tran level find v(xdut.cmp_out) at=$&t_end
meas tran held find v(xdut.vcap) at=$&t_held
meas tran vth_level find v(vth) at=$&t_held
let level_low = level
let held_low = held
let threshold = vth_level
destroy all
let vrs_level = vth_nominal + high
alter vvrs = $&vrs_level
tran 0.1n 101.34u 0 1u
meas tran t_select when v(xsel)=$&half rise=2
let t_end = t_select + 35n
let t_held = t_select - 1n
meas tran level find v(xdut.cmp_out) at=$&t_end
meas tran held find v(xdut.vcap) at=$&t_held
let level_high = level
let held_high = held
destroy all

if level_low < half
  if level_high > half

* Halve the bracket nine times, to 0.12 mV
    while step < 9
      let middle = (low + high) / 2
      let vrs_level = vth_nominal + middle
      alter vvrs = $&vrs_level
      tran 0.1n 101.34u 0 1u
      meas tran t_select when v(xsel)=$&half rise=2
      let t_end = t_select + 35n
      let t_held = t_select - 1n
      meas tran level find v(xdut.cmp_out) at=$&t_end
      meas tran held find v(xdut.vcap) at=$&t_held
      if level > half
        let high = middle
        let held_high = held
      else
        let low = middle
        let held_low = held
      end
      destroy all
      let step = step + 1
    end
    let trip = (low + high) / 2
    let offset_mv = 1000 * ((held_low + held_high) / 2 - threshold)
    echo "offset_mv = $&offset_mv"

* Time each sign at the overdrive beyond the trip point, up to the last sample on the wrong side of vdd/2
    alter @vgrid[pulse] = [ 0 1 $&t_grid 125p 125p 125p 500p ]
    while sign > -2
      let middle = trip + sign * overdrive_level
      let vrs_level = vth_nominal + middle
      alter vvrs = $&vrs_level
      tran 0.1n 101.34u 0 1u
      meas tran t_select when v(xsel)=$&half rise=2
      let out = v(xdut.cmp_out)
      let index = vector(length(time))
      if sign > 0
        let wrong = out lt half
      else
        let wrong = out gt half
      end
      let last = vecmax(wrong * (time gt t_select) * index)
      let settled = t_select
      if last >= length(time) - 1
        echo "cmp_out had not settled when the transient ended"
        let unsettled = 1
        let last = 0
      end
      if last > 0
        let next = last + 1
        let settled = time[last] + (half - out[last]) * (time[next] - time[last]) / (out[next] - out[last])
      end
      let this_ns = 1e9 * (settled - t_select)
      if sign > 0
        let delay_pass_ns = this_ns
      else
        let delay_reject_ns = this_ns
      end
      if this_ns > delay_ns
        let delay_ns = this_ns
      end
      destroy all
      let sign = sign - 2
    end
    if unsettled eq 0
      echo "delay_pass_ns = $&delay_pass_ns"
      echo "delay_reject_ns = $&delay_reject_ns"
      echo "delay_ns = $&delay_ns"
    end
  else
    echo "the +30 mV end rejected, so the trip point lies outside the bracket"
  end
else
  echo "the -30 mV end passed, so the trip point lies outside the bracket"
end
.endc
.end
