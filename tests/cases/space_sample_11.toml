# Point sample_11 of the search space, sample 11 of 16 drawn with seed 1 uniformly over the space's unit
# cube (transconductor_nx 2, transconductor_units 2, quad_nx 1, quad_units 3, cascode_nx 1, cascode_units 1,
# tail_current_ma 0.373097, bleed_share 0.616064, sink_area 2.27252, load_ohms 706.75, load_width 0.988018,
# degeneration_ohms 105.951, cascode_shunt_ff 270.124, filter_pole_ghz 8.21712, filter_q 0.640597,
# follower_current_ma 0.131935, rf_coupling_ff 961.947, lo_coupling_ff 521.539, lo_common_mode 0.618683).
# pewit/corners.py generated this file from design/space.toml. Write the set again with make space-cases
# rather than edit it.
# Drawn with the LO common mode at 0.6187 of vcc, the filter pole at 8.218 GHz and its Q at 0.6406.

chosen_by = "pewit/corners.py, corner set of design/space.toml, corner sample_11"

[transconductor]
nx = 2
units = 2

[quad]
nx = 1
units = 3

[degeneration]
ohms = 105.95
width = 8.0

[bridge]
femtofarads = 1000.0

[sink]
finger_width = 7.54
length = 0.75
fingers = 16

[sink_degeneration]
ohms = 150.0
width = 4.3

[reference]
fingers = 2
ohms = 50221.200000000026
width = 0.5

[bleed]
ohms = 8743.899999999996
width = 1.0

[base_divider]
top_ohms = 36000.0
bottom_ohms = 30000.0
width = 0.5

[base_feed]
ohms = 3000.0
width = 0.5

[lo_divider]
top_ohms = 25166.9
bottom_ohms = 40833.1
width = 0.5

[lo_feed]
ohms = 3000.0
width = 0.5

[load]
ohms = 706.7
width = 0.99

[coupling]
rf_femtofarads = 961.9
lo_femtofarads = 521.5

[cascode]
nx = 1
units = 1

[cascode_shunt]
femtofarads = 270.12

[cascode_divider]
top_ohms = 18000.0
bottom_ohms = 114000.0
width = 0.5

[cascode_bypass]
femtofarads = 500.0

[filter]
first_ohms = 1501.6
second_ohms = 1501.6
width = 0.5
feedback_femtofarads = 13.88
ground_femtofarads = 2.15

[follower]
nx = 1
units = 1

[follower_bias]
ohms = 18220.999999999985
width = 0.5

[follower_collector]
ohms = 1000.0
width = 1.0

[output_shunt]
femtofarads = 6.27
