# Size case mirror_wide_metal, drawn at random inside the stated ranges; reset switch and comparator as committed
kit = "sky130"

[mim_array]
unit_w = 9.87
unit_l = 4.26
columns = 1
rows = 1

[mirror]
unit_w = 5.425
unit_l = 10.195
output_parallel = 8
switch_w = 5.11
switch_l = 1.42

[diff_pair]
w = 36.27
l = 2.56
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
