# Size case gate_b_column, a draw uniform inside the ranges (seed 5527), which once failed
# mirror.unit_w, drawn as 24.985 um, is brought inside the range that later stopped at 10 um
kit = "sky130"

[mim_array]
unit_w = 13.08
unit_l = 29.735
columns = 3
rows = 2

[mirror]
unit_w = 9.985
unit_l = 2.72
output_parallel = 2
switch_w = 1.105
switch_l = 8.26

[diff_pair]
w = 48.2
l = 1.965
fingers = 2

[reset_switch]
w = 18.88
l = 5.555

[comparator]
load_w = 6.065
load_l = 15.545
second_w = 3.725
second_l = 16.425
source_w = 5.895
source_l = 1.6
