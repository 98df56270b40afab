# Path case path32, written by `rumble-couple path --write-cases` (src/path/generate.rs):
# one of 40 drawn with seed 0x70617468.

name = "path32"
slew = 10.4

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "B"
when = "!A"
layer = "M3"
length = 6.2
model = "lumped-rc"
sections = 1

[[stage]]
cell = "NAND2xp5_ASAP7_75t_L"
pin = "A"
when = "B"
layer = "M2"
length = 30.8
model = "distributed"
sections = 3

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "B"
when = "A"
layer = "M3"
length = 18.5
model = "distributed"
sections = 4
taps = [0.5]

[[stage]]
cell = "BUFx8_ASAP7_75t_R"
pin = "A"
layer = "M2"
length = 144.4
model = "lumped-c"
sections = 1
