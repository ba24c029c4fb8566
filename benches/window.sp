* Window of the filter cell
* I1 = 1 nA (iref = 8 nA at N = 8). Each trial starts from the idle cell at its DC operating point
* and gives two events isi apart, each a four-phase handshake (select, passen 30 ns later, ack for
* 100 ns from 40 ns, select falling at 130 ns). The trial ends 35 ns after the second select edge
* and reads pass 34 ns after it, while passen is high. dt_us is the longest isi whose second
* event passes: 25 us must pass and 250 us must reject, else the failing end is printed, and the
* bracket is then halved 12 times. The levels, iref and the div code are parameters. The bracket
* and the largest step (5 us) follow dT = 165 fF (vrs - vth) N / iref in the same ratios, and equal
* the figures above at the defaults, but the bracket never starts within 0.2 us of the first event,
* so that the two handshakes cannot overlap. Event times reach the sources and the reading as
* vectors, because a substituted number keeps six digits, which is 100 ns at 100 ms.

.param ssn_level=0.3 vrs_level=1.11 vth_level=0.5 iref_level=8n div0_level=1 div1_level=1
.param n_div={2 ** (div0_level + 2 * div1_level)}
.param dt={165f * (vrs_level - vth_level) * n_div / iref_level}
.param dt_scale={dt / (165f * (1.11 - 0.5) * 8 / 8n)}
.param isi=25u t_first=1u
.csparam bracket_scale={dt_scale}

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

* Two handshakes, the second isi after the first. Each control line is the sum of one pulse per event
* scaled to vdd, so that a trial moves the second event by altering its pulse alone.
vsel1 sel1 0 pulse(0 1 {t_first} 1n 1n 129n 1)
vsel2 sel2 sel1 pulse(0 1 {t_first + isi} 1n 1n 129n 1)
exsel xsel 0 sel2 0 {vdd}
eysel ysel 0 sel2 0 {vdd}
vpassen1 passen1 0 pulse(0 1 {t_first + 30n} 1n 1n 100n 1)
vpassen2 passen2 passen1 pulse(0 1 {t_first + isi + 30n} 1n 1n 100n 1)
epassen passen 0 passen2 0 {vdd}
vack1 ack1 0 pulse(0 1 {t_first + 40n} 1n 1n 99n 1)
eack ack 0 ack1 0 {vdd}

* Pass line load
cpass pass vss 100f
rpass pass vss 10meg

.option gmin=1e-15

.control
set num_threads=1

* Keep every figure in the constant plot, so that it outlives each trial's plot
let half = 0
let low = 25e-6 * bracket_scale
let high = 250e-6 * bracket_scale
let largest = 5e-6 * bracket_scale
let middle = 0
let trial = 0
let trials = 14
let passed = 0
let passed_low = 0
let passed_high = 0
let t_end = 0
let t_read = 0
let select_pulse = vector(7)
let passen_pulse = vector(7)
let dt_us = 0
let low_us = 0
let high_us = 0

* Start the bracket 0.2 us after the first event at the earliest
if low < 0.2e-6
  let low = 0.2e-6
end
let low_us = 1e6 * low
let high_us = 1e6 * high

* Pulses of the second event, whose start each trial sets
let select_pulse[0] = 0
let select_pulse[1] = 1
let select_pulse[3] = 1n
let select_pulse[4] = 1n
let select_pulse[5] = 129n
let select_pulse[6] = 1
let passen_pulse[0] = 0
let passen_pulse[1] = 1
let passen_pulse[3] = 1n
let passen_pulse[4] = 1n
let passen_pulse[5] = 100n
let passen_pulse[6] = 1

* Try both ends of the bracket, then halve it 12 times, to 0.055 us at the defaults. Steps grow to
* the largest step only in the idle discharge, since the edges of each event cut the step to a
* fraction of a nanosecond.
while trial < trials
  if trial eq 0
    let middle = low
  end
  if trial eq 1
    let middle = high
  end
  if trial > 1
    let middle = (low + high) / 2
  end
  let select_pulse[2] = 1u + middle
  let passen_pulse[2] = 1u + middle + 30n
  alter @vsel2[pulse] = select_pulse
  alter @vpassen2[pulse] = passen_pulse
  let t_end = 1u + middle + 35n
  let t_read = 1u + middle + 34n

* Stop at least 1 ns after the reading once six digits of t_end round coarser than that
  if t_end > 1e-3
    let t_end = t_end + 1e-5 * t_end
  end
  tran 0.1n $&t_end 0 $&largest
  let half = v(vdd)[0] / 2

* Read pass between the samples around t_read
  let index = vector(length(time))
  let before = vecmax((time le t_read) * index)
  let after = before + 1
  let level = v(pass)[before] + (t_read - time[before]) * (v(pass)[after] - v(pass)[before]) / (time[after] - time[before])
  let passed = level gt half
  destroy all
  if trial eq 0
    let passed_low = passed
  end
  if trial eq 1
    let passed_high = passed
    if passed_low eq 0 or passed_high eq 1
      let trials = 2
    end
  end
  if trial > 1
    if passed eq 1
      let low = middle
    else
      let high = middle
    end
  end
  let trial = trial + 1
end

if passed_low eq 0
  echo "the $&low_us us end rejected, so the window lies under the bracket"
  echo "dt_us = $&low_us"
else
  if passed_high eq 1
    echo "the $&high_us us end passed, so the window lies over the bracket"
    echo "dt_us = $&high_us"
  else
    let dt_us = 1e6 * (low + high) / 2
    echo "dt_us = $&dt_us"
  end
end
.endc
.end
