# Size case plate_tie, a draw with every key at one end of its range (seed 7311), which once failed
kit = "sky130"

[mim_array]
unit_w = 30.0
unit_l = 1.0
columns = 1
rows = 4

[mirror]
unit_w = 0.42
unit_l = 0.5
output_parallel = 8
switch_w = 20.0
switch_l = 0.5

[diff_pair]
w = 6.72
l = 0.5
fingers = 16

[reset_switch]
w = 20.0
l = 20.0

[comparator]
load_w = 0.42
load_l = 20.0
second_w = 0.42
second_l = 0.5
source_w = 0.42
source_l = 20.0
