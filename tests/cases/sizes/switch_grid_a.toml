# Size case switch_grid_a, drawn at random inside the stated ranges; reset switch and comparator as committed
kit = "sky130"

[mim_array]
unit_w = 3.505
unit_l = 10.12
columns = 2
rows = 1

[mirror]
unit_w = 3.59
unit_l = 1.195
output_parallel = 4
switch_w = 0.815
switch_l = 1.275

[diff_pair]
w = 32.07
l = 4.91
fingers = 6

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
