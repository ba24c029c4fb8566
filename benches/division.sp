* Division of the discharge mirror through the filter cell's div pins
* At each div code the bench sinks iref = N x i1_level (1 nA unless given), so I1 is i1_level at every
* code. The cell is selected with ack high, so that the reset switch holds the node at vrs, and I1 is
* the current that the cell draws from vrs at its operating point. error_nN_pct is the error of I1
* against iref / N. A transient from that operating point then deselects the cell at 1 us, and the
* node must fall at least 50 mV in the next 20 us x 1 nA / i1_level, so that a current drawn from vrs
* elsewhere than through the node reads as no figure. The largest step scales with the same factor.
* No figure is printed unless the node stands within 20 mV of vrs and then falls at every code. A
* transient alone would read the mirror's gate line still settling from the reset's kick, which takes
* tens of microseconds at N = 1 and 1 nA.

.param i1_level=1n
.csparam i1={i1_level} t_stop={1u + 20u * 1n / i1_level} t_max={0.5u * 1n / i1_level}

xdut vdd vss vrs_cell vth ssn iref div0 div1 vbp vbn xsel ysel ack passen pass filter_cell

* Supplies, levels and the reference
vvdd vdd 0 {vdd}
vvss vss 0 0
vssn ssn 0 0.3
vvrs vrs 0 1.11
vvth vth 0 0.5
iiref 0 iref 1n

* Ammeter in vrs
vmrs vrs vrs_cell 0

* Div pins, each a bit scaled to vdd, so that the control block sets a code with alter
vbit0 bit0 0 0
vbit1 bit1 0 0
ediv0 div0 0 bit0 0 {vdd}
ediv1 div1 0 bit1 0 {vdd}

* Comparator bias, as the array periphery will give it, with its shared lines loaded
ibp vbp 0 10u
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
cbp vbp vdd 5p
ibn vdd vbn 5u
xbn vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
cbn vbn vss 5p

* Selected with the reset held, then deselected at 1 us
vxsel xsel 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vysel ysel 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vack ack 0 {vdd}
vpassen passen 0 0

* Pass line load
cpass pass vss 100f
rpass pass vss 10meg

.option gmin=1e-15 abstol=1e-16

.control
set num_threads=1

* Codes 00, 01, 10 and 11 as div1 and div0, with N = 1, 2, 4 and 8
let divisions = vector(4)
let divisions[0] = 1
let divisions[1] = 2
let divisions[2] = 4
let divisions[3] = 8
let errors = vector(4) * 0
let reset_errors = vector(4) + 1
let falls = vector(4) * 0
let code = 0
let level0 = 0
let level1 = 0
let reference = 0
while code < 4
  let level1 = code gt 1
  let level0 = code - 2 * level1
  let reference = i1 * divisions[code]
  alter vbit0 = $&level0
  alter vbit1 = $&level1
  alter iiref = reference
  op
  let errors[code] = 100 * (i(vmrs) * divisions[code] / reference - 1)
  let reset_errors[code] = abs(v(xdut.vcap) - 1.11)
  destroy all

* Fall of the node from the deselect to the end of the run. The end is read from the last sample,
* because a substituted stop time keeps six digits and a reading at it could miss the run's end.
  tran 1n $&t_stop 0 $&t_max
  meas tran released find v(xdut.vcap) at=1u
  let fallen = v(xdut.vcap)[length(time) - 1]
  print fallen
  let falls[code] = released - fallen
  destroy all
  let code = code + 1
end

* Print the errors only for a node that the reset held at vrs and that then fell
if vecmax(reset_errors) gt 0.02
  echo "the node did not stand at vrs at every code"
else
  if vecmin(falls) lt 0.05
    echo "the node did not fall after the release at every code"
  else
    let error_n1_pct = errors[0]
    let error_n2_pct = errors[1]
    let error_n4_pct = errors[2]
    let error_n8_pct = errors[3]
    echo "error_n1_pct = $&error_n1_pct"
    echo "error_n2_pct = $&error_n2_pct"
    echo "error_n4_pct = $&error_n4_pct"
    echo "error_n8_pct = $&error_n8_pct"
  end
end
.endc
.end
