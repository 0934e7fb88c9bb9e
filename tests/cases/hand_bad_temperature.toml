# Bad hand-model case: text where the temperature belongs

[case]
corner = "tt"
temperature = "hot"

[transconductor]
nx = 1
units = 2

[quad]
nx = 1
units = 1

[degeneration]
ohms = 60
width = 4

[bridge]
femtofarads = 1000

[sink]
finger_width = 10
length = 0.5
fingers = 8

[sink_degeneration]
ohms = 150
width = 4

[reference]
fingers = 1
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
ohms = 700
width = 0.5

[coupling]
rf_femtofarads = 250
lo_femtofarads = 250

[cascode]
nx = 1
units = 1

[cascode_shunt]
femtofarads = 150

[cascode_divider]
top_ohms = 18000
bottom_ohms = 114000
width = 0.5

[cascode_bypass]
femtofarads = 500

[filter]
first_ohms = 600
second_ohms = 600
width = 0.5
feedback_femtofarads = 20
ground_femtofarads = 5

[follower]
nx = 1
units = 1

[follower_bias]
ohms = 14000
width = 0.5

[follower_collector]
ohms = 1000
width = 1

[output_shunt]
femtofarads = 16
