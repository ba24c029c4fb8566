# Size case high: every key at the high end of its range
kit = "sky130"

[mim_array]
unit_w = 30.0
unit_l = 30.0
columns = 4
rows = 4

[mirror]
unit_w = 10.0
unit_l = 20.0
output_parallel = 8
switch_w = 20.0
switch_l = 20.0

[diff_pair]
w = 100.0
l = 20.0
fingers = 16

[reset_switch]
w = 20.0
l = 20.0

[comparator]
load_w = 10.0
load_l = 20.0
second_w = 10.0
second_l = 20.0
source_w = 10.0
source_l = 20.0
