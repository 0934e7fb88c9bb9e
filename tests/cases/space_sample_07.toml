# Point sample_07 of the search space, sample 7 of 16 drawn with seed 1 uniformly over the space's unit cube
# (transconductor_nx 1, transconductor_units 3, quad_nx 2, quad_units 4, cascode_nx 2, cascode_units 2,
# tail_current_ma 0.478706, bleed_share 0.765483, sink_area 6.46412, load_ohms 246.792, load_width 0.525036,
# degeneration_ohms 10.4022, cascode_shunt_ff 227.214, filter_pole_ghz 10.9947, filter_q 0.576642,
# follower_current_ma 0.206201, rf_coupling_ff 140.305, lo_coupling_ff 61.576, lo_common_mode 0.555869).
# pewit/corners.py generated this file from design/space.toml. Write the set again with make space-cases
# rather than edit it.
# Drawn with the LO common mode at 0.5559 of vcc, the filter pole at 10.995 GHz and its Q at 0.5766.

chosen_by = "pewit/corners.py, corner set of design/space.toml, corner sample_07"

[transconductor]
nx = 1
units = 3

[quad]
nx = 2
units = 4

[degeneration]
ohms = 10.4
width = 19.5

[bridge]
femtofarads = 1000.0

[sink]
finger_width = 12.71
length = 1.27
fingers = 16

[sink_degeneration]
ohms = 150.0
width = 4.3

[reference]
fingers = 2
ohms = 38290.20000000001
width = 0.5

[bleed]
ohms = 5959.100000000002
width = 1.0

[base_divider]
top_ohms = 36000.0
bottom_ohms = 30000.0
width = 0.5

[base_feed]
ohms = 3000.0
width = 0.5

[lo_divider]
top_ohms = 29312.7
bottom_ohms = 36687.3
width = 0.5

[lo_feed]
ohms = 3000.0
width = 0.5

[load]
ohms = 246.8
width = 0.53

[coupling]
rf_femtofarads = 140.3
lo_femtofarads = 61.6

[cascode]
nx = 2
units = 2

[cascode_shunt]
femtofarads = 227.21

[cascode_divider]
top_ohms = 18000.0
bottom_ohms = 114000.0
width = 0.5

[cascode_bypass]
femtofarads = 500.0

[filter]
first_ohms = 1416.7
second_ohms = 1416.7
width = 0.5
feedback_femtofarads = 10.91
ground_femtofarads = 2.15

[follower]
nx = 1
units = 1

[follower_bias]
ohms = 11944.4
width = 0.5

[follower_collector]
ohms = 1000.0
width = 1.0

[output_shunt]
femtofarads = 6.27
