# Point sample_10 of the search space, sample 10 of 16 drawn with seed 1 uniformly over the space's unit
# cube (transconductor_nx 4, transconductor_units 2, quad_nx 2, quad_units 2, cascode_nx 2, cascode_units 2,
# tail_current_ma 0.591321, bleed_share 0.264504, sink_area 1.02379, load_ohms 1840.37, load_width 0.556875,
# degeneration_ohms 91.9826, cascode_shunt_ff 288.743, filter_pole_ghz 14.8434, filter_q 0.620062,
# follower_current_ma 0.266945, rf_coupling_ff 924.444, lo_coupling_ff 412.027, lo_common_mode 0.678106).
# pewit/corners.py generated this file from design/space.toml. Write the set again with make space-cases
# rather than edit it.
# Drawn with the LO common mode at 0.6781 of vcc, the filter pole at 14.445 GHz and its Q at 0.6034.

chosen_by = "pewit/corners.py, corner set of design/space.toml, corner sample_10"

[transconductor]
nx = 4
units = 2

[quad]
nx = 2
units = 2

[degeneration]
ohms = 91.98
width = 8.0

[bridge]
femtofarads = 1000.0

[sink]
finger_width = 5.06
length = 0.51
fingers = 16

[sink_degeneration]
ohms = 150.0
width = 4.3

[reference]
fingers = 2
ohms = 30147.599999999995
width = 0.5

[bleed]
ohms = 11805.600000000008
width = 1.0

[base_divider]
top_ohms = 36000.0
bottom_ohms = 30000.0
width = 0.5

[base_feed]
ohms = 3000.0
width = 0.5

[lo_divider]
top_ohms = 21245.0
bottom_ohms = 44755.0
width = 0.5

[lo_feed]
ohms = 3000.0
width = 0.5

[load]
ohms = 1840.4
width = 0.56

[coupling]
rf_femtofarads = 924.4
lo_femtofarads = 412.0

[cascode]
nx = 2
units = 2

[cascode_shunt]
femtofarads = 288.74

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
feedback_femtofarads = 36.5
ground_femtofarads = 2.15

[follower]
nx = 1
units = 1

[follower_bias]
ohms = 6312.500000000004
width = 0.5

[follower_collector]
ohms = 1000.0
width = 1.0

[output_shunt]
femtofarads = 6.27
