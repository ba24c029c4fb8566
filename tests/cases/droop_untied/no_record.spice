* Two tied units on ssn that both carry an empty side, so neither holds Magic's node record
X1 ssn iref ssn vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.6 pd=4.6 as=0 ps=0 w=2 l=8
X2 ssn iref ssn vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.6 pd=4.6 as=0 ps=0 w=2 l=8
