# Hand-model case: transconductor Nx = 4, quad Nx = 2, high bleed share, slow_hot

[case]
corner = "slow_hot"

[transconductor]
nx = 4
units = 1

[quad]
nx = 2
units = 1

[degeneration]
ohms = 25
width = 10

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
ohms = 2600
width = 1

[base_divider]
top_ohms = 36000
bottom_ohms = 30000
width = 0.5

[base_feed]
ohms = 3000
width = 0.5

[lo_divider]
top_ohms = 14500
bottom_ohms = 51500
width = 0.5

[lo_feed]
ohms = 3000
width = 0.5

[load]
ohms = 1500
width = 0.5

[coupling]
rf_femtofarads = 250
lo_femtofarads = 250
