* An untied unit whose drain area is not a number
X1 vcap reset_b vcap vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.063 pd=0.72 as=0.663 ps=5.32 w=0.42 l=0.5
X2 vcap iref mid1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.6u6 pd=4.6 as=0.6 ps=4.6 w=2 l=8
