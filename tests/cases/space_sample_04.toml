# Point sample_04 of the search space, sample 4 of 16 drawn with seed 1 uniformly over the space's unit cube
# (transconductor_nx 1, transconductor_units 4, quad_nx 1, quad_units 1, cascode_nx 2, cascode_units 2,
# tail_current_ma 0.77214, bleed_share 0.368498, sink_area 3.37724, load_ohms 722.317, load_width 1.66766,
# degeneration_ohms 40.9894, cascode_shunt_ff 119.311, filter_pole_ghz 13.8763, filter_q 0.520702,
# follower_current_ma 0.0608718, rf_coupling_ff 411.236, lo_coupling_ff 950.882, lo_common_mode 0.707614).
# pewit/corners.py generated this file from design/space.toml. Write the set again with make space-cases
# rather than edit it.
# Drawn with the LO common mode at 0.7076 of vcc, the filter pole at 13.875 GHz and its Q at 0.5207.

chosen_by = "pewit/corners.py, corner set of design/space.toml, corner sample_04"

[transconductor]
nx = 1
units = 4

[quad]
nx = 1
units = 1

[degeneration]
ohms = 40.99
width = 8.0

[bridge]
femtofarads = 1000.0

[sink]
finger_width = 9.19
length = 0.92
fingers = 16

[sink_degeneration]
ohms = 150.0
width = 4.3

[reference]
fingers = 2
ohms = 22243.999999999985
width = 0.5

[bleed]
ohms = 6313.499999999998
width = 1.0

[base_divider]
top_ohms = 36000.0
bottom_ohms = 30000.0
width = 0.5

[base_feed]
ohms = 3000.0
width = 0.5

[lo_divider]
top_ohms = 19297.5
bottom_ohms = 46702.5
width = 0.5

[lo_feed]
ohms = 3000.0
width = 0.5

[load]
ohms = 722.3
width = 1.67

[coupling]
rf_femtofarads = 411.2
lo_femtofarads = 950.9

[cascode]
nx = 2
units = 2

[cascode_shunt]
femtofarads = 119.31

[cascode_divider]
top_ohms = 18000.0
bottom_ohms = 114000.0
width = 0.5

[cascode_bypass]
femtofarads = 500.0

[filter]
first_ohms = 990.2
second_ohms = 990.2
width = 0.5
feedback_femtofarads = 9.52
ground_femtofarads = 2.15

[follower]
nx = 1
units = 1

[follower_bias]
ohms = 35769.600000000006
width = 0.5

[follower_collector]
ohms = 1000.0
width = 1.0

[output_shunt]
femtofarads = 6.27
