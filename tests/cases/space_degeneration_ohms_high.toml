# Corner degeneration_ohms_high of the search space: degeneration_ohms at its high bound (degeneration_ohms
# 150), with every other variable at the committed point.
# pewit/corners.py generated this file from design/space.toml. Write the set again with make space-cases
# rather than edit it.
# Drawn with the LO common mode at 0.6460 of vcc, the filter pole at 11.811 GHz and its Q at 0.9320.

chosen_by = "pewit/corners.py, corner set of design/space.toml, corner degeneration_ohms_high"

[transconductor]
nx = 1
units = 2

[quad]
nx = 1
units = 2

[degeneration]
ohms = 150.0
width = 8.0

[bridge]
femtofarads = 1000.0

[sink]
finger_width = 10.0
length = 1.0
fingers = 16

[sink_degeneration]
ohms = 150.0
width = 4.3

[reference]
fingers = 2
ohms = 17114.500000000015
width = 0.5

[bleed]
ohms = 14548.800000000007
width = 1.0

[base_divider]
top_ohms = 36000.0
bottom_ohms = 30000.0
width = 0.5

[base_feed]
ohms = 3000.0
width = 0.5

[lo_divider]
top_ohms = 23361.5
bottom_ohms = 42638.5
width = 0.5

[lo_feed]
ohms = 3000.0
width = 0.5

[load]
ohms = 420.0
width = 0.5

[coupling]
rf_femtofarads = 250.0
lo_femtofarads = 241.2

[cascode]
nx = 1
units = 1

[cascode_shunt]
femtofarads = 31.4

[cascode_divider]
top_ohms = 18000.0
bottom_ohms = 114000.0
width = 0.5

[cascode_bypass]
femtofarads = 500.0

[filter]
first_ohms = 677.0
second_ohms = 677.0
width = 0.5
feedback_femtofarads = 30.0
ground_femtofarads = 2.15

[follower]
nx = 1
units = 1

[follower_bias]
ohms = 10501.999999999993
width = 0.5

[follower_collector]
ohms = 1000.0
width = 1.0

[output_shunt]
femtofarads = 6.27
