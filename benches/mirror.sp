* Mirror ratio and drain switch drop
* I1 is held near 1 nA at every division (iref = N x 1 nA), with out at 0.8 V
* between vrs and vth. The drop is taken across the two series switches of the
* quad, the longest path, at the top of the iref range.

.param b0=0 b1=0 ir=1n
x1 iref out ssn div0 div1 vss mirror
vvss vss 0 0
vssn ssn 0 0.3
vout out 0 0.8
vdiv0 div0 0 {b0*vdd}
vdiv1 div1 0 {b1*vdd}
iref 0 iref {ir}

.option gmin=1e-15 abstol=1e-16

.control
set num_threads=1

* Measure the division error at N = 1, 2, 4 and 8
op
let error_n1_pct = 100 * (-i(vout) / 1n - 1)
print error_n1_pct
alterparam b0=1
alterparam ir=2n
reset
op
let error_n2_pct = 100 * (-i(vout) / 1n - 1)
print error_n2_pct
alterparam b0=0
alterparam b1=1
alterparam ir=4n
reset
op
let error_n4_pct = 100 * (-i(vout) / 1n - 1)
print error_n4_pct
alterparam b0=1
alterparam ir=8n
reset
op
let error_n8_pct = 100 * (-i(vout) / 1n - 1)
print error_n8_pct

* Measure the drop of the quad's switches at 0.3 uA and N = 8
alterparam ir=0.3u
reset
op
let drop_mv = 1000 * (v(iref) - v(x1.d4))
print drop_mv
.endc
.end
