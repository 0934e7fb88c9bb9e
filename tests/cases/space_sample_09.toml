# Point sample_09 of the search space, sample 9 of 16 drawn with seed 1 uniformly over the space's unit cube
# (transconductor_nx 1, transconductor_units 3, quad_nx 1, quad_units 3, cascode_nx 2, cascode_units 2,
# tail_current_ma 0.45442, bleed_share 0.879255, sink_area 9.13398, load_ohms 737.383, load_width 0.834794,
# degeneration_ohms 57.9032, cascode_shunt_ff 119.801, filter_pole_ghz 14.9102, filter_q 0.724872,
# follower_current_ma 0.207737, rf_coupling_ff 59.6281, lo_coupling_ff 122.311, lo_common_mode 0.838766).
# pewit/corners.py generated this file from design/space.toml. Write the set again with make space-cases
# rather than edit it.
# Drawn with the LO common mode at 0.8388 of vcc, the filter pole at 14.911 GHz and its Q at 0.7248.

chosen_by = "pewit/corners.py, corner set of design/space.toml, corner sample_09"

[transconductor]
nx = 1
units = 3

[quad]
nx = 1
units = 3

[degeneration]
ohms = 57.9
width = 8.0

[bridge]
femtofarads = 1000.0

[sink]
finger_width = 15.11
length = 1.51
fingers = 16

[sink_degeneration]
ohms = 150.0
width = 4.3

[reference]
fingers = 2
ohms = 40463.6
width = 0.5

[bleed]
ohms = 3136.3
width = 1.0

[base_divider]
top_ohms = 36000.0
bottom_ohms = 30000.0
width = 0.5

[base_feed]
ohms = 3000.0
width = 0.5

[lo_divider]
top_ohms = 10641.4
bottom_ohms = 55358.6
width = 0.5

[lo_feed]
ohms = 3000.0
width = 0.5

[load]
ohms = 737.4
width = 0.83

[coupling]
rf_femtofarads = 59.6
lo_femtofarads = 122.3

[cascode]
nx = 2
units = 2

[cascode_shunt]
femtofarads = 119.8

[cascode_divider]
top_ohms = 18000.0
bottom_ohms = 114000.0
width = 0.5

[cascode_bypass]
femtofarads = 500.0

[filter]
first_ohms = 534.7
second_ohms = 534.7
width = 0.5
feedback_femtofarads = 20.55
ground_femtofarads = 2.15

[follower]
nx = 1
units = 1

[follower_bias]
ohms = 11792.29999999999
width = 0.5

[follower_collector]
ohms = 1000.0
width = 1.0

[output_shunt]
femtofarads = 6.27
