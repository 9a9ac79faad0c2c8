# Index grid of Wulex's driver-cell Liberty
# Starting grid, written before the grid study has run. `wulex study liberty-grid` rewrites it.
# Every cell takes the kit's 7 by 7 index values of an X1 cell. k_ohm is the k of each driver
# cell from the drivers fit, read from the k_ohm lines of three runs at commit a1158ca
# (PDK_ROOT=/opt/pdk):
#   cargo run --release --locked -- bench drivers --corner typ --jobs 2 --build /tmp/wt-table-build
#   cargo run --release --locked -- bench drivers --corner slow --jobs 2 --build /tmp/wt-table-build
#   cargo run --release --locked -- bench drivers --corner fast --jobs 2 --build /tmp/wt-table-build
# sg13g2_buf_1 has no drivers fit, so it has no k_ohm and keeps the X1 load index.

[[cell]]
name = "sg13g2_inv_1"
slew_ns = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
load_x1_pf = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]

[[cell]]
name = "sg13g2_inv_8"
slew_ns = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
load_x1_pf = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]

[[cell]]
name = "sg13g2_nand2_1"
slew_ns = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
load_x1_pf = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]

[[cell]]
name = "sg13g2_nor3_1"
slew_ns = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
load_x1_pf = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]

[[cell]]
name = "sg13g2_a21oi_1"
slew_ns = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
load_x1_pf = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]

[[cell]]
name = "sg13g2_mux2_1"
slew_ns = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
load_x1_pf = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]

[[cell]]
name = "sg13g2_xnor2_1"
slew_ns = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
load_x1_pf = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]

[[cell]]
name = "sg13g2_buf_1"
slew_ns = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
load_x1_pf = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]

[[corner]]
name = "typ"
k_ohm = { sg13g2_a21oi_1 = 7683.7, sg13g2_inv_1 = 4620.5, sg13g2_inv_8 = 579.6, sg13g2_mux2_1 = 3975.7, sg13g2_nand2_1 = 5933.0, sg13g2_nor3_1 = 8585.3, sg13g2_xnor2_1 = 7643.2 }

[[corner]]
name = "slow"
k_ohm = { sg13g2_a21oi_1 = 12452.5, sg13g2_inv_1 = 7477.9, sg13g2_inv_8 = 938.2, sg13g2_mux2_1 = 6456.4, sg13g2_nand2_1 = 9654.2, sg13g2_nor3_1 = 13859.5, sg13g2_xnor2_1 = 12566.0 }

[[corner]]
name = "fast"
k_ohm = { sg13g2_a21oi_1 = 4906.8, sg13g2_inv_1 = 2966.2, sg13g2_inv_8 = 372.1, sg13g2_mux2_1 = 2531.8, sg13g2_nand2_1 = 3894.3, sg13g2_nor3_1 = 5302.7, sg13g2_xnor2_1 = 4792.9 }
