# bus2 with its SPEF written in pF: the calculator must read it as bus2 to the last digit.
name = "bus2_pf"
layer = "M2"
width = 0.018
spacing = 0.018
length = 20.0
sections = 1
model = "lumped-c"
coupling_floor = 0.001
spef_capacitance = "pF"

[[line]]
driver = { cell = "INVx1_ASAP7_75t_R", pin = "A" }
slew = 20.0
receiver = [{ cell = "INVx1_ASAP7_75t_R", pin = "A" }]

[[line]]
driver = { cell = "BUFx8_ASAP7_75t_R", pin = "A" }
slew = 20.0
receiver = [{ cell = "INVx1_ASAP7_75t_R", pin = "A" }]
