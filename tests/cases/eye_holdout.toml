# Hold-out links of the eye model
#
# Links off the eye sweep grid, in width and in L', which missed 20% in eye height or time
# opening. Each link states its own cross-section and L'. R' and C' come from the kit's LEF for
# the layer and width, as for every link of the sweep.

# Doublings of segments and maximum step tried before a link counts as not settled. Two links
# had not settled after the convergence study's four, so the hold-out runs try one more.
doublings = 5

[[link]]
layer = "TopMetal2"
width_um = 5.0
inductance_nh_per_mm = 0.3
conductance_s_per_m = 4
termination_ohm = 50
length_mm = 20
rate_gbps = 20
rise_share = 0.2

[[link]]
layer = "TopMetal1"
width_um = 3.0
inductance_nh_per_mm = 0.3
conductance_s_per_m = 0
termination_ohm = 400
length_mm = 20
rate_gbps = 10
rise_share = 0.2

[[link]]
layer = "TopMetal2"
width_um = 10.0
inductance_nh_per_mm = 0.8
conductance_s_per_m = 4
termination_ohm = 400
length_mm = 15
rate_gbps = 10
rise_share = 0.2
