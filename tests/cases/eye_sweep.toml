# Eye sweep of the closed-form model against ngspice
#
# Fixed before any ngspice eye result was seen. The grid spans the test chip's range of top-metal
# links, and the region set adds long TopMetal1 links at low rates, where the jitter of
# eq. 10 leaves Region 1.

# L' of every cross-section (a stated input, never derived)
inductance_nh_per_mm = 0.5

# input edge t_r, 0 to 100%, as a share of the bit time T
rise_share = 0.2

[[cross_section]]
layer = "TopMetal2"
width_um = 2.0

[[cross_section]]
layer = "TopMetal1"
width_um = 1.64

[grid]
conductance_s_per_m = [0, 0.5, 1, 2, 3, 4]
termination_ohm = [50, 75, 100, 200, 400]
length_mm = [3, 6, 10, 15, 20]
rate_gbps = [2.5, 5, 10, 20]

# Candidates are taken by length, rate, R_t and G' (innermost), and each is kept while
# its jitter region (by the model's own rule) holds fewer than per_region configurations.
# Only candidates with T - t_r < 2 t_tof count, where the jitter of eq. 10 is not zero.
[region_set]
cross_section = { layer = "TopMetal1", width_um = 1.64 }
conductance_s_per_m = [0, 0.25, 0.5]
termination_ohm = [50, 75, 100, 200, 400]
length_mm = [15, 17.5, 20, 22.5, 25, 27.5, 30]
rate_gbps = [1, 1.25, 1.5, 1.75, 2, 2.5, 3, 3.5, 4, 4.5, 5]
per_region = 20
