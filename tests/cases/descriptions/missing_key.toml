# Description without mirror.switch_l
kit = "sky130"

# Timing capacitor, four cap_mim_m3_1 units
[mim_array]
unit_w = 3.9
unit_l = 3.9
columns = 2
rows = 2

# Discharge mirror, reference bank of eight units and M1 as two chains of two
[mirror]
unit_w = 2.0
unit_l = 16.0
output_parallel = 2
switch_w = 2.0

# Comparator input pair, per side
[diff_pair]
w = 20.0
l = 1.0
fingers = 4
