* Event pattern of the filter cell
* I1 = 100 pA (iref = 800 pA at N = 8), so dT = 165 fF x 0.61 V / 100 pA = 1.0065 ms. The cell starts
* from its DC operating point with iref on, so e1 meets the node at its floor. e2 follows e1 by 0.5 dT
* and e3 follows e2 by 1.5 dT. Each event is a four-phase handshake (select, passen 30 ns later, ack
* for 100 ns from 40 ns, select falling at 130 ns), and pass is read 100 ns after each select edge,
* while passen is high. correct is 1 when e1 and e3 are rejected and e2 is passed. margin_mv is the
* smallest distance of vcap from the comparator's sampled vth (its replica node) 29 ns after the three
* select edges, after the kick of the comparator's power-up, counted positive on the side of the
* right verdict. Both inputs have moved by then, so margin_mv is not in the terms of the comparator
* bench's trip point (offset_mv), which is a level held on the node before select. eN_above_vth_mv
* is each event's vcap less vth 1 ns before its select edge, in those terms: the event passes when
* it lies above the trip point. The levels, iref and the div code are parameters, so that the same
* bench runs at the crossings of the operating ranges. The event times follow dt, and the largest step is
* dt / 50 up to 20 us, because ngspice merges breakpoints closer than 5e-5 of the largest step and would
* lose the handshake's 1 ns edges. The run ends 10 ppm after the third event, which outlasts the six
* digits to which the control language passes the stop time. With waves=1 the run also writes the
* handshake lines, the node, vth, the replica node and the comparator's output into waves.data in its
* own folder, for plots.

.param ssn_level=0.3 vrs_level=1.11 vth_level=0.5 iref_level=800p div0_level=1 div1_level=1 waves=0
.param n_div={2 ** (div0_level + 2 * div1_level)}
.param dt={165f * (vrs_level - vth_level) * n_div / iref_level}
.param t1=1u t2={t1 + 0.5 * dt} t3={t2 + 1.5 * dt}
.csparam t_stop={t3 * 1.00001 + 0.5u} t_max={min(dt / 50, 20u)} waves_on={waves}

xdut vdd vss vrs vth ssn iref div0 div1 vbp vbn xsel ysel ack passen pass filter_cell

* Supplies, levels and the mirror, at N = 8 unless the div levels say otherwise
vvdd vdd 0 {vdd}
vvss vss 0 0
vssn ssn 0 {ssn_level}
vvrs vrs 0 {vrs_level}
vvth vth 0 {vth_level}
iiref 0 iref {iref_level}
vdiv0 div0 0 {div0_level * vdd}
vdiv1 div1 0 {div1_level * vdd}

* Comparator bias, as the array periphery will give it, with its shared lines loaded
ibp vbp 0 10u
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
cbp vbp vdd 5p
ibn vdd vbn 5u
xbn vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
cbn vbn vss 5p

* Three handshakes. Each control line is the sum of one delayed pwl per event, scaled to vdd, so that an
* event's nanosecond edges keep their places at event times of seconds, where a pwl written in absolute
* times rounds them together.
vsel1 sel1 0 pwl(0 0 1n 1 130n 1 131n 0) td={t1}
vsel2 sel2 sel1 pwl(0 0 1n 1 130n 1 131n 0) td={t2}
vsel3 sel3 sel2 pwl(0 0 1n 1 130n 1 131n 0) td={t3}
exsel xsel 0 sel3 0 {vdd}
eysel ysel 0 sel3 0 {vdd}
vpassen1 passen1 0 pwl(0 0 30n 0 31n 1 131n 1 132n 0) td={t1}
vpassen2 passen2 passen1 pwl(0 0 30n 0 31n 1 131n 1 132n 0) td={t2}
vpassen3 passen3 passen2 pwl(0 0 30n 0 31n 1 131n 1 132n 0) td={t3}
epassen passen 0 passen3 0 {vdd}
vack1 ack1 0 pwl(0 0 40n 0 41n 1 140n 1 141n 0) td={t1}
vack2 ack2 ack1 pwl(0 0 40n 0 41n 1 140n 1 141n 0) td={t2}
vack3 ack3 ack2 pwl(0 0 40n 0 41n 1 140n 1 141n 0) td={t3}
eack ack 0 ack3 0 {vdd}

