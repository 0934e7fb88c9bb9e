# Point sample_06 of the search space, sample 6 of 16 drawn with seed 1 uniformly over the space's unit cube
# (transconductor_nx 3, transconductor_units 4, quad_nx 2, quad_units 3, cascode_nx 1, cascode_units 1,
# tail_current_ma 0.909007, bleed_share 0.534499, sink_area 1.74033, load_ohms 715.588, load_width 1.22739,
# degeneration_ohms 26.2795, cascode_shunt_ff 105.262, filter_pole_ghz 14.4617, filter_q 0.936443,
# follower_current_ma 0.203113, rf_coupling_ff 197.257, lo_coupling_ff 54.3709, lo_common_mode 0.580362).
# pewit/corners.py generated this file from design/space.toml. Write the set again with make space-cases
# rather than edit it.
# Drawn with the LO common mode at 0.5804 of vcc, the filter pole at 14.461 GHz and its Q at 0.9365.

chosen_by = "pewit/corners.py, corner set of design/space.toml, corner sample_06"

[transconductor]
nx = 3
units = 4

[quad]
nx = 2
units = 3

[degeneration]
ohms = 26.28
width = 8.0

[bridge]
femtofarads = 1000.0

[sink]
finger_width = 6.6
length = 0.66
fingers = 16

[sink_degeneration]
ohms = 150.0
width = 4.3

[reference]
fingers = 2
ohms = 18475.699999999993
width = 0.5

[bleed]
ohms = 4441.600000000002
width = 1.0

[base_divider]
top_ohms = 36000.0
bottom_ohms = 30000.0
width = 0.5

[base_feed]
ohms = 3000.0
width = 0.5

[lo_divider]
top_ohms = 27696.1
bottom_ohms = 38303.9
width = 0.5

[lo_feed]
ohms = 3000.0
width = 0.5

[load]
ohms = 715.6
width = 1.23

[coupling]
rf_femtofarads = 197.3
lo_femtofarads = 54.4

[cascode]
nx = 1
units = 1

[cascode_shunt]
femtofarads = 105.26

[cascode_divider]
top_ohms = 18000.0
bottom_ohms = 114000.0
width = 0.5

[cascode_bypass]
femtofarads = 500.0

[filter]
first_ohms = 363.2
second_ohms = 363.2
width = 1.0
feedback_femtofarads = 37.93
ground_femtofarads = 2.15

[follower]
nx = 1
units = 1

[follower_bias]
ohms = 10786.200000000003
width = 0.5

[follower_collector]
ohms = 1000.0
width = 1.0

[output_shunt]
femtofarads = 6.27
