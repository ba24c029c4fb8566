# Size case pair_contact, drawn at random inside the stated ranges; reset switch and comparator as committed
kit = "sky130"

[mim_array]
unit_w = 2.64
unit_l = 6.62
columns = 1
rows = 4

[mirror]
unit_w = 3.265
unit_l = 4.15
output_parallel = 2
switch_w = 1.41
switch_l = 1.15

[diff_pair]
w = 37.28
l = 3.695
fingers = 8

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
