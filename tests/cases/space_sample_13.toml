# Point sample_13 of the search space, sample 13 of 16 drawn with seed 1 uniformly over the space's unit
# cube (transconductor_nx 2, transconductor_units 2, quad_nx 2, quad_units 3, cascode_nx 2, cascode_units 2,
# tail_current_ma 0.394742, bleed_share 0.518495, sink_area 1.33524, load_ohms 220.78, load_width 0.60979,
# degeneration_ohms 104.398, cascode_shunt_ff 236.901, filter_pole_ghz 17.9421, filter_q 0.738628,
# follower_current_ma 0.203797, rf_coupling_ff 520.295, lo_coupling_ff 155.171, lo_common_mode 0.699774).
# pewit/corners.py generated this file from design/space.toml. Write the set again with make space-cases
# rather than edit it.
# Drawn with the LO common mode at 0.6998 of vcc, the filter pole at 17.943 GHz and its Q at 0.7385.

chosen_by = "pewit/corners.py, corner set of design/space.toml, corner sample_13"

[transconductor]
nx = 2
units = 2

[quad]
nx = 2
units = 3

[degeneration]
ohms = 104.4
width = 8.0

[bridge]
femtofarads = 1000.0

[sink]
finger_width = 5.78
length = 0.58
fingers = 16

[sink_degeneration]
ohms = 150.0
width = 4.3

[reference]
fingers = 2
ohms = 47178.599999999984
width = 0.5

[bleed]
ohms = 8466.299999999992
width = 1.0

[base_divider]
top_ohms = 36000.0
bottom_ohms = 30000.0
width = 0.5

[base_feed]
ohms = 3000.0
width = 0.5

[lo_divider]
top_ohms = 19814.9
bottom_ohms = 46185.1
width = 0.5

[lo_feed]
ohms = 3000.0
width = 0.5

[load]
ohms = 220.8
width = 0.61

[coupling]
rf_femtofarads = 520.3
lo_femtofarads = 155.2

[cascode]
nx = 2
units = 2

[cascode_shunt]
femtofarads = 236.9

[cascode_divider]
top_ohms = 18000.0
bottom_ohms = 114000.0
width = 0.5

[cascode_bypass]
femtofarads = 500.0

[filter]
first_ohms = 626.4
second_ohms = 626.4
width = 0.5
feedback_femtofarads = 18.19
ground_femtofarads = 2.15

[follower]
nx = 1
units = 1

[follower_bias]
ohms = 12016.400000000005
width = 0.5

[follower_collector]
ohms = 1000.0
width = 1.0

[output_shunt]
femtofarads = 6.27
