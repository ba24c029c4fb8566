* A transistor line cut short before its model
X1 vcap reset_b vcap sky130_fd_pr__nfet_g5v0d10v5
X2 vcap iref mid1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.6 pd=4.6 as=0.6 ps=4.6 w=2 l=8
