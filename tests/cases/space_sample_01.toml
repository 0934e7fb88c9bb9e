# Point sample_01 of the search space, sample 1 of 16 drawn with seed 1 uniformly over the space's unit cube
# (transconductor_nx 1, transconductor_units 4, quad_nx 2, quad_units 2, cascode_nx 1, cascode_units 1,
# tail_current_ma 0.756115, bleed_share 0.720415, sink_area 1.29723, load_ohms 214.845, load_width 1.75365,
# degeneration_ohms 32.283, cascode_shunt_ff 229.207, filter_pole_ghz 8.02527, filter_q 0.811771,
# follower_current_ma 0.230385, rf_coupling_ff 99.2194, lo_coupling_ff 848.781, lo_common_mode 0.8155).
# pewit/corners.py generated this file from design/space.toml. Write the set again with make space-cases
# rather than edit it.
# Drawn with the LO common mode at 0.8155 of vcc, the filter pole at 8.026 GHz and its Q at 0.8117.

chosen_by = "pewit/corners.py, corner set of design/space.toml, corner sample_01"

[transconductor]
nx = 1
units = 4

[quad]
nx = 2
units = 2

[degeneration]
ohms = 32.28
width = 8.0

[bridge]
femtofarads = 1000.0

[sink]
finger_width = 5.69
length = 0.57
fingers = 16

[sink_degeneration]
ohms = 150.0
width = 4.3

[reference]
fingers = 2
ohms = 22807.800000000007
width = 0.5

[bleed]
ohms = 2501.7000000000003
width = 1.0

[base_divider]
top_ohms = 36000.0
bottom_ohms = 30000.0
width = 0.5

[base_feed]
ohms = 3000.0
width = 0.5

[lo_divider]
top_ohms = 12177.0
bottom_ohms = 53823.0
width = 0.5

[lo_feed]
ohms = 3000.0
width = 0.5

[load]
ohms = 214.8
width = 1.75

[coupling]
rf_femtofarads = 99.2
lo_femtofarads = 848.8

[cascode]
nx = 1
units = 1

[cascode_shunt]
femtofarads = 229.21

[cascode_divider]
top_ohms = 18000.0
bottom_ohms = 114000.0
width = 0.5

[cascode_bypass]
femtofarads = 500.0

[filter]
first_ohms = 1391.4
second_ohms = 1391.4
width = 0.5
feedback_femtofarads = 21.59
ground_femtofarads = 2.15

[follower]
nx = 1
units = 1

[follower_bias]
ohms = 10593.999999999993
width = 0.5

[follower_collector]
ohms = 1000.0
width = 1.0

[output_shunt]
femtofarads = 6.27
