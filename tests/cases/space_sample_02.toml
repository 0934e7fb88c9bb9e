# Point sample_02 of the search space, sample 2 of 16 drawn with seed 1 uniformly over the space's unit cube
# (transconductor_nx 1, transconductor_units 1, quad_nx 2, quad_units 4, cascode_nx 1, cascode_units 1,
# tail_current_ma 0.595482, bleed_share 0.0746847, sink_area 1.84903, load_ohms 604.44, load_width 1.24372,
# degeneration_ohms 18.7987, cascode_shunt_ff 70.9521, filter_pole_ghz 10.6254, filter_q 0.821722,
# follower_current_ma 0.122445, rf_coupling_ff 53.3247, lo_coupling_ff 614.73, lo_common_mode 0.694759).
# pewit/corners.py generated this file from design/space.toml. Write the set again with make space-cases
# rather than edit it.
# Drawn with the LO common mode at 0.6948 of vcc, the filter pole at 10.625 GHz and its Q at 0.8218.

chosen_by = "pewit/corners.py, corner set of design/space.toml, corner sample_02"

[transconductor]
nx = 1
units = 1

[quad]
nx = 2
units = 4

[degeneration]
ohms = 18.8
width = 11.0

[bridge]
femtofarads = 1000.0

[sink]
finger_width = 6.8
length = 0.68
fingers = 16

[sink_degeneration]
ohms = 150.0
width = 4.3

[reference]
fingers = 2
ohms = 29815.80000000002
width = 0.5

[bleed]
ohms = 40075.10000000003
width = 1.0

[base_divider]
top_ohms = 36000.0
bottom_ohms = 30000.0
width = 0.5

[base_feed]
ohms = 3000.0
width = 0.5

[lo_divider]
top_ohms = 20145.9
bottom_ohms = 45854.1
width = 0.5

[lo_feed]
ohms = 3000.0
width = 0.5

[load]
ohms = 604.4
width = 1.24

[coupling]
rf_femtofarads = 53.3
lo_femtofarads = 614.7

[cascode]
nx = 1
units = 1

[cascode_shunt]
femtofarads = 70.95

[cascode_divider]
top_ohms = 18000.0
bottom_ohms = 114000.0
width = 0.5

[cascode_bypass]
femtofarads = 500.0

[filter]
first_ohms = 816.1
second_ohms = 816.1
width = 0.5
feedback_femtofarads = 23.75
ground_femtofarads = 2.15

[follower]
nx = 1
units = 1

[follower_bias]
ohms = 17764.8
width = 0.5

[follower_collector]
ohms = 1000.0
width = 1.0

[output_shunt]
femtofarads = 6.27
