# Five M2 lines of unequal drivers and input slews, 60 µm in 4 π sections: a NAND2xp5 victim in the middle.
name = "bus5_mixed"
layer = "M2"
width = 0.018
spacing = 0.018
length = 60.0
sections = 4
model = "distributed"
coupling_floor = 0.001

[[line]]
driver = { cell = "BUFx8_ASAP7_75t_R", pin = "A" }
slew = 10.0
receiver = [{ cell = "INVx1_ASAP7_75t_R", pin = "A" }]

[[line]]
driver = { cell = "AOI22xp5_ASAP7_75t_SL", pin = "A1", when = "A2 & !B1 & B2" }
slew = 80.0
receiver = [{ cell = "INVx1_ASAP7_75t_R", pin = "A" }]

[[line]]
driver = { cell = "NAND2xp5_ASAP7_75t_L", pin = "B", when = "A" }
slew = 40.0
receiver = [{ cell = "INVx1_ASAP7_75t_R", pin = "A", at = 0.5 }, { cell = "NAND2xp5_ASAP7_75t_L", pin = "A" }]

[[line]]
driver = { cell = "INVx1_ASAP7_75t_R", pin = "A" }
slew = 60.0
receiver = [{ cell = "INVx1_ASAP7_75t_R", pin = "A" }]

[[line]]
driver = { cell = "BUFx8_ASAP7_75t_R", pin = "A" }
slew = 25.0
receiver = [{ cell = "INVx1_ASAP7_75t_R", pin = "A" }]
