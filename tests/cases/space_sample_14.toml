# Point sample_14 of the search space, sample 14 of 16 drawn with seed 1 uniformly over the space's unit
# cube (transconductor_nx 1, transconductor_units 1, quad_nx 1, quad_units 4, cascode_nx 2, cascode_units 2,
# tail_current_ma 0.620438, bleed_share 0.285605, sink_area 8.86462, load_ohms 1618.14, load_width 0.518573,
# degeneration_ohms 61.442, cascode_shunt_ff 29.5032, filter_pole_ghz 9.38123, filter_q 1.11954,
# follower_current_ma 0.0600059, rf_coupling_ff 102.504, lo_coupling_ff 965.148, lo_common_mode 0.647355).
# pewit/corners.py generated this file from design/space.toml. Write the set again with make space-cases
# rather than edit it.
# Drawn with the LO common mode at 0.6474 of vcc, the filter pole at 9.005 GHz and its Q at 1.0746.

chosen_by = "pewit/corners.py, corner set of design/space.toml, corner sample_14"

[transconductor]
nx = 1
units = 1

[quad]
nx = 1
units = 4

[degeneration]
ohms = 61.44
width = 8.0

[bridge]
femtofarads = 1000.0

[sink]
finger_width = 14.89
length = 1.49
fingers = 16

[sink_degeneration]
ohms = 150.0
width = 4.3

[reference]
fingers = 2
ohms = 28367.8
width = 0.5

[bleed]
ohms = 10996.800000000001
width = 1.0

[base_divider]
top_ohms = 36000.0
bottom_ohms = 30000.0
width = 0.5

[base_feed]
ohms = 3000.0
width = 0.5

[lo_divider]
top_ohms = 23274.6
bottom_ohms = 42725.4
width = 0.5

[lo_feed]
ohms = 3000.0
width = 0.5

[load]
ohms = 1618.1
width = 0.52

[coupling]
rf_femtofarads = 102.5
lo_femtofarads = 965.1

[cascode]
nx = 2
units = 2

[cascode_shunt]
femtofarads = 29.5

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
feedback_femtofarads = 105.41
ground_femtofarads = 2.15

[follower]
nx = 1
units = 1

[follower_bias]
ohms = 30238.399999999987
width = 0.5

[follower_collector]
ohms = 1000.0
width = 1.0

[output_shunt]
femtofarads = 6.27
