# Hand-model case: transconductor Nx = 2 in two units, two quad units, a 1:12 mirror, fast_cold

[case]
corner = "fast_cold"

[transconductor]
nx = 2
units = 2

[quad]
nx = 1
units = 2

[degeneration]
ohms = 50
width = 4

[bridge]
femtofarads = 1000

[sink]
finger_width = 10
length = 0.5
fingers = 12

[sink_degeneration]
ohms = 150
width = 4

[reference]
fingers = 1
ohms = 26000
width = 0.5

[bleed]
ohms = 10000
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
ohms = 600
width = 0.5

[coupling]
rf_femtofarads = 250
lo_femtofarads = 250
