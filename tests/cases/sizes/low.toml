# Size case low: every key at the low end of its range
kit = "sky130"

[mim_array]
unit_w = 1.0
unit_l = 1.0
columns = 1
rows = 1

[mirror]
unit_w = 0.42
unit_l = 0.5
output_parallel = 2
switch_w = 0.42
switch_l = 0.5

[diff_pair]
w = 0.84
l = 0.5
fingers = 2

[reset_switch]
w = 0.84
l = 0.5

[comparator]
load_w = 0.42
load_l = 0.5
second_w = 0.42
second_l = 0.5
source_w = 0.42
source_l = 0.5
