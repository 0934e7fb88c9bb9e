# Point sample_03 of the search space, sample 3 of 16 drawn with seed 1 uniformly over the space's unit cube
# (transconductor_nx 3, transconductor_units 1, quad_nx 2, quad_units 4, cascode_nx 1, cascode_units 1,
# tail_current_ma 0.805039, bleed_share 0.654513, sink_area 13.4149, load_ohms 580.822, load_width 1.74505,
# degeneration_ohms 61.4243, cascode_shunt_ff 92.5431, filter_pole_ghz 15.051, filter_q 1.11774,
# follower_current_ma 0.261549, rf_coupling_ff 227.174, lo_coupling_ff 291.931, lo_common_mode 0.512084).
# pewit/corners.py generated this file from design/space.toml. Write the set again with make space-cases
# rather than edit it.
# Drawn with the LO common mode at 0.5121 of vcc, the filter pole at 15.051 GHz and its Q at 1.1177.

chosen_by = "pewit/corners.py, corner set of design/space.toml, corner sample_03"

[transconductor]
nx = 3
units = 1

[quad]
nx = 2
units = 4

[degeneration]
ohms = 61.42
width = 8.0

[bridge]
femtofarads = 1000.0

[sink]
finger_width = 18.31
length = 1.83
fingers = 16

[sink_degeneration]
ohms = 150.0
width = 4.3

[reference]
fingers = 2
ohms = 21132.099999999984
width = 0.5

[bleed]
ohms = 4479.899999999996
width = 1.0

[base_divider]
top_ohms = 36000.0
bottom_ohms = 30000.0
width = 0.5

[base_feed]
ohms = 3000.0
width = 0.5

[lo_divider]
top_ohms = 32202.5
bottom_ohms = 33797.5
width = 0.5

[lo_feed]
ohms = 3000.0
width = 0.5

[load]
ohms = 580.8
width = 1.75

[coupling]
rf_femtofarads = 227.2
lo_femtofarads = 291.9

[cascode]
nx = 1
units = 1

[cascode_shunt]
femtofarads = 92.54

[cascode_divider]
top_ohms = 18000.0
bottom_ohms = 114000.0
width = 0.5

[cascode_bypass]
femtofarads = 500.0

[filter]
first_ohms = 290.0
second_ohms = 290.0
width = 1.0
feedback_femtofarads = 54.33
ground_femtofarads = 2.15

[follower]
nx = 1
units = 1

[follower_bias]
ohms = 8876.199999999997
width = 0.5

[follower_collector]
ohms = 1000.0
width = 1.0

[output_shunt]
femtofarads = 6.27
