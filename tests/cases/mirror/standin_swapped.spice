* Stand-in mirror with div0 and div1 exchanged
* As the stand-in with a known division error, but div1 is read as the low bit.
.subckt mirror iref out ssn div0 div1 vss
rdrop iref d4 10k
vd4 d4 ssn 1.0
bout out ssn i = 1.03 * i(vd4) / ((1 + u(v(div1, vss) - 1.35)) * (1 + 3 * u(v(div0, vss) - 1.35)))
.ends mirror
