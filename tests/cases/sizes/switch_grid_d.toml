# Size case switch_grid_d, drawn at random inside the stated ranges; reset switch and comparator as committed
kit = "sky130"

[mim_array]
unit_w = 11.83
unit_l = 10.4
columns = 2
rows = 1

[mirror]
unit_w = 1.845
unit_l = 12.15
output_parallel = 2
switch_w = 4.605
switch_l = 1.055

[diff_pair]
w = 51.22
l = 1.55
fingers = 2

[reset_switch]
w = 0.84
l = 0.5

[comparator]
load_w = 4.0
load_l = 4.0
second_w = 1.0
second_l = 1.0
source_w = 4.0
source_l = 2.0
