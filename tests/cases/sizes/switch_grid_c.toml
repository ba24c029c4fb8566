# Size case switch_grid_c, drawn at random inside the stated ranges; reset switch and comparator as committed
kit = "sky130"

[mim_array]
unit_w = 8.325
unit_l = 5.535
columns = 1
rows = 1

[mirror]
unit_w = 3.51
unit_l = 9.23
output_parallel = 4
switch_w = 4.43
switch_l = 0.985

[diff_pair]
w = 3.74
l = 4.455
fingers = 4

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
