# Timing set of the paths bench
#
# Each driver cell drives 2 um TopMetal2 into a receiver sg13g2_inv_1 with a fixed load. Its
# lengths are legal by max_capacitance and max_transition of the kit's tables at typ, slow and
# fast, with the receiver's input slew inside its table, for this ramp and load. The X1 cells take
# 0.5 mm, 1 mm and their longest legal length in steps of 0.25 mm, and sg13g2_inv_8 1 mm, 4 mm and
# its longest legal length up to 8 mm. tests/link_paths.rs checks every length at every corner
# through OpenSTA, and that 0.25 mm more is illegal at one corner or more.

layer = "TopMetal2"
width_um = 2.0
inductance_nh_per_mm = 0.5
ramp_ps = 100
load_ff = 10

[[path]]
cell = "sg13g2_inv_1"
lengths_mm = [0.5, 1.0, 3.25]

[[path]]
cell = "sg13g2_inv_8"
lengths_mm = [1.0, 4.0, 8.0]

[[path]]
cell = "sg13g2_nand2_1"
lengths_mm = [0.5, 1.0, 3.0]

[[path]]
cell = "sg13g2_nor3_1"
lengths_mm = [0.5, 1.0, 1.25]

[[path]]
cell = "sg13g2_a21oi_1"
lengths_mm = [0.5, 1.0, 2.0]

[[path]]
cell = "sg13g2_mux2_1"
lengths_mm = [0.5, 1.0, 3.25]

[[path]]
cell = "sg13g2_xnor2_1"
lengths_mm = [0.5, 1.0, 2.0]
