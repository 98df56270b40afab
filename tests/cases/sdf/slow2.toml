# Two M3 lines of 600 µm behind MAJIxp5, whose far-end ramps are slower than the 2,560 ps top of the slew grid.
name = "slow2"
layer = "M3"
width = 0.018
spacing = 0.018
length = 600.0
sections = 30
model = "distributed"
coupling_floor = 0.001

[[line]]
driver = { cell = "MAJIxp5_ASAP7_75t_R", pin = "B", when = "!A & C" }
slew = 80.0
receiver = [{ cell = "INVx1_ASAP7_75t_R", pin = "A" }]

[[line]]
driver = { cell = "INVx1_ASAP7_75t_R", pin = "A" }
slew = 20.0
receiver = [{ cell = "INVx1_ASAP7_75t_R", pin = "A" }]
