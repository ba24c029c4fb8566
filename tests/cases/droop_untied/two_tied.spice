* Two tied units on ssn, the first with the node's whole diffusion and the second with none, and an untied one,
* one tied pfet on tail, and two tied pfets on wide whose node record carries Magic's trailing digit
X1 ssn iref ssn vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.6 pd=4.6 as=3.0 ps=23.0 w=2 l=8
X2 ssn iref ssn vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.2 pd=9.2 as=0 ps=0 w=4 l=8
X3 out iref ssn vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.6 pd=4.6 as=0.6 ps=4.6 w=2 l=8
X4 tail vdd tail vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.6 pd=4.3 as=1.8 ps=12.9 w=4 l=1
X5 tail inp outp vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.6 pd=4.3 as=0.6 ps=4.3 w=4 l=1
X7 wide vdd wide vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.6 pd=4.3 as=19.2 ps=137.60001 w=4 l=1
X8 wide vdd wide vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.2 pd=8.6 as=0 ps=0 w=4 l=1
X9 wide inp outp vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.6 pd=4.3 as=0.6 ps=4.3 w=4 l=1