* Strobes that rise through 0.5 V 1 ns before each select edge, 29 ns after it (the decision) and 100 ns
* after it (pass, while passen is high). The verdicts are read where a strobe rises, because the control
* language keeps times to six digits, which is microseconds at event times of seconds.
vbefore1 before1 0 pwl(0 0 0.95n 0 1.05n 1 1.5n 1 1.6n 0) td={t1 - 2n}
vbefore2 before2 before1 pwl(0 0 0.95n 0 1.05n 1 1.5n 1 1.6n 0) td={t2 - 2n}
vbefore3 strobe_before before2 pwl(0 0 0.95n 0 1.05n 1 1.5n 1 1.6n 0) td={t3 - 2n}
vdecision1 decision1 0 pwl(0 0 28.95n 0 29.05n 1 29.5n 1 29.6n 0) td={t1}
vdecision2 decision2 decision1 pwl(0 0 28.95n 0 29.05n 1 29.5n 1 29.6n 0) td={t2}
vdecision3 strobe_decision decision2 pwl(0 0 28.95n 0 29.05n 1 29.5n 1 29.6n 0) td={t3}
vread1 read1 0 pwl(0 0 99.95n 0 100.05n 1 100.5n 1 100.6n 0) td={t1}
vread2 read2 read1 pwl(0 0 99.95n 0 100.05n 1 100.5n 1 100.6n 0) td={t2}
vread3 strobe_read read2 pwl(0 0 99.95n 0 100.05n 1 100.5n 1 100.6n 0) td={t3}

* Pass line load
cpass pass vss 100f
rpass pass vss 10meg

.option gmin=1e-15

.control
set num_threads=1
tran 0.1n $&t_stop 0 $&t_max
let half = v(vdd)[0] / 2

* Write the waveforms for plots
if waves_on > 0
  set wr_singlescale
  set wr_vecnames
  wrdata waves.data v(xsel) v(ack) v(passen) v(pass) v(xdut.vcap) v(vth) v(xdut.xcomparator.replica) v(xdut.cmp_out)
end

* Read each verdict, the node against vth before select, and the node against the sampled vth 1 ns
* before passen rises
let verdicts = vector(3) * 0
let margins = vector(3) * 0
let levels = vector(3) * 0
let expected = vector(3) eq 1
let event = 0
while event < 3
  let count = event + 1
  meas tran before find v(xdut.vcap) when v(strobe_before)=0.5 rise=$&count
  meas tran threshold find v(vth) when v(strobe_before)=0.5 rise=$&count
  let levels[event] = 1000 * (before - threshold)
  meas tran level find v(pass) when v(strobe_read)=0.5 rise=$&count
  meas tran node find v(xdut.vcap) when v(strobe_decision)=0.5 rise=$&count
  meas tran sampled find v(xdut.xcomparator.replica) when v(strobe_decision)=0.5 rise=$&count
  let verdicts[event] = level gt half
  let margins[event] = (2 * expected[event] - 1) * (node - sampled)
  let event = event + 1
end
let correct = (1 - verdicts[0]) * verdicts[1] * (1 - verdicts[2])
let margin_mv = 1000 * vecmin(margins)
let e1_passed = verdicts[0]
let e2_passed = verdicts[1]
let e3_passed = verdicts[2]
let e1_above_vth_mv = levels[0]
let e2_above_vth_mv = levels[1]
let e3_above_vth_mv = levels[2]
echo "e1_above_vth_mv = $&e1_above_vth_mv"
echo "e2_above_vth_mv = $&e2_above_vth_mv"
echo "e3_above_vth_mv = $&e3_above_vth_mv"
echo "e1_passed = $&e1_passed"
echo "e2_passed = $&e2_passed"
echo "e3_passed = $&e3_passed"
echo "margin_mv = $&margin_mv"
echo "correct = $&correct"
.endc
.end
