# Point sample_12 of the search space, sample 12 of 16 drawn with seed 1 uniformly over the space's unit
# cube (transconductor_nx 1, transconductor_units 3, quad_nx 2, quad_units 4, cascode_nx 1, cascode_units 2,
# tail_current_ma 0.780977, bleed_share 0.461824, sink_area 15.3699, load_ohms 361.751, load_width 1.5882,
# degeneration_ohms 12.5774, cascode_shunt_ff 52.7349, filter_pole_ghz 18.9319, filter_q 0.649078,
# follower_current_ma 0.239779, rf_coupling_ff 301.898, lo_coupling_ff 621.31, lo_common_mode 0.628838).
# pewit/corners.py generated this file from design/space.toml. Write the set again with make space-cases
# rather than edit it.
# Drawn with the LO common mode at 0.6288 of vcc, the filter pole at 18.928 GHz and its Q at 0.6492.

chosen_by = "pewit/corners.py, corner set of design/space.toml, corner sample_12"

[transconductor]
nx = 1
units = 3

[quad]
nx = 2
units = 4

[degeneration]
ohms = 12.58
width = 16.0

[bridge]
femtofarads = 1000.0

[sink]
finger_width = 19.6
length = 1.96
fingers = 16

[sink_degeneration]
ohms = 150.0
width = 4.3

[reference]
fingers = 2
ohms = 21984.700000000008
width = 0.5

[bleed]
ohms = 5517.0
width = 1.0

[base_divider]
top_ohms = 36000.0
bottom_ohms = 30000.0
width = 0.5

[base_feed]
ohms = 3000.0
width = 0.5

[lo_divider]
top_ohms = 24496.7
bottom_ohms = 41503.3
width = 0.5

[lo_feed]
ohms = 3000.0
width = 0.5

[load]
ohms = 361.8
width = 1.59

[coupling]
rf_femtofarads = 301.9
lo_femtofarads = 621.3

[cascode]
nx = 1
units = 2

[cascode_shunt]
femtofarads = 52.73

[cascode_divider]
top_ohms = 18000.0
bottom_ohms = 114000.0
width = 0.5

[cascode_bypass]
femtofarads = 500.0

[filter]
first_ohms = 613.7
second_ohms = 613.7
width = 0.5
feedback_femtofarads = 14.49
ground_femtofarads = 2.15

[follower]
nx = 1
units = 1

[follower_bias]
ohms = 9735.099999999999
width = 0.5

[follower_collector]
ohms = 1000.0
width = 1.0

[output_shunt]
femtofarads = 6.27
