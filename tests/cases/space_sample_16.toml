# Point sample_16 of the search space, sample 16 of 16 drawn with seed 1 uniformly over the space's unit
# cube (transconductor_nx 2, transconductor_units 2, quad_nx 1, quad_units 4, cascode_nx 2, cascode_units 2,
# tail_current_ma 0.377954, bleed_share 0.232914, sink_area 5.54515, load_ohms 2376.57, load_width 1.31437,
# degeneration_ohms 64.4724, cascode_shunt_ff 199.294, filter_pole_ghz 11.109, filter_q 0.879122,
# follower_current_ma 0.12683, rf_coupling_ff 104.597, lo_coupling_ff 63.8018, lo_common_mode 0.598275).
# pewit/corners.py generated this file from design/space.toml. Write the set again with make space-cases
# rather than edit it.
# Drawn with the LO common mode at 0.5983 of vcc, the filter pole at 9.427 GHz and its Q at 0.7460.

chosen_by = "pewit/corners.py, corner set of design/space.toml, corner sample_16"

[transconductor]
nx = 2
units = 2

[quad]
nx = 1
units = 4

[degeneration]
ohms = 64.47
width = 8.0

[bridge]
femtofarads = 1000.0

[sink]
finger_width = 11.77
length = 1.18
fingers = 16

[sink_degeneration]
ohms = 150.0
width = 4.3

[reference]
fingers = 2
ohms = 49587.10000000001
width = 0.5

[bleed]
ohms = 23788.79999999999
width = 1.0

[base_divider]
top_ohms = 36000.0
bottom_ohms = 30000.0
width = 0.5

[base_feed]
ohms = 3000.0
width = 0.5

[lo_divider]
top_ohms = 26513.8
bottom_ohms = 39486.2
width = 0.5

[lo_feed]
ohms = 3000.0
width = 0.5

[load]
ohms = 2376.6
width = 1.31

[coupling]
rf_femtofarads = 104.6
lo_femtofarads = 63.8

[cascode]
nx = 2
units = 2

[cascode_shunt]
femtofarads = 199.29

[cascode_divider]
top_ohms = 18000.0
bottom_ohms = 114000.0
width = 0.5

[cascode_bypass]
femtofarads = 500.0

[filter]
first_ohms = 200.0
second_ohms = 200.0
width = 1.0
feedback_femtofarads = 67.86
ground_femtofarads = 2.15

[follower]
nx = 1
units = 1

[follower_bias]
ohms = 14351.700000000013
width = 0.5

[follower_collector]
ohms = 1000.0
width = 1.0

[output_shunt]
femtofarads = 6.27
