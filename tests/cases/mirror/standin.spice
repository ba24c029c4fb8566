* Stand-in mirror with a known division error
* I1 is 1.03 x iref / N, with N decoded from div as the drawn mirror decodes it,
* and the whole of iref crosses 10 kohm into d4, so the drop is iref x 10 kohm.
.subckt mirror iref out ssn div0 div1 vss
rdrop iref d4 10k
vd4 d4 ssn 1.0
bout out ssn i = 1.03 * i(vd4) / ((1 + u(v(div0, vss) - 1.35)) * (1 + 3 * u(v(div1, vss) - 1.35)))
.ends mirror
