# Sizing with five units per quad device
#
# The committed sizing with five units per quad device, one past the range that the quad block draws.
# The layout test uses it to check that the generator refuses a sizing it can't draw.

chosen_by = "a test case past the quad block's unit range"

[transconductor]
nx = 1
units = 2

[quad]
nx = 1
units = 5

[degeneration]
ohms = 28
width = 8

[bridge]
femtofarads = 1000

[sink]
finger_width = 10
length = 1.0
fingers = 16

[sink_degeneration]
ohms = 150
width = 4.3

[reference]
fingers = 2
ohms = 18500
width = 0.5

[bleed]
ohms = 15000
width = 1

[base_divider]
top_ohms = 36000
bottom_ohms = 30000
width = 0.5

[base_feed]
ohms = 3000
width = 0.5

[lo_divider]
top_ohms = 22500
bottom_ohms = 43500
width = 0.5

[lo_feed]
ohms = 3000
width = 0.5

[load]
ohms = 420
width = 0.5

[coupling]
rf_femtofarads = 250
lo_femtofarads = 250

[cascode]
nx = 1
units = 1

[cascode_shunt]
femtofarads = 120

[cascode_divider]
top_ohms = 18000
bottom_ohms = 114000
width = 0.5

[cascode_bypass]
femtofarads = 500

[filter]
first_ohms = 450
second_ohms = 450
width = 0.5
feedback_femtofarads = 20
ground_femtofarads = 2.2

[follower]
nx = 1
units = 1

[follower_bias]
ohms = 10000
width = 0.5

[follower_collector]
ohms = 1000
width = 1

[output_shunt]
femtofarads = 16
