# Path case path09, written by `rumble-couple path --write-cases` (src/path/generate.rs):
# one of 40 drawn with seed 0x70617468.

name = "path09"
slew = 9.33

[[stage]]
cell = "INVx1_ASAP7_75t_R"
pin = "A"
layer = "M3"
length = 13.4
model = "lumped-rc"
sections = 1

[[stage]]
cell = "BUFx8_ASAP7_75t_R"
pin = "A"
layer = "M2"
length = 56.9
model = "distributed"
sections = 3

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "B"
when = "!A"
layer = "M3"
length = 19.0
model = "distributed"
sections = 4
taps = [0.5]

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "A"
when = "!B"
layer = "M2"
length = 20.0
model = "lumped-c"
sections = 1
