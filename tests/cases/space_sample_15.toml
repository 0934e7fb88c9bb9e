# Point sample_15 of the search space, sample 15 of 16 drawn with seed 1 uniformly over the space's unit
# cube (transconductor_nx 1, transconductor_units 1, quad_nx 1, quad_units 3, cascode_nx 1, cascode_units 2,
# tail_current_ma 0.564794, bleed_share 0.874724, sink_area 12.4398, load_ohms 420.288, load_width 0.880115,
# degeneration_ohms 36.3921, cascode_shunt_ff 32.0185, filter_pole_ghz 15.8246, filter_q 0.527734,
# follower_current_ma 0.0526265, rf_coupling_ff 949.163, lo_coupling_ff 121.196, lo_common_mode 0.7088).
# pewit/corners.py generated this file from design/space.toml. Write the set again with make space-cases
# rather than edit it.
# Drawn with the LO common mode at 0.7088 of vcc, the filter pole at 15.827 GHz and its Q at 0.5277.

chosen_by = "pewit/corners.py, corner set of design/space.toml, corner sample_15"

[transconductor]
nx = 1
units = 1

[quad]
nx = 1
units = 3

[degeneration]
ohms = 36.39
width = 8.0

[bridge]
femtofarads = 1000.0

[sink]
finger_width = 17.64
length = 1.76
fingers = 16

[sink_degeneration]
ohms = 150.0
width = 4.3

[reference]
fingers = 2
ohms = 31627.400000000016
width = 0.5

[bleed]
ohms = 3421.300000000001
width = 1.0

[base_divider]
top_ohms = 36000.0
bottom_ohms = 30000.0
width = 0.5

[base_feed]
ohms = 3000.0
width = 0.5

[lo_divider]
top_ohms = 19219.2
bottom_ohms = 46780.8
width = 0.5

[lo_feed]
ohms = 3000.0
width = 0.5

[load]
ohms = 420.3
width = 0.88

[coupling]
rf_femtofarads = 949.2
lo_femtofarads = 121.2

[cascode]
nx = 1
units = 2

[cascode_shunt]
femtofarads = 32.02

[cascode_divider]
top_ohms = 18000.0
bottom_ohms = 114000.0
width = 0.5

[cascode_bypass]
femtofarads = 500.0

[filter]
first_ohms = 959.0
second_ohms = 959.0
width = 0.5
feedback_femtofarads = 9.38
ground_femtofarads = 2.15

[follower]
nx = 1
units = 1

[follower_bias]
ohms = 47557.19999999999
width = 0.5

[follower_collector]
ohms = 1000.0
width = 1.0

[output_shunt]
femtofarads = 6.27
