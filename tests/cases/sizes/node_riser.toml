# Size case node_riser, a one-key change of the committed description (mirror unit_l 4 um) whose output track once ran under the reset switch's level pin, found by a fault hunt of the folded cell
kit = "sky130"

# Timing capacitor, four cap_mim_m3_1 units
[mim_array]
unit_w = 3.45
unit_l = 3.45
columns = 2
rows = 2

# Discharge mirror, reference bank of eight units and M1 as two chains of two
[mirror]
unit_w = 2.0
unit_l = 4.0
output_parallel = 2
switch_w = 2.0
switch_l = 0.5

# Comparator input pair, per side
[diff_pair]
w = 48.0
l = 1.0
fingers = 12

# Reset switch of the capacitor, and the sampling switch of the replica node
[reset_switch]
w = 0.84
l = 0.5

# Comparator mirror load and the PMOS current sources
[comparator]
load_w = 4.0
load_l = 4.0
second_w = 1.0
second_l = 1.0
source_w = 4.0
source_l = 2.0
