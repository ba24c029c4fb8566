* The tied dummy of one_tied written in lower case over two lines, and an untied unit continued too
x1 vcap reset_b vcap vss
+ sky130_fd_pr__nfet_g5v0d10v5 ad=0.063 pd=0.72 as=1.452 ps=12.08 w=0.42 l=0.5
X2 vcap iref mid1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.6 pd=4.6
+ as=0.6 ps=4.6 w=2 l=8
X3 vcap iref mid2 vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.6 pd=4.6 as=0.6 ps=4.6 w=2 l=8
X4 vrs reset vcap vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.126 pd=1.44 as=0.063 ps=0.72 w=0.84 l=0.5
X5 vrs reset vcap vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.126 pd=1.44 as=0.063 ps=0.72 w=0.84 l=0.5
