* Window of the filter cell
* I1 = 1 nA (iref = 8 nA at N = 8). Each trial starts from the idle cell at its DC operating point
* and gives two events isi apart, each a four-phase handshake (select, passen 30 ns later, ack for
* 100 ns from 40 ns, select falling at 130 ns). The trial ends 35 ns after the second select edge
* and reads pass 34 ns after it, while passen is high. dt_us is the longest isi whose second
* event passes: 25 us must pass and 250 us must reject, else the failing end is printed, and the
* bracket is then halved 12 times.

.param isi=25u t_first=1u

xdut vdd vss vrs vth ssn iref div0 div1 vbp vbn xsel ysel ack passen pass filter_cell

* Supplies, levels and the mirror at N = 8
vvdd vdd 0 {vdd}
vvss vss 0 0
vssn ssn 0 0.3
vvrs vrs 0 1.11
vvth vth 0 0.5
iiref 0 iref 8n
vdiv0 div0 0 {vdd}
vdiv1 div1 0 {vdd}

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
let low = 25e-6
let high = 250e-6
let middle = 0
let step = 0
let passed_low = 0
let passed_high = 0
let t_end = 0
let t_read = 0
let delay = 0
let delay_passen = 0
let dt_us = 0

* Try both ends of the bracket. Steps grow to 5 us only in the idle discharge, since the edges
* of each event cut the step to a fraction of a nanosecond.
let middle = low
let delay = 1u + middle
let delay_passen = delay + 30n
alter @vsel2[pulse] = [ 0 1 $&delay 1n 1n 129n 1 ]
alter @vpassen2[pulse] = [ 0 1 $&delay_passen 1n 1n 100n 1 ]
tran 0.1n 26.035u 0 5u
let half = v(vdd)[0] / 2
meas tran level find v(pass) at=26.034u
let passed_low = level gt half
destroy all
let middle = high
let delay = 1u + middle
let delay_passen = delay + 30n
alter @vsel2[pulse] = [ 0 1 $&delay 1n 1n 129n 1 ]
alter @vpassen2[pulse] = [ 0 1 $&delay_passen 1n 1n 100n 1 ]
tran 0.1n 251.035u 0 5u
meas tran level find v(pass) at=251.034u
let passed_high = level gt half
destroy all

if passed_low eq 0
  echo "the 25 us end rejected, so the window lies under the bracket"
  echo "dt_us = 25"
else
  if passed_high eq 1
    echo "the 250 us end passed, so the window lies over the bracket"
    echo "dt_us = 250"
  else

* Halve the bracket 12 times, to 0.055 us
    while step < 12
      let middle = (low + high) / 2
      let delay = 1u + middle
      let delay_passen = delay + 30n
      alter @vsel2[pulse] = [ 0 1 $&delay 1n 1n 129n 1 ]
      alter @vpassen2[pulse] = [ 0 1 $&delay_passen 1n 1n 100n 1 ]
      let t_end = 1u + middle + 35n
      let t_read = 1u + middle + 34n
      tran 0.1n $&t_end 0 5u
      meas tran level find v(pass) at=$&t_read
      if level gt half
        let low = middle
      else
        let high = middle
      end
      destroy all
      let step = step + 1
    end
    let dt_us = 1e6 * (low + high) / 2
    echo "dt_us = $&dt_us"
  end
end
.endc
.end
