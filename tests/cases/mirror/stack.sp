* Series-stack error of M1 from kit devices alone
* A single unit takes 1 nA as a diode above ssn, and M1 is built again from the
* kit's devices as two chains of two units, with its drain at 0.8 V, so this
* deck repeats the mirror bench's N = 1 point without the layout or the switches. The
* test gives the unit's size, unit_w and unit_l, from the description.

vssn ssn 0 0.3
vout out 0 0.8
iref 0 gate 1n
xref gate gate ssn 0 sky130_fd_pr__nfet_g5v0d10v5 w={unit_w} l={unit_l}
xa1 out gate mid 0 sky130_fd_pr__nfet_g5v0d10v5 w={unit_w} l={unit_l}
xa2 mid gate ssn 0 sky130_fd_pr__nfet_g5v0d10v5 w={unit_w} l={unit_l}
xb1 out gate mid 0 sky130_fd_pr__nfet_g5v0d10v5 w={unit_w} l={unit_l}
xb2 mid gate ssn 0 sky130_fd_pr__nfet_g5v0d10v5 w={unit_w} l={unit_l}

.option gmin=1e-15 abstol=1e-16

.control
set num_threads=1
op
let error_pct = 100 * (-i(vout) / 1n - 1)
print error_pct
.endc
.end
