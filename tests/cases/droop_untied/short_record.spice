* A tied unit whose larger side is less than the net's other junctions carry, so it is no node record
X1 ssn iref ssn vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.6 pd=4.6 as=0.9 ps=6.9 w=2 l=8
X2 out iref ssn vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.6 pd=4.6 as=0.6 ps=4.6 w=2 l=8
X3 out iref ssn vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.6 pd=4.6 as=0.6 ps=4.6 w=2 l=8
