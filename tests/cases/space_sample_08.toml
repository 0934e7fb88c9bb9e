# Point sample_08 of the search space, sample 8 of 16 drawn with seed 1 uniformly over the space's unit cube
# (transconductor_nx 3, transconductor_units 1, quad_nx 1, quad_units 3, cascode_nx 1, cascode_units 1,
# tail_current_ma 0.63164, bleed_share 0.0700894, sink_area 2.92053, load_ohms 579.082, load_width 0.782059,
# degeneration_ohms 13.425, cascode_shunt_ff 270.166, filter_pole_ghz 14.1214, filter_q 0.646364,
# follower_current_ma 0.201412, rf_coupling_ff 578.047, lo_coupling_ff 53.2176, lo_common_mode 0.506253).
# pewit/corners.py generated this file from design/space.toml. Write the set again with make space-cases
# rather than edit it.
# Drawn with the LO common mode at 0.5063 of vcc, the filter pole at 14.120 GHz and its Q at 0.6464.

chosen_by = "pewit/corners.py, corner set of design/space.toml, corner sample_08"

[transconductor]
nx = 3
units = 1

[quad]
nx = 1
units = 3

[degeneration]
ohms = 13.42
width = 15.0

[bridge]
femtofarads = 1000.0

[sink]
finger_width = 8.54
length = 0.85
fingers = 16

[sink_degeneration]
ohms = 150.0
width = 4.3

[reference]
fingers = 2
ohms = 28048.299999999985
width = 0.5

[bleed]
ohms = 55068.00000000004
width = 1.0

[base_divider]
top_ohms = 36000.0
bottom_ohms = 30000.0
width = 0.5

[base_feed]
ohms = 3000.0
width = 0.5

[lo_divider]
top_ohms = 32587.3
bottom_ohms = 33412.7
width = 0.5

[lo_feed]
ohms = 3000.0
width = 0.5

[load]
ohms = 579.1
width = 0.78

[coupling]
rf_femtofarads = 578.0
lo_femtofarads = 53.2

[cascode]
nx = 1
units = 1

[cascode_shunt]
femtofarads = 270.17

[cascode_divider]
top_ohms = 18000.0
bottom_ohms = 114000.0
width = 0.5

[cascode_bypass]
femtofarads = 500.0

[filter]
first_ohms = 780.2
second_ohms = 780.2
width = 0.5
feedback_femtofarads = 14.7
ground_femtofarads = 2.15

[follower]
nx = 1
units = 1

[follower_bias]
ohms = 10685.300000000001
width = 0.5

[follower_collector]
ohms = 1000.0
width = 1.0

[output_shunt]
femtofarads = 6.27
