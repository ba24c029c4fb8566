# Size case switch_grid_b, drawn at random inside the stated ranges; reset switch and comparator as committed
kit = "sky130"

[mim_array]
unit_w = 9.985
unit_l = 9.13
columns = 4
rows = 4

[mirror]
unit_w = 3.45
unit_l = 9.89
output_parallel = 4
switch_w = 4.22
switch_l = 1.105

[diff_pair]
w = 11.35
l = 2.565
fingers = 10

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
