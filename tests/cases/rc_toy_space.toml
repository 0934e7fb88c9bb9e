# RC toy search space
#
# A resistor and a capacitor in units, sized for the least area under a corner frequency row. The test
# that reads this file works out the exact minimum in closed form.

[stages]
seed = 1
tpe_trials = 80
tpe_batch = 4
nsga_population = 16
nsga_generations = 30

[[variable]]
name = "r_ohms"
kind = "logarithmic"
low = 100
high = 1e6

[[variable]]
name = "c_ff"
kind = "logarithmic"
low = 1
high = 1e4

[[variable]]
name = "units"
kind = "integer"
low = 1
high = 4
