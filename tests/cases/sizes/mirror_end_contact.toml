# Size case mirror_end_contact, a draw uniform inside the ranges (seed 5527), which once failed
# mirror.unit_w, drawn as 74.41 um, is brought inside the range that later stopped at 10 um
kit = "sky130"

[mim_array]
unit_w = 10.105
unit_l = 8.145
columns = 3
rows = 2

[mirror]
unit_w = 9.41
unit_l = 17.73
output_parallel = 4
switch_w = 7.165
switch_l = 9.68

[diff_pair]
w = 32.3
l = 2.11
fingers = 2

[reset_switch]
w = 4.62
l = 3.12

[comparator]
load_w = 7.745
load_l = 1.915
second_w = 9.715
second_l = 13.61
source_w = 6.615
source_l = 16.765
